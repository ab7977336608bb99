`timescale 1ns / 1ps

// stand-in for the reset test: code is never set, cal_active is undriven, ready and cal_fail are tied
module lamwell_cal (
    input  logic       clk,
    input  logic       start,
    input  logic       rep_q,
    output logic [3:0] code,
    output wire        cal_active,
    output logic       ready,
    output logic       cal_fail
);

    assign ready = 1'b0;
    assign cal_fail = 1'b1;

endmodule
