`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF = 25.0;

`ifdef START_HIGH_AT_ZERO
    // start high and clk low before any procedure starts, so the logic sees no edge of either
    logic       clk = 1'b0;
    logic       start = 1'b1;
`else
    logic       clk;
    logic       start;
`endif
    logic       rep_q;
    wire  [3:0] code;
    wire        cal_active;
    wire        ready;
    wire        cal_fail;
    logic [8*16-1:0] scenario;

`ifdef MODEL
    // the real-number model around the same logic: its replica result is its own, its data
    // outputs are not counted, and code and cal_active are read inside it
    lamwell_model dut (
        .clk(clk), .addr(4'd0), .we(1'b0), .din(16'd0), .start(start),
        .dout(), .ready(ready), .cal_fail(cal_fail)
    );
    assign code = dut.cal.code;
    assign cal_active = dut.cal.cal_active;
`else
    lamwell_cal dut (
        .clk(clk), .start(start), .rep_q(rep_q),
        .code(code), .cal_active(cal_active), .ready(ready), .cal_fail(cal_fail)
    );
`endif

    task automatic run_clock(input real delay, input logic level);
        clk = level;
        #(delay);
        forever begin
            clk = ~clk;
            #(HALF);
        end
    endtask

    // stimulus
    // rep_q is taken as unknown until start and as the fail level from then on.
    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "reset_tb: no +scenario given");
`ifdef START_HIGH_AT_ZERO
        // start high from the beginning with no edge, low before the first falling clock edge
        if (scenario == "high_at_zero") fork
            begin rep_q = 1'b0; #10 start = 1'b0; end
            run_clock(HALF, 1'b0);
        join
        else
            $fatal(1, "reset_tb: %0s is not a start-high-at-zero scenario", scenario);
`else
        if (scenario == "first_rise") fork
            begin start = 1'b1; rep_q = 1'b0; #(HALF + 1.0) start = 1'b0; end
            run_clock(HALF, 1'b0);
        join
        else if (scenario == "first_fall") fork
            begin start = 1'b1; rep_q = 1'b0; #(2.0 * HALF + 1.0) start = 1'b0; end
            run_clock(HALF, 1'b1);
        join
        else if (scenario == "stopped_low") fork
            begin start = 1'b0; rep_q = 1'bx; #20 start = 1'b1; rep_q = 1'b0; #2 start = 1'b0; end
            run_clock(100.0, 1'b0);
        join
        else if (scenario == "stopped_high") fork
            begin start = 1'b0; rep_q = 1'bx; #20 start = 1'b1; rep_q = 1'b0; #2 start = 1'b0; end
            run_clock(100.0, 1'b1);
        join
        else if (scenario == "running_pulse") fork
            begin start = 1'b0; rep_q = 1'bx; #130 start = 1'b1; rep_q = 1'b0; #2 start = 1'b0; end
            run_clock(HALF, 1'b0);
        join
        else
            $fatal(1, "reset_tb: unknown scenario %0s", scenario);
`endif
    end

    // check just before the rising edge that follows the second falling edge after the request
    initial begin
        wait (start === 1'b1);
        wait (start === 1'b0);
        repeat (2) @(negedge clk);
        #(HALF - 1.0);
        $display("outputs %0s code=%b cal_active=%b ready=%b cal_fail=%b",
                 scenario, code, cal_active, ready, cal_fail);
        $finish;
    end

    initial begin
        #2000;
        $fatal(1, "reset_tb: %0s never reached its check", scenario);
    end

endmodule
