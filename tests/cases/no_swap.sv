// No swap away from a boundary

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int lead;

    initial begin
        $display("no_swap: reset");
        start();

        // Push vc down while hi is asserted
        $display("no_swap: hi asserted, ones and both");
        play("BBBB", lead);
        hi = 1'b1;
        play("BBOOOOOOOOOOOOOOOOBBBBBOOOOOOOOOOB", first);
        wait_edges(LATENCY);
        check(changes(first, edges - 1, SEL_I_BIT) == 0 && changes(first, edges - 1, SEL_Q_BIT) == 0, "swap at hi");
        check(high_count(first, edges - 1, HOLD_BIT) == 0, "hold at hi");

        // Push vc up while lo is asserted
        $display("no_swap: lo asserted, zeros and both");
        hi = 1'b0;
        play("BBBB", lead);
        lo = 1'b1;
        play("BZZZZZZZZZZZZZZZZZZZBBBBBBZZZZZZZZZZ", first);
        wait_edges(LATENCY);
        check(changes(first, edges - 1, SEL_I_BIT) == 0 && changes(first, edges - 1, SEL_Q_BIT) == 0, "swap at lo");
        check(high_count(first, edges - 1, HOLD_BIT) == 0, "hold at lo");
        check(quadrant === 2'd0, "left quadrant 0");

        finish("no_swap");
    end

endmodule
