// Swap that reverses the detector

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int lead;
    int lock_edge;
    int tracking_edge;
    bit follow = 1'b0;

    // Reverse the detector with every quadrant change
    // The wanted phase lies inside the quadrant step, so the detector reads
    // zeros in quadrant 0 and ones in quadrant 1.
    always @(pol) if (follow) #0.5ns pd = pol;

    initial begin
        $display("swap_reversal: reset");
        start();

        $display("swap_reversal: hi asserted, detector reversed by each swap");
        pd = 1'b0;
        follow = 1'b1;
        hi = 1'b1;
        first = edges;
        wait_edges(200);

        check(changes(first, edges - 1, SEL_I_BIT) >= 20, $sformatf("only %0d swaps", changes(first, edges - 1, SEL_I_BIT)));
        check(changes(first, edges - 1, SEL_Q_BIT) == 0, "sel_q toggled");
        for (int n = first + 1; n < edges; n++)
            if (at(n, SEL_I_BIT) !== at(n - 1, SEL_I_BIT))
                check(at(n, HOLD_BIT) === 1'b1 && at(n - 1, HOLD_BIT) === 1'b0 && at(n + 3, HOLD_BIT) === 1'b1 &&
                      at(n + 4, HOLD_BIT) === 1'b0, $sformatf("hold at the swap on edge %0d is not 4 cycles", n));

        lock_edge = first;
        while (at(lock_edge, LOCK_BIT) !== 1'b1 && lock_edge < edges - 1) lock_edge++;
        tracking_edge = first;
        while (at(tracking_edge, TURBO_BIT) !== 1'b0 && tracking_edge < edges - 1) tracking_edge++;
        $display("swap_reversal: tracking at edge %0d, lock at edge %0d", tracking_edge - first, lock_edge - first);
        check(at(lock_edge, LOCK_BIT) === 1'b1, "no lock while swapping across the step");
        check(high_count(lock_edge, edges - 1, LOCK_BIT) == edges - lock_edge, "lock dropped");
        check(high_count(tracking_edge, edges - 1, TURBO_BIT) == 0, "turbo after tracking");
        check(high_count(first, edges - 1, LOL_BIT) == 0, "lol set");

        // A swap that keeps the sign is an ordinary crossing
        // Windows: B 0-7, Z from 8. The swap starts at Z 8, windows 9-15 are
        // dropped, and Z 16 to 15+G extend the run to G + 1, so turbo returns.
        $display("swap_reversal: crossing that keeps the sign");
        follow = 1'b0;
        hi = 1'b0;
        start();
        play("BBBB", lead);
        hi = 1'b1;
        play({{8{"B"}}, {(RUN_TURBO + 10){"Z"}}}, first);
        wait_edges(LATENCY);
        check(at(first + 12, SEL_I_BIT) === 1'b1 && at(first + 11, SEL_I_BIT) === 1'b0, "no swap at the first zeros window");
        check(at(first + 18 + RUN_TURBO, TURBO_BIT) === 1'b0 && at(first + 19 + RUN_TURBO, TURBO_BIT) === 1'b1,
              "first class after the swap not one-sign");
        check(lock === 1'b1, "lock dropped");

        finish("swap_reversal");
    end

endmodule
