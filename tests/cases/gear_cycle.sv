// Gear sequence

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int tracking_edge;

    initial begin
        $display("gear_cycle: reset");
        start();

        // Windows: Z 0-4, B 5-12, O 13 to 12+G, B 13+G, O 14+G to 14+2G, B 15+2G to 17+2G
        // A run of G ones keeps tracking and a run of G + 1 returns turbo.
        $display("gear_cycle: turbo, tracking, turbo and back");
        play({"ZZZZZ", {8{"B"}}, {RUN_TURBO{"O"}}, "B", {(RUN_TURBO + 1){"O"}}, "BBB"}, first);
        wait_edges(LATENCY);
        check(high_count(first, first + 8, TURBO_BIT) == 9, "turbo left before a reversal");
        check(at(first + 9, TURBO_BIT) === 1'b0, "no tracking after the first reversal");
        check(at(first + 13, LOCK_BIT) === 1'b0 && at(first + 14, LOCK_BIT) === 1'b1, "lock not set at the sixth reversal");
        check(high_count(first + 9, first + 17 + 2 * RUN_TURBO, TURBO_BIT) == 0, "turbo after a run of G one-sign windows");
        check(at(first + 18 + 2 * RUN_TURBO, TURBO_BIT) === 1'b1, "no turbo after a run longer than G");
        check(at(first + 19 + 2 * RUN_TURBO, TURBO_BIT) === 1'b0, "no tracking after a reversal in turbo");
        check(high_count(first + 14, edges - 1, LOCK_BIT) == edges - first - 14, "lock dropped on the gear change");

        // Only one-sign windows from reset
        $display("gear_cycle: turbo limit of 64 cycles");
        start();
        play({80{"Z"}}, first);
        tracking_edge = first;
        while (at(tracking_edge, TURBO_BIT) === 1'b1 && tracking_edge < edges - 1) tracking_edge++;
        check(at(tracking_edge, TURBO_BIT) === 1'b0, "turbo limit not reached");
        check(high_count(first - 8, tracking_edge, TURBO_BIT) - high_count(first - 8, tracking_edge, HOLD_BIT) == 64,
              $sformatf("turbo held for %0d cycles out of hold",
                        high_count(first - 8, tracking_edge, TURBO_BIT) - high_count(first - 8, tracking_edge, HOLD_BIT)));
        check(high_count(tracking_edge, tracking_edge + RUN_TURBO - 1, TURBO_BIT) == 0 &&
              at(tracking_edge + RUN_TURBO, TURBO_BIT) === 1'b1,
              "turbo not restored by a run longer than G in tracking");

        finish("gear_cycle");
    end

endmodule
