// Swap of sel_i at hi

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int lead;
    int swap_edge;
    int sync_edge = -1;

    // Note the first edge after which hi_sync is high
    always @(posedge clk) begin
        #(PERIOD / 8);
        if (sync_edge < 0 && dut.loop.hi_sync === 1'b1) sync_edge = edges;
    end

    initial begin
        $display("swap_i: reset");
        start();

        // Push vc up into hi in quadrant 0
        // Fill the pipe with both windows before hi rises
        $display("swap_i: hi asserted, zeros push vc up");
        play("BBBB", lead);
        hi = 1'b1;
        play("BBBZZZZZZZZZZZZZZZZZZZZ", first);
        wait_edges(LATENCY);

        // The first zeros window opens at first + 3
        swap_edge = first + 3 + LATENCY;
        check(at(swap_edge - 1, SEL_I_BIT) === 1'b0 && at(swap_edge - 1, HOLD_BIT) === 1'b0, "swapped early");
        check(at(swap_edge, SEL_I_BIT) === 1'b1, "sel_i did not toggle");
        check(at(swap_edge, HOLD_BIT) === 1'b1, "hold not set with the toggle");
        check(high_count(swap_edge - 4, edges - 1, HOLD_BIT) == 2, "hold is not exactly 2 cycles");
        check(at(swap_edge + 1, HOLD_BIT) === 1'b1 && at(swap_edge + 2, HOLD_BIT) === 1'b0, "hold edges");
        check(changes(first, edges - 1, SEL_I_BIT) == 1, "sel_i toggled more than once");
        check(changes(first, edges - 1, SEL_Q_BIT) == 0, "sel_q toggled");
        check(at(edges - 1, POL_BIT) === 1'b1 && quadrant === 2'd1, "not in quadrant 1");

        // Raise hi while zeros already push vc up
        // The pump must be released on the third edge after hi_sync rises.
        $display("swap_i: hi rises during a push up");
        start();
        play("BBBBZZZZZZ", lead);
        sync_edge = -1;
        hi = 1'b1;
        play("ZZZZZZZZZZ", first);
        wait_edges(LATENCY);
        check(sync_edge > 0, "hi_sync never rose");
        check(at(sync_edge, SEL_I_BIT) === 1'b0 && at(sync_edge + 1, SEL_I_BIT) === 1'b1, "no swap on the edge after hi_sync");
        check(at(sync_edge + 2, HOLD_BIT) === 1'b1 && at(sync_edge + 3, HOLD_BIT) === 1'b0,
              "pump not released on the third edge after hi_sync");
        $display("swap_i: hi_sync at edge %0d, hold %0d %0d %0d", sync_edge - first, at(sync_edge + 1, HOLD_BIT),
                 at(sync_edge + 2, HOLD_BIT), at(sync_edge + 3, HOLD_BIT));

        finish("swap_i");
    end

endmodule
