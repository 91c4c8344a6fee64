`timescale 1ns / 1ps

// REPLAY LANE
module skew_estimator_lane #(
    parameter int    PAIRS_LOG2 = 8,
    parameter string VECTORS = "skew_estimator_short.vec"
) (
    input logic clk
);

    localparam int REPORT_LIMIT = 10;
    localparam logic [4:0] RESET_CODE = 5'd16;

    logic               rst_n;
    logic               enable;
    logic signed [11:0] adc_code;
    logic               phase;
    logic [4:0]         code_in;
    logic [4:0]         trim;
    logic               holding;
    logic               at_limit;

    skew_estimator #(.PAIRS_LOG2(PAIRS_LOG2)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .adc_code(adc_code),
        .phase(phase),
        .code_in(code_in),
        .trim(trim),
        .holding(holding),
        .at_limit(at_limit)
    );

    // SCORE
    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    int edges = 0;
    bit done = 0;
    bit reset_seen = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL %s at %0.1f ns: %s", VECTORS, $realtime, what);
    endtask

    // Every register, because one left out of the reset can stay unknown while
    // both outputs are known. Icarus misreads $isunknown of a concatenation, so
    // each goes through a variable first.
    function automatic bit registers_unknown();
        logic [255:0] stored;
        bit unknown;
        stored = {dut.reset_pipe, dut.enable_pipe, dut.sample, dut.sample_a, dut.previous, dut.previous_a, dut.have_previous,
                  dut.pairs, dut.balance, dut.activity, dut.tally, dut.total, dut.eligible, dut.spread,
                  dut.run, dut.trim, dut.holding, dut.at_limit};
        unknown = $isunknown(stored);
        for (int index = 0; index < 8; index++) begin
            stored = 256'(dut.parts[index]);
            unknown |= $isunknown(stored);
        end
        return unknown;
    endfunction

    task automatic check(int number, int want_trim, int want_holding, int want_limit, string where);
        logic [6:0] shown;

        if (!reset_seen) return;
        checks++;
        shown = {trim, holding, at_limit};
        if ($isunknown(shown)) begin
            reset_unknowns++;
            fail($sformatf("%s: unknown output trim %b holding %b at_limit %b", where, trim, holding, at_limit));
        end else if (registers_unknown()) begin
            reset_unknowns++;
            fail($sformatf("%s: unknown register", where));
        end else if (trim !== 5'(want_trim) || holding !== 1'(want_holding) || at_limit !== 1'(want_limit)) begin
            fail($sformatf("%s, case %0d: trim %0d holding %b at_limit %b, expected %0d %0d %0d",
                           where, number, trim, holding, at_limit, want_trim, want_holding, want_limit));
        end
    endtask

    // REPLAY
    // Inputs change 10 ns after a rising edge. A reset pulse runs from 10 to
    // 30 ns after the edge before the one it precedes, and the outputs are
    // checked 5 ns after every edge and 1 ns into every reset.
    int file;
    int count;
    int pairs_log2;
    int found;
    string header;
    int number, reset, want_enable, want_phase, code, pins, want_trim, want_holding, want_limit;

    initial begin
        rst_n = 1'bx;
        enable = 1'bx;
        adc_code = 'x;
        phase = 1'bx;
        code_in = 'x;
        file = $fopen(VECTORS, "r");
        if (file == 0) begin
            fail("no vector file");
        end else if ($fscanf(file, "%s %d %d\n", header, pairs_log2, count) != 3
                     || header != "skew_estimator_vectors") begin
            fail("no vector header");
        end else if (pairs_log2 != PAIRS_LOG2) begin
            fail($sformatf("vectors for PAIRS_LOG2 %0d", pairs_log2));
        end else begin
            @(posedge clk);
            for (edges = 0; edges < count; edges++) begin
                #10;
                found = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", number, reset, want_enable,
                                want_phase, code, pins, want_trim, want_holding, want_limit);
                if (found != 9) begin
                    fail($sformatf("vector %0d unreadable", edges));
                    break;
                end
                enable = want_enable[0];
                phase = want_phase[0];
                adc_code = 12'(code);
                code_in = 5'(pins);
                if (reset == 0) begin
                    rst_n = 1'b1;
                end else begin
                    rst_n = 1'b0;
                    reset_seen = 1;
                    #1 check(number, RESET_CODE, 1, 0, "in reset");
                    if (reset == 2) #19 rst_n = 1'b1;
                end
                @(posedge clk);
                #5 check(number, want_trim, want_holding, want_limit, $sformatf("edge %0d", edges));
            end
            if (edges != count) fail($sformatf("%0d of %0d vectors replayed", edges, count));
            $fclose(file);
        end
        done = 1;
    end

endmodule


module skew_estimator_tb;

    logic clk = 1'b0;

    always #25 clk = ~clk;

    skew_estimator_lane #(.PAIRS_LOG2(8), .VECTORS("skew_estimator_short.vec")) short_lane (.clk(clk));
    skew_estimator_lane #(.PAIRS_LOG2(20), .VECTORS("skew_estimator_product.vec")) product_lane (.clk(clk));

    initial begin
        wait (short_lane.done && product_lane.done);
        $display("short: %0d edges, %0d checks, %0d failures", short_lane.edges, short_lane.checks,
                 short_lane.failures);
        $display("product: %0d edges, %0d checks, %0d failures", product_lane.edges, product_lane.checks,
                 product_lane.failures);
        $display("failures = %0d", short_lane.failures + product_lane.failures);
        $display("reset_unknowns = %0d", short_lane.reset_unknowns + product_lane.reset_unknowns);
        $display("checks = %0d", short_lane.checks + product_lane.checks);
        $finish;
    end

endmodule
