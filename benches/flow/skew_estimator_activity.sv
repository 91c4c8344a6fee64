`timescale 1ns / 1ps

module skew_estimator_activity;

    localparam real FIN = 9.06e6;       // Hz
    localparam real AMPLITUDE = 0.48;   // V, differential peak
    localparam real LSB = 1.0 / 4096;   // V
    localparam real PERIOD = 50e-9;     // s
    localparam int START = 40;          // clocks before the record
    localparam int CLOCKS = 1000;       // clocks recorded

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [11:0] adc_code = '0;
    logic        phase = 1'b0;
    logic [4:0]  code_in = 5'd16;
    logic [4:0]  trim;
    logic        holding;
    logic        at_limit;

    skew_estimator dut (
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

    always #25 clk = ~clk;

    // A near full-scale sine from the column ADC, paths alternating, given 10 ns after each edge.
    int index = 0;

    always @(posedge clk) begin
        #10;
        adc_code <= 12'($rtoi($floor(AMPLITUDE * $sin(2.0 * 3.14159265358979 * FIN * index * PERIOD) / LSB + 0.5)));
        phase <= index % 2 == 0;
        index++;
    end

    initial begin
        #60 rst_n = 1'b1;
        enable = 1'b1;
        repeat (START) @(posedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(2, dut);
        repeat (CLOCKS) @(posedge clk);
        $display("recorded %0d clocks, trim %0d, holding %b", CLOCKS, trim, holding);
        $finish;
    end

endmodule
