// Production-test sequencer that enables the sampling paths and flags settled captures.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [1:0] mode,
    input  logic       phase,     // high when path A samples at this rising edge
    output logic       en_a,
    output logic       en_b,
    output logic       capture,
    output logic [1:0] mode_now
);

    localparam logic [1:0] BOTH = 2'b00;
    localparam logic [1:0] ONLY_A = 2'b01;
    localparam logic [1:0] ONLY_B = 2'b10;
    localparam logic [1:0] STEPPING = 2'b11;

    localparam logic [6:0] SETTLE_SAMPLES = 7'd4;
    localparam logic [6:0] STEP_SAMPLES = 7'd64;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // PIN SYNCHRONISERS
    logic [1:0] test_pipe;
    logic [1:0] mode0_pipe;
    logic [1:0] mode1_pipe;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            test_pipe <= 2'b00;
            mode0_pipe <= 2'b00;
            mode1_pipe <= 2'b00;
        end else begin
            test_pipe <= {test_pipe[0], test_en};
            mode0_pipe <= {mode0_pipe[0], mode[0]};
            mode1_pipe <= {mode1_pipe[0], mode[1]};
        end

    // REQUEST
    logic [2:0] request;       // {test, mode}, all zero while test is off
    logic [2:0] request_held;  // request now in effect

    assign request = test_pipe[1] ? {1'b1, mode1_pipe[1], mode0_pipe[1]} : 3'b000;

    // SAMPLE COUNT
    logic       blank;         // the sample at this edge began tracking under the old enables
    logic [6:0] samples;       // settled samples since the enables last changed
    logic       counted;
    logic       changed;
    logic       step_done;
    logic [1:0] new_path;

    assign counted = (phase ? en_a : en_b) && !blank;
    assign changed = request != request_held;
    assign step_done = request_held == {1'b1, STEPPING} && counted && samples == STEP_SAMPLES;

    // Stepping runs A alone, B alone, then both, and starts again.
    assign new_path = changed ? (request == {1'b1, STEPPING} ? ONLY_A : request[1:0])
                    : mode_now == ONLY_A ? ONLY_B
                    : mode_now == ONLY_B ? BOTH
                    : ONLY_A;

    // PATH CONTROL
    // The clock generator retimes en_a and en_b on the falling edge, so every
    // change made here lands on a slot boundary and spoils at most the sample
    // that is tracking across it, which blank removes from the count.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            request_held <= 3'b000;
            mode_now <= BOTH;
            en_a <= 1'b1;
            en_b <= 1'b1;
            blank <= 1'b0;
            samples <= 7'd0;
            capture <= 1'b0;
        end else if (changed || step_done) begin
            request_held <= request;
            mode_now <= new_path;
            en_a <= new_path != ONLY_B;
            en_b <= new_path != ONLY_A;
            blank <= 1'b1;
            samples <= 7'd0;
            capture <= 1'b0;
        end else begin
            blank <= 1'b0;
            if (counted && samples != STEP_SAMPLES) samples <= samples + 7'd1;
            if (counted && samples == SETTLE_SAMPLES && request_held[2]) capture <= 1'b1;
        end

endmodule
