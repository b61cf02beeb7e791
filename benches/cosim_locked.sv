// Loop logic for d_cosim, started in lock in quadrant 1

`timescale 1ns/1ps

module cowmix_cosim_locked (
    input  logic [5:0]  in,
    output logic [14:0] out
);

    cowmix_cosim core (.in(in), .out(out));

    // Load quadrant 1 just after the reset release
    // The logic leaves reset in quadrant 0, and the step run starts past the 0/1 boundary.
    always @(posedge core.logic_top.loop.fsm.rst_n) begin
        #0.001;
        core.logic_top.loop.fsm.sel_i   = 1'b1;
        core.logic_top.loop.fsm.sel_i_b = 1'b0;
        core.logic_top.loop.fsm.pol     = 1'b1;
        core.logic_top.loop.fsm.pol_b   = 1'b0;
    end

    // Set lock and the tracking gear just after the run release
    // Both are cleared while clk_ok is low, so they are loaded once the clock is known good.
    always @(posedge core.logic_top.loop.run_n) begin
        #0.001;
        core.logic_top.loop.detector.lock = 1'b1;
        core.logic_top.loop.gearbox.turbo   = 1'b0;
        core.logic_top.loop.gearbox.turbo_b = 1'b1;
    end

endmodule
