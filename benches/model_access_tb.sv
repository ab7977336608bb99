`timescale 1ns / 1ps
`include "lamwell_model_parameters.svh"

module lamwell_model_access_tb;

    logic        clk = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic        we = 1'b0;
    logic [15:0] din = 16'd0;
    logic        start = 1'b0;
    logic [15:0] dout;
    logic        ready;
    logic        cal_fail;

    lamwell_model #(`LAMWELL_MODEL_PARAMETERS) model (.*);

    real edge_at;
    real changed_at = -1.0;
    real access = 0.0;
    int  errors = 0;

    always @(dout)
        changed_at = $realtime;

    // result of each calibration trial, taken at the next rising edge as the calibration takes it
    int   trial_result [0:15];

    initial
        for (int code = 0; code < 16; code++)
            trial_result[code] = -1;

    logic trial_pending = 1'b0;
    logic [3:0] trial_code;

    always @(posedge clk) begin
        if (trial_pending)
            trial_result[trial_code] = model.rep_q;
        trial_pending = model.cal.cal_active;
        trial_code = model.cal.code;
    end

    always #25 clk = ~clk;

    task automatic access_cycle(input logic write, input logic [3:0] word, input logic [15:0] data);
        @(posedge clk);
        #1;
        we   = write;
        addr = word;
        din  = data;
    endtask

    // read of word 15 after word 0 with the opposite data, as the access bench reads it
    task automatic timed_read(input logic [15:0] data);
        access_cycle(1'b1, 4'd0, ~data);
        access_cycle(1'b1, 4'd15, data);
        access_cycle(1'b0, 4'd0, 16'd0);
        access_cycle(1'b0, 4'd15, 16'd0);
        @(posedge clk);
        edge_at = $realtime;
        #24;
        if (dout !== data || changed_at < edge_at)
            errors++;
        else if (changed_at - edge_at > access)
            access = changed_at - edge_at;
    endtask

    initial begin
        #1 start = 1'b1;
        #99 start = 1'b0;
        for (int edges = 0; edges < 40 && ready !== 1'b1; edges++)
            @(posedge clk);
        timed_read(16'h0000);
        timed_read(16'hffff);
        // every code against the replica's passing time, and the trials that calibration ran
        for (int code = 0; code < 16; code++)
            $display("model_code%0d_sae_ns = %.4f", code, model.sae_ns(code));
        $display("model_replica_pass_ns = %.4f", model.replica_pass_ns);
        for (int code = 0; code < 16; code++)
            if (trial_result[code] >= 0)
                $display("model_trial%0d_pass = %0d", code, trial_result[code]);

        $display("model_code = %0d", model.cal.code);
        $display("model_cal_fail = %0d", cal_fail === 1'b1 ? 1 : 0);
        $display("model_read_errors = %0d", errors + (ready === 1'b1 ? 0 : 1));
        $display("model_access_ns = %.4f", access);
        $finish;
    end

endmodule
