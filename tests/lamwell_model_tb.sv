`timescale 1ns / 1ps

module lamwell_model_tb;

    localparam real PERIOD_NS   = 50.0;
    localparam int  CAL_LIMIT   = 24;
    localparam int  CYCLE_LIMIT = 64;

    logic        clk = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic        we = 1'b0;
    logic [15:0] din = 16'd0;
    logic        start = 1'b0;
    logic [15:0] dout;
    logic        ready;
    logic        cal_fail;

    lamwell_model model (.*);

    int failures = 0;
    bit clock_on = 1'b0;

    // 20 MHz clock that stops low
    initial forever begin
        wait (clock_on);
        clk = 1'b1;
        #(PERIOD_NS / 2);
        clk = 1'b0;
        #(PERIOD_NS / 2);
    end

    // watchdog, far beyond the longest case
    initial begin
        #200000;
        $display("logic bench: watchdog expired");
        $display("failures = %0d", failures + 1);
        $fatal(1);
    end

    function automatic int first_pass();
        for (int code = 0; code < 16; code++)
            if (model.sae_ns(code) >= model.replica_pass_ns)
                return code;
        return 16;
    endfunction

    function automatic logic [3:0] expected_code();
        int pass = first_pass();
        return pass < 15 ? 4'(pass + 1) : 4'd15;
    endfunction

    function automatic logic expected_fail();
        return first_pass() >= 15;
    endfunction

    function automatic real access_ns(input logic [3:0] code);
        return model.sae_ns(code) + model.sae_to_dout_ns;
    endfunction

    task automatic report(input string name, input bit ok, input string detail);
        if (ok)
            $display("case %s: pass (%s)", name, detail);
        else begin
            $display("case %s: FAIL (%s)", name, detail);
            failures++;
        end
    endtask

    // the rising edge, then inputs 1 ns later as the chip benches do
    task automatic cycle(input logic write, input logic [3:0] word, input logic [15:0] data);
        @(posedge clk);
        #1;
        we   = write;
        addr = word;
        din  = data;
    endtask

    // rising edges until ready or the limit; returns the count
    task automatic wait_ready(output int edges);
        edges = 0;
        while (ready !== 1'b1 && edges < CYCLE_LIMIT) begin
            @(posedge clk or posedge ready);
            if (clk && ready !== 1'b1)
                edges++;
        end
    endtask

    // one-cycle start request, raised 1 ns after an edge
    task automatic request(output int edges);
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        edges = 1;
    endtask

    // a one-cycle request and the calibration it starts, counted from the request's rise
    task automatic calibrate(output int edges);
        int more;
        request(edges);
        wait_ready(more);
        edges += more;
    endtask

    real dout_changed_at = 0.0;

    always @(dout)
        dout_changed_at = $realtime;

    // guard monitor: the code of the last trial read when ready rises
    logic [3:0] last_trial_code;
    logic       guard_checked = 1'b0;
    logic       guard_ok = 1'b1;
    string      guard_detail = "";

    always @(posedge clk)
        if (model.cal.cal_active)
            last_trial_code <= model.cal.code;

    always @(posedge ready) begin
        guard_checked = 1'b1;
        if (model.cal.code !== expected_code() || last_trial_code !== expected_code()) begin
            guard_ok = 1'b0;
            guard_detail = $sformatf("ready rose with code %0d after a trial at %0d, guarded code %0d",
                                     model.cal.code, last_trial_code, expected_code());
        end
    end

    task automatic check_calibrated(input string name, input int edges);
        bit ok;
        ok = ready === 1'b1 && cal_fail === expected_fail() && model.cal.code === expected_code()
             && edges <= CAL_LIMIT;
        report(name, ok, $sformatf("ready %b, cal_fail %b, code %0d, %0d cycles, expected code %0d",
                                   ready, cal_fail, model.cal.code, edges, expected_code()));
    endtask

    // write every word, then read each back and compare 20 ns after its edge
    task automatic pattern(input logic [15:0] even, output int errors);
        errors = 0;
        for (int word = 0; word < 16; word++)
            cycle(1'b1, 4'(word), word % 2 ? ~even : even);
        for (int word = 0; word < 16; word++) begin
            cycle(1'b0, 4'(word), 16'd0);
            if (word > 0) begin
                #19;
                if (dout !== (word % 2 ? even : ~even))
                    errors++;
            end
        end
        @(posedge clk);
        #20;
        if (dout !== ~even)
            errors++;
    endtask

    initial begin
        int edges;
        int errors;
        real edge_at;
        real changed_at;

        // clock stopped while start is high and falls, then the clock runs
        #1 start = 1'b1;
        #99 start = 1'b0;
        #100 clock_on = 1'b1;
        wait_ready(edges);
        check_calibrated("start_clock_stopped", edges);

        // a 20 ns start pulse between edges
        @(posedge clk);
        #2 start = 1'b1;
        #20 start = 1'b0;
        wait_ready(edges);
        check_calibrated("start_pulse_20ns", edges + 1);

        // normal pass, counted from the rise of a one-cycle request
        calibrate(edges);
        check_calibrated("normal_pass", edges);
        report("cal_fail_low", cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));

        // checkerboard and its inverse after calibration
        pattern(16'haaaa, errors);
        begin
            int inverse;
            pattern(16'h5555, inverse);
            errors += inverse;
        end
        report("checkerboard", errors == 0, $sformatf("%0d word errors over 32 reads", errors));

        // start during a read in flight: the read keeps its code and its data
        cycle(1'b1, 4'd9, 16'h3c5a);
        cycle(1'b0, 4'd9, 16'd0);
        @(posedge clk);
        edge_at = $realtime;
        #2 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        changed_at = dout_changed_at;
        report("start_during_read",
               dout === 16'h3c5a && changed_at - edge_at > access_ns(expected_code()) - 0.001
               && changed_at - edge_at < access_ns(expected_code()) + 0.001,
               $sformatf("dout %h at %.3f ns after the edge, expected 3c5a at %.3f ns", dout,
                         changed_at - edge_at, access_ns(expected_code())));
        wait_ready(edges);
        check_calibrated("after_start_during_read", edges + 1);

        // code 15 the first pass
        model.replica_pass_ns = model.sae_ns(15) - 0.001;
        calibrate(edges);
        check_calibrated("first_pass_code15", edges);
        report("first_pass_code15_fail", cal_fail === 1'b1 && model.cal.code === 4'd15,
               $sformatf("cal_fail %b, code %0d", cal_fail, model.cal.code));

        // no code passes
        model.replica_pass_ns = 1.0e6;
        calibrate(edges);
        check_calibrated("no_pass", edges);
        report("no_pass_fail", cal_fail === 1'b1 && model.cal.code === 4'd15,
               $sformatf("cal_fail %b, code %0d", cal_fail, model.cal.code));

        if (!guard_checked)
            guard_detail = "ready never rose";
        else if (guard_ok)
            guard_detail = "every ready rose after a trial at the guarded code";
        report("guard", guard_checked && guard_ok, guard_detail);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
