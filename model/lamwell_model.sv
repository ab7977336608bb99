`timescale 1ns / 1ps

module lamwell_model #(
    // Access times in ns, defaults from the model bench at tt. The word line waits for both wells
    // of the replica row, so sel_to_wl holds the well swing.
    parameter real clk_to_act_ns   = 0.51,
    parameter real act_to_sel_ns   = 0.63,
    parameter real sel_to_wl_ns    = 2.94,
    parameter real wl_to_split_ns  = 0.345,

    // delay line, started by the clock edge of a read
    parameter real line_start_ns   = 2.33,
    parameter real line_step_ns    = 0.47,
    parameter real sae_to_dout_ns  = 1.03,

    // The replica cell is meant to carry the current of a data cell about 3 sigma weak, 0.57 to
    // 0.85 of typical over the corners, so its bitline reaches the data split of 100 mV later by
    // the inverse of this ratio.
    parameter real weak_cell_ratio = 0.7,

    // supply figures of the leakage bench at ff_hot and the energy bench at tt
    parameter real dormant_ua      = 0.432,
    parameter real read_pj         = 5.62
) (
    input  logic        clk,
    input  logic [3:0]  addr,
    input  logic        we,
    input  logic [15:0] din,
    input  logic        start,
    output logic [15:0] dout,
    output logic        ready,
    output logic        cal_fail
);

    logic        rep_q;
    logic [15:0] memory [0:15];

    // access equations, ns after the clock edge
    real word_line_ns;
    real split_ns;
    real replica_pass_ns;

    real    energy_pj;
    integer reads;
    integer writes;

    lamwell_cal cal (
        .clk        (clk),
        .start      (start),
        .rep_q      (rep_q),
        .code       (),
        .cal_active (),
        .ready      (ready),
        .cal_fail   (cal_fail)
    );

    // A bench may overwrite replica_pass_ns after time 0 and before start falls.
    initial begin
        word_line_ns    = clk_to_act_ns + act_to_sel_ns + sel_to_wl_ns;
        split_ns        = word_line_ns + wl_to_split_ns;
        replica_pass_ns = word_line_ns + wl_to_split_ns / weak_cell_ratio;
        energy_pj       = 0.0;
        reads           = 0;
        writes          = 0;
        rep_q           = 1'b0;
    end

    function automatic real sae_ns(input logic [3:0] code);
        return line_start_ns + code * line_step_ns;
    endfunction

    // every trial begins as a fail while start is high
    always @(posedge start)
        rep_q = 1'b0;

    task automatic access(input logic [3:0] word, input logic write, input logic [15:0] data);
        realtime     edge_at;
        logic [15:0] sensed;
        real         remaining;
        edge_at = $realtime;

        #(clk_to_act_ns);
        rep_q = 1'b0;

        if (write) begin
            #(word_line_ns - clk_to_act_ns);
            memory[word] = data;
            writes = writes + 1;
        end else begin
            // The line reads the code pins while it runs, so a code that changes before sae
            // moves sae. The code is polled every 10 ps, for at most 100 ns.
            for (int tick = 0; tick < 10000; tick++) begin
                remaining = edge_at + sae_ns(cal.code) - $realtime;
                if (remaining <= 0.0)
                    break;
                #(remaining < 0.01 ? remaining : 0.01);
            end

            rep_q  = ($realtime - edge_at >= replica_pass_ns) & ~start;
            sensed = ($realtime - edge_at >= split_ns) ? memory[word] : 16'bx;

            #(sae_to_dout_ns);
            dout      = sensed;
            reads     = reads + 1;
            energy_pj = energy_pj + read_pj;
        end
    endtask

    // inputs latched at the rising edge, calibration forces reads
    always @(posedge clk)
        fork
            access(addr, we & ~cal.cal_active, din);
        join_none

endmodule
