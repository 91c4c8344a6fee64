// Background skew estimator that steps path B's trim code toward zero skew from the column ADC's codes.
`timescale 1ns / 1ps

module skew_estimator #(
    parameter int PAIRS_LOG2 = 20  // pairs in one block, 4 to 20
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,    // asynchronous, off by default
    input  logic signed [11:0] adc_code,  // column ADC code, 1 LSB = 1 V / 4096
    input  logic               phase,     // high when adc_code is path A's sample
    input  logic [4:0]         code_in,   // trim code from the pins, the loop's start
    output logic [4:0]         trim,      // path B's trim code
    output logic               holding,   // the last block gave no vote
    output logic               at_limit   // a step was asked for beyond code 0 or 31 since the start
);

    localparam int PART_BITS = PAIRS_LOG2 + 23;
    localparam int BALANCE_BITS = PAIRS_LOG2 + 25;
    localparam int ACTIVITY_BITS = PAIRS_LOG2 + 24;
    localparam int SPREAD_BITS = PAIRS_LOG2 + 30;
    localparam int ACTIVITY_LOG2 = 6;
    localparam int DEAD_ZONE_SHIFT = 16;
    localparam int CEILING_SHIFT = 7;
    localparam logic [4:0] RESET_CODE = 5'd16;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ENABLE SYNCHRONISER
    // The third stage aligns the enable with the input register below.
    logic [2:0] enable_pipe;
    logic       enabled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_pipe <= 3'b000;
        else enable_pipe <= {enable_pipe[1:0], enable};

    assign enabled = enable_pipe[2];

    // INPUT REGISTER
    // The code is taken first, so that the squarer and the accumulators have the
    // whole period at the slow corner.
    logic signed [11:0] sample;
    logic               sample_a;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sample <= '0;
            sample_a <= 1'b0;
        end else begin
            sample <= adc_code;
            sample_a <= phase;
        end

    // PAIRS
    // A pair is a sample and the one before it from the other path. Its square
    // counts positive when the earlier sample was A's.
    logic signed [11:0]           previous;
    logic                         previous_a;
    logic                         have_previous;
    logic [PAIRS_LOG2-1:0]        pairs;      // number of the next pair in its block
    logic                         paired;
    logic                         last_pair;
    logic signed [12:0]           step;
    logic [11:0]                  step_size;  // at most 4095
    logic [23:0]                  square;
    logic signed [PART_BITS-1:0]  signed_square;

    assign paired = enabled && have_previous && previous_a != sample_a;
    assign last_pair = paired && &pairs;
    assign step = sample - previous;
    assign step_size = 12'(step < 0 ? -step : step);
    assign square = step_size * step_size;
    assign signed_square = previous_a ? PART_BITS'(square) : -PART_BITS'(square);

    // BLOCK SUMS
    // Part i takes the i-th eighth of the block's pairs. The first pair of a
    // block, and of a part in it, loads the sum instead of adding to it, so a
    // finished block stays readable while the next one starts.
    logic signed [PART_BITS-1:0]     parts [8];
    logic signed [BALANCE_BITS-1:0]  balance;
    logic [ACTIVITY_BITS-1:0]        activity;
    logic [2:0]                      part;
    logic                            part_first;
    logic                            block_first;
    logic signed [PART_BITS-1:0]     part_sum;

    assign part = pairs[PAIRS_LOG2-1 -: 3];
    assign part_first = pairs[PAIRS_LOG2-4:0] == '0;
    assign block_first = pairs == 0;
    assign part_sum = (part_first ? PART_BITS'(0) : parts[part]) + signed_square;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int index = 0; index < 8; index++) parts[index] <= '0;
            balance <= '0;
            activity <= '0;
        end else if (paired) begin
            parts[part] <= part_sum;
            balance <= (block_first ? BALANCE_BITS'(0) : balance) + BALANCE_BITS'(signed_square);
            activity <= (block_first ? ACTIVITY_BITS'(0) : activity) + ACTIVITY_BITS'(square);
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            previous <= '0;
            previous_a <= 1'b0;
            have_previous <= 1'b0;
            pairs <= '0;
        end else if (!enabled) begin
            have_previous <= 1'b0;
            pairs <= '0;
        end else begin
            previous <= sample;
            previous_a <= sample_a;
            have_previous <= 1'b1;
            if (paired) pairs <= pairs + 1'b1;
        end

    // DECISION
    // The spread takes one part a clock on the eight edges after the block's last
    // pair, and the vote acts on the ninth, so the code moves at the tenth edge
    // after the one that took the block's last ADC code. Part i is read before
    // the next block's first pair of part i can reload it.
    logic [3:0]                      tally;      // 1 to 8: part tally - 1 is read, 9: vote
    logic signed [BALANCE_BITS-1:0]  total;      // balance of the finished block
    logic                            eligible;   // enough activity, between the dead zone and the ceiling
    logic [SPREAD_BITS-1:0]          spread;
    logic signed [BALANCE_BITS-1:0]  balance_now;
    logic signed [PART_BITS+3:0]     deviation;
    logic [PART_BITS+3:0]            deviation_size;
    logic [BALANCE_BITS-1:0]         total_size;
    logic [BALANCE_BITS-1:0]         balance_size;
    logic                            vote_up;    // B samples late
    logic                            vote_down;  // B samples early

    assign balance_now = tally == 4'd1 ? balance : total;
    assign deviation = ((PART_BITS + 4)'(parts[3'(tally - 4'd1)]) <<< 3) - (PART_BITS + 4)'(balance_now);
    assign deviation_size = deviation < 0 ? -deviation : deviation;
    assign balance_size = balance < 0 ? -balance : balance;
    assign total_size = total < 0 ? -total : total;
    assign vote_up = eligible && !total[BALANCE_BITS-1] && SPREAD_BITS'(total_size) << 1 > spread;
    assign vote_down = eligible && total[BALANCE_BITS-1] && SPREAD_BITS'(total_size) << 1 > spread;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tally <= 4'd0;
            total <= '0;
            eligible <= 1'b0;
            spread <= '0;
        end else if (!enabled) begin
            tally <= 4'd0;
        end else if (last_pair) begin
            tally <= 4'd1;
        end else if (tally == 4'd1) begin
            tally <= 4'd2;
            total <= balance;
            eligible <= activity >= ACTIVITY_BITS'(1) << (PAIRS_LOG2 + ACTIVITY_LOG2)
                        && balance_size > BALANCE_BITS'(activity >> DEAD_ZONE_SHIFT)
                        && balance_size <= BALANCE_BITS'(activity >> CEILING_SHIFT);
            spread <= SPREAD_BITS'(deviation_size);
        end else if (tally != 4'd0 && tally != 4'd9) begin
            tally <= tally + 4'd1;
            spread <= spread + SPREAD_BITS'(deviation_size);
        end else begin
            tally <= 4'd0;
        end

    // TRIM CODE
    // Two votes of one sign in a row move the code one step against them. A step
    // beyond code 0 or 31 is not taken and sets at_limit until the estimator is
    // off. While it is off the code follows the pins, and the loop starts from it.
    logic [1:0] run;  // 01 after one vote up, 11 after one vote down

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trim <= RESET_CODE;
            run <= 2'b00;
            holding <= 1'b1;
            at_limit <= 1'b0;
        end else if (!enabled) begin
            trim <= code_in;
            run <= 2'b00;
            holding <= 1'b1;
            at_limit <= 1'b0;
        end else if (tally == 4'd9) begin
            holding <= !vote_up && !vote_down;
            if (vote_up) begin
                run <= run == 2'b01 ? 2'b00 : 2'b01;
                if (run == 2'b01 && trim != 5'd0) trim <= trim - 5'd1;
                if (run == 2'b01 && trim == 5'd0) at_limit <= 1'b1;
            end else if (vote_down) begin
                run <= run == 2'b11 ? 2'b00 : 2'b11;
                if (run == 2'b11 && trim != 5'd31) trim <= trim + 5'd1;
                if (run == 2'b11 && trim == 5'd31) at_limit <= 1'b1;
            end else begin
                run <= 2'b00;
            end
        end

endmodule
