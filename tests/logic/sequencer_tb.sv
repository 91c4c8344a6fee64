`timescale 1ns / 1ps

module sequencer_tb;

    localparam int SEED = 20261;
    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic [1:0] mode;
    logic       phase;
    logic       en_a;
    logic       en_b;
    logic       capture;
    logic [1:0] mode_now;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .mode(mode),
        .phase(phase),
        .en_a(en_a),
        .en_b(en_b),
        .capture(capture),
        .mode_now(mode_now)
    );

    // CLOCK AND PHASE
    // Rising edges at 25 + 50k ns. PHASE toggles 1 ns after every falling edge,
    // as the clock generator's divider does.
    always #25 clk = ~clk;

    always @(negedge clk) phase <= #1 ~phase;

    // SCORE
    int   failures = 0;
    int   reset_unknowns = 0;
    int   checks = 0;
    bit   reset_seen = 0;
    realtime last_rise = 0;
    realtime last_reset = -1000;

    task automatic fail(string what);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // REFERENCE MODEL
    // Written from the sequencer's timing tables, one rising edge at a time.
    // Edge 1 is the first rising edge after rst_n rises. The reset pipe holds
    // the logic until edge 3, and a pin sampled at edge j is acted on at edge j + 2.
    int         edge_number;
    logic [2:0] pins_seen[0:16383];  // {test, mode} at each edge, zero while test is off
    logic [2:0] want_request;
    logic       want_a;
    logic       want_b;
    logic       want_capture;
    int         settled;
    int         change_edge;

    function automatic logic [1:0] mode_of(logic a, logic b);
        return a && b ? 2'b00 : a ? 2'b01 : 2'b10;
    endfunction

    task automatic model_reset();
        edge_number = 0;
        want_request = 3'b000;
        want_a = 1;
        want_b = 1;
        want_capture = 0;
        settled = 0;
        change_edge = -10;
    endtask

    // COVERAGE
    int capture_rises[4] = '{0, 0, 0, 0};  // by mode_now
    int step_changes = 0;
    int resets = 0;

    task automatic model_start(logic a, logic b);
        want_a = a;
        want_b = b;
        want_capture = 0;
        settled = 0;
        change_edge = edge_number;
    endtask

    task automatic model_edge();
        logic [2:0] acted;
        bit took;

        edge_number++;
        if (edge_number > 16383) begin
            fail("run too long between resets for the model's history");
            edge_number = 16383;
        end
        pins_seen[edge_number] = test_en ? {1'b1, mode} : 3'b000;
        if (edge_number < 3) return;

        acted = edge_number >= 5 ? pins_seen[edge_number - 2] : 3'b000;
        took = (phase && want_a) || (!phase && want_b);
        took = took && edge_number != change_edge + 1;

        if (acted !== want_request) begin
            want_request = acted;
            case (acted)
                3'b101: model_start(1, 0);
                3'b110: model_start(0, 1);
                3'b111: model_start(1, 0);
                default: model_start(1, 1);
            endcase
        end else if (want_request == 3'b111 && took && settled == 64) begin
            step_changes++;
            if (want_a && !want_b) model_start(0, 1);
            else if (want_b && !want_a) model_start(1, 1);
            else model_start(1, 0);
        end else if (took) begin
            settled++;
            if (settled == 5 && want_request[2]) begin
                want_capture = 1;
                capture_rises[mode_of(want_a, want_b)]++;
            end
        end
    endtask

    initial model_reset();

    always @(negedge rst_n) begin
        reset_seen = 1;
        last_reset = $realtime;
        resets++;
        model_reset();
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        if (rst_n === 1'b1) model_edge();
    end

    // CHECKS
    // The registers behind the outputs are read too, because a register left
    // out of the reset can stay unknown while every output is known.
    function automatic logic [18:0] registers();
        return {dut.reset_pipe, dut.test_pipe, dut.mode0_pipe, dut.mode1_pipe,
                dut.request_held, dut.blank, dut.samples};
    endfunction

    task automatic check();
        logic [4:0] got;
        logic [4:0] want;
        logic [18:0] stored;

        got = {en_a, en_b, capture, mode_now};
        want = {want_a, want_b, want_capture, mode_of(want_a, want_b)};
        stored = registers();
        checks++;
        if (reset_seen && $isunknown(got)) begin
            reset_unknowns++;
            fail($sformatf("unknown output %b", got));
        end else if (reset_seen && $isunknown(stored)) begin
            reset_unknowns++;
            fail($sformatf("unknown register: reset_pipe test_pipe mode0_pipe mode1_pipe request_held blank samples = %b %b %b %b %b %b %b",
                           stored[18:17], stored[16:15], stored[14:13], stored[12:11], stored[10:8], stored[7], stored[6:0]));
        end else if (got !== want) begin
            fail($sformatf("edge %0d: en_a en_b capture mode_now = %b %b %b %b, expected %b %b %b %b",
                           edge_number, got[4], got[3], got[2], got[1:0],
                           want[4], want[3], want[2], want[1:0]));
        end
        if (reset_seen && !$isunknown(got) && !got[4] && !got[3]) fail("both paths disabled");
    endtask

    always @(posedge clk) #3 check();
    always @(negedge rst_n) #1 check();

    // Outputs are registers, so they may move only just after a rising edge or
    // when reset is asserted. A move anywhere else would reach the clock
    // generator's falling-edge retiming with an unsettled value.
    always @(en_a or en_b or capture or mode_now)
        if (reset_seen && $realtime - last_rise > 2 && $realtime - last_reset > 2)
            fail("output moved away from a rising edge");

    // STIMULUS
    task automatic edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for a rising edge at which PHASE has the given value, then the offset.
    task automatic at_phase(logic level, int offset);
        do @(posedge clk); while (phase !== level);
        #(offset);
    endtask

    task automatic pins(logic test, logic [1:0] value);
        test_en = test;
        mode = value;
    endtask

    int seed = SEED;
    int offsets[2] = '{10, 37};

    initial begin
        // reset with every input unknown
        rst_n = 1'bx;
        test_en = 1'bx;
        mode = 2'bxx;
        phase = 1'bx;
        #5 rst_n = 0;
        #100;
        phase = 0;
        pins(0, 2'b00);
        #83 rst_n = 1;
        edges(10);

        // test off, mode pins ignored
        for (int k = 0; k < 8; k++) begin
            #7 mode = 2'(k);
            edges(3);
        end

        // each fixed mode, entered and left at either phase and clock level
        for (int level = 0; level < 2; level++)
            foreach (offsets[o])
                for (int value = 0; value < 3; value++) begin
                    at_phase(level[0], offsets[o]);
                    pins(1, 2'(value));
                    edges(24);
                    at_phase(!level[0], offsets[o]);
                    pins(1, 2'((value + 1) % 3));
                    edges(24);
                    at_phase(level[0], offsets[o]);
                    pins(0, 2'(value));
                    edges(6);
                end

        // changes before capture rises
        for (int value = 0; value < 12; value++) begin
            at_phase(value[0], offsets[value % 2]);
            pins(1, 2'(value % 3));
            edges(value % 7);
        end
        edges(30);

        // stepping, two full rounds from either phase, then left mid-step
        for (int level = 0; level < 2; level++) begin
            at_phase(level[0], offsets[level]);
            pins(1, 2'b11);
            edges(700 + 90 * level);
            at_phase(level[0], 20);
            pins(1, 2'b01);
            edges(20);
            pins(1, 2'b11);
            edges(150);
        end

        // test_en pulses low over one and two edges, and a glitch between edges
        pins(1, 2'b01);
        edges(30);
        at_phase(1, 10);
        test_en = 0;
        #50 test_en = 1;
        edges(30);
        at_phase(0, 37);
        test_en = 0;
        #100 test_en = 1;
        edges(30);
        at_phase(0, 5);
        test_en = 0;
        #10 test_en = 1;
        edges(30);
        pins(1, 2'b11);
        edges(200);
        at_phase(1, 12);
        test_en = 0;
        #50 test_en = 1;
        edges(200);

        // reset mid-run, long and short, asserted at either clock level
        at_phase(0, 17);
        rst_n = 0;
        #96 rst_n = 1;
        edges(400);
        pins(1, 2'b10);
        edges(30);
        at_phase(1, 5);
        rst_n = 0;
        #12 rst_n = 1;
        edges(40);
        at_phase(0, 31);
        rst_n = 0;
        #160 rst_n = 1;
        edges(40);

        // random pins, kept 3 ns clear of every rising edge
        for (int k = 0; k < 4000; k++) begin
            @(posedge clk);
            if ($unsigned($random(seed)) % 100 < 6) begin
                #(3 + $unsigned($random(seed)) % 45);
                pins($unsigned($random(seed)) % 100 < 85, 2'($unsigned($random(seed))));
            end
            if ($unsigned($random(seed)) % 1000 < 3) begin
                #(3 + $unsigned($random(seed)) % 20);
                rst_n = 0;
                #(2 + $unsigned($random(seed)) % 20);
                rst_n = 1;
            end
        end
        edges(10);

        // every case must have been reached
        for (int value = 0; value < 3; value++)
            if (capture_rises[value] < 4) fail($sformatf("capture rose only %0d times in mode %b",
                                                          capture_rises[value], 2'(value)));
        if (step_changes < 12) fail($sformatf("only %0d stepping changes", step_changes));
        if (resets < 6) fail($sformatf("only %0d resets", resets));
        $display("capture rises %0d %0d %0d, step changes %0d, resets %0d",
                 capture_rises[0], capture_rises[1], capture_rises[2], step_changes, resets);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
