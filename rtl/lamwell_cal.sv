`timescale 1ns / 1ps

module lamwell_cal (
    input  logic       clk,
    input  logic       start,
    input  logic       rep_q,
    output logic [3:0] code,
    output logic       cal_active,
    output logic       ready,
    output logic       cal_fail
);

    logic [1:0] hold;
    logic       release_now;
    logic       passed;
    logic       primed;
    logic       last_trial;
    logic       done;

    // The flip-flops below are set by the level of start, as their cells' SET_B is. start_level
    // is start itself; an always_comb runs once at time zero after every always_ff has started,
    // so a start that is high from time zero reaches them as a rising edge and sets them.
    logic       start_level;

    always_comb start_level = start;

    // start synchroniser, set asynchronously so that any pulse is seen
    always_ff @(negedge clk or posedge start_level)
        if (start_level) hold <= 2'b11;
        else             hold <= {hold[0], 1'b0};

    assign release_now = hold[1] & ~hold[0];

    // replica result of the read before this edge
    always_ff @(posedge clk)
        passed <= rep_q;

    // The code and cal_active change on the falling edge, so they settle in the
    // low phase before the read that uses them. The code steps one trial ahead
    // of the result: trial k is judged while trial k + 1 runs, so a pass leaves
    // the code at k + 1, the guarded code. Code 15 is held for its own trial,
    // which ends in cal_fail either way, since a pass there leaves no guard step.
    assign done = ~hold[1] & cal_active & primed & (passed | last_trial);

    always_ff @(negedge clk)
        if (hold[1]) begin
            code       <= 4'd0;
            cal_active <= release_now;
            primed     <= 1'b0;
            last_trial <= 1'b0;
        end else if (cal_active) begin
            primed <= 1'b1;
            if (done)
                cal_active <= 1'b0;
            else if (code != 4'd15)
                code <= code + 4'd1;
            else
                last_trial <= 1'b1;
        end

    // flags, cleared at once by start
    always_ff @(negedge clk or posedge start_level)
        if (start_level) begin
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else if (done) begin
            ready    <= 1'b1;
            cal_fail <= last_trial;
        end

endmodule
