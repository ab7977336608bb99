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
    logic       trial;
    logic       release_now;
    logic       sample;
    logic       last_code;

    // start synchroniser, set asynchronously so that any pulse is seen
    always_ff @(posedge clk or posedge start)
        if (start) hold <= 2'b11;
        else       hold <= {hold[0], 1'b0};

    assign release_now = hold[1] & ~hold[0];
    assign sample      = trial & cal_active & ~hold[1];
    assign last_code   = code == 4'd15;

    // The code and cal_active have no asynchronous clear. A read that is in
    // flight when start arrives keeps its delay code until the next edge.
    always_ff @(posedge clk)
        if (hold[1]) begin
            code       <= 4'd0;
            cal_active <= release_now;
            trial      <= 1'b0;
        end else begin
            trial <= cal_active;
            if (sample) begin
                if (!last_code)
                    code <= code + 4'd1;
                if (rep_q || last_code)
                    cal_active <= 1'b0;
            end
        end

    // flags, cleared at once by start
    always_ff @(posedge clk or posedge start)
        if (start) begin
            ready    <= 1'b0;
            cal_fail <= 1'b0;
        end else if (sample && (rep_q || last_code)) begin
            ready    <= 1'b1;
            cal_fail <= last_code;
        end

endmodule
