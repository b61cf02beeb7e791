// Loop logic for d_cosim, started in quadrant 1

`timescale 1ns/1ps

module cowmix_cosim_q1 (
    input  logic [5:0]  in,
    output logic [14:0] out
);

    cowmix_cosim core (.in(in), .out(out));

    // Load quadrant 1 just after the reset release
    // The logic leaves reset in quadrant 0, and the step run starts in lock past the 0/1 boundary.
    always @(posedge core.logic_top.loop.fsm.rst_n) begin
        #0.001;
        core.logic_top.loop.fsm.sel_i   = 1'b1;
        core.logic_top.loop.fsm.sel_i_b = 1'b0;
        core.logic_top.loop.fsm.pol     = 1'b1;
        core.logic_top.loop.fsm.pol_b   = 1'b0;
    end

endmodule
