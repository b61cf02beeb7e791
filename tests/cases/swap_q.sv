// Swap of sel_q at lo

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int lead;
    int swap_edge;

    initial begin
        $display("swap_q: reset");
        start();

        // Push vc down into lo in quadrant 0
        $display("swap_q: lo asserted, ones push vc down");
        play("BBBB", lead);
        lo = 1'b1;
        play("BBBOOOOOOOOOOOOOOOOOOOO", first);
        wait_edges(LATENCY);

        swap_edge = first + 3 + LATENCY;
        check(at(swap_edge - 1, SEL_Q_BIT) === 1'b0, "swapped early");
        check(at(swap_edge, SEL_Q_BIT) === 1'b1 && at(swap_edge, HOLD_BIT) === 1'b1, "sel_q did not toggle with hold");
        check(high_count(swap_edge - 4, edges - 1, HOLD_BIT) == 2, "hold is not exactly 2 cycles");
        check(at(swap_edge + 1, HOLD_BIT) === 1'b1 && at(swap_edge + 2, HOLD_BIT) === 1'b0, "hold edges");
        check(changes(first, edges - 1, SEL_Q_BIT) == 1, "sel_q toggled more than once");
        check(changes(first, edges - 1, SEL_I_BIT) == 0, "sel_i toggled");
        check(at(edges - 1, POL_BIT) === 1'b1 && quadrant === 2'd3, "not in quadrant 3");

        finish("swap_q");
    end

endmodule
