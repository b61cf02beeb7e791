// Round trip across a boundary

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int lead;
    int swaps [$];
    int lock_edge;
    int count_seen;
    bit follow = 1'b0;

    // Reverse the detector with every quadrant change
    // The wanted phase lies inside the gap that the swap opens, so the detector
    // reads zeros in quadrant 0 and ones in quadrant 1.
    always @(pol) if (follow) #0.5ns pd = pol;

    // Note the largest reversal count
    always @(posedge clk) begin
        #(PERIOD / 8);
        if (checking && dut.loop.lock_count > count_seen) count_seen = dut.loop.lock_count;
    end

    initial begin
        $display("round_trip: reset");
        start();

        $display("round_trip: hi asserted, detector reversed by each swap");
        pd = 1'b0;
        follow = 1'b1;
        count_seen = 0;
        hi = 1'b1;
        first = edges;
        wait_edges(120);

        for (int n = first + 1; n < edges; n++)
            if (at(n, SEL_I_BIT) !== at(n - 1, SEL_I_BIT)) swaps.push_back(n);
        check(swaps.size() >= 15, $sformatf("only %0d swaps", swaps.size()));
        check(changes(first, edges - 1, SEL_Q_BIT) == 0, "sel_q toggled");
        foreach (swaps[k]) begin
            check(at(swaps[k], HOLD_BIT) === 1'b1 && at(swaps[k] - 1, HOLD_BIT) === 1'b0 &&
                  at(swaps[k] + 1, HOLD_BIT) === 1'b1 && at(swaps[k] + 2, HOLD_BIT) === 1'b0,
                  $sformatf("hold at the swap on edge %0d is not 2 cycles", swaps[k]));
            if (k > 0) check(swaps[k] - swaps[k - 1] == 6, $sformatf("swap %0d after %0d edges", k, swaps[k] - swaps[k - 1]));
        end

        // Lock and tracking on the swap back, with no reversal counted
        lock_edge = first;
        while (at(lock_edge, LOCK_BIT) !== 1'b1 && lock_edge < edges - 1) lock_edge++;
        $display("round_trip: swaps at edges %0d and %0d, lock at edge %0d, largest count %0d",
                 swaps[0] - first, swaps[1] - first, lock_edge - first, count_seen);
        check(lock_edge == swaps[1], "lock not set on the swap back");
        check(at(swaps[1] - 1, TURBO_BIT) === 1'b1 && at(swaps[1], TURBO_BIT) === 1'b0, "turbo not ended by the round trip");
        check(count_seen == 0, $sformatf("swaps counted as %0d reversals", count_seen));
        check(high_count(lock_edge, edges - 1, LOCK_BIT) == edges - lock_edge, "lock dropped");
        check(high_count(lock_edge, edges - 1, TURBO_BIT) == 0, "turbo after the round trip");
        check(high_count(first, edges - 1, LOL_BIT) == 0, "lol set");

        // A swap that keeps the sign is an ordinary crossing
        // Windows: B 0-7, Z from 8. The swap starts at Z 8, windows 9-13 are
        // dropped, and Z 14 to 13+G extend the run to G + 1, so turbo returns.
        $display("round_trip: crossing that keeps the sign");
        follow = 1'b0;
        hi = 1'b0;
        start();
        play("BBBB", lead);
        hi = 1'b1;
        play({{8{"B"}}, {(RUN_TURBO + 10){"Z"}}}, first);
        wait_edges(LATENCY);
        check(at(first + 12, SEL_I_BIT) === 1'b1 && at(first + 11, SEL_I_BIT) === 1'b0, "no swap at the first zeros window");
        check(at(first + 16 + RUN_TURBO, TURBO_BIT) === 1'b0 && at(first + 17 + RUN_TURBO, TURBO_BIT) === 1'b1,
              "first class after the swap not one-sign");
        check(lock === 1'b1, "lock dropped");

        finish("round_trip");
    end

endmodule
