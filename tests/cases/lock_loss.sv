// Loss of lock

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("lock_loss: reset");
        start();

        // Windows: Z 0, B 1-7, O 8 to 7+L, B 8+L, O 9+L to 9+2L, B 10+2L to 16+2L
        // A run of RUN_LOL ones keeps lock, and one more loses it.
        $display("lock_loss: lock, runs of L and L + 1 ones windows, relock");
        play({"Z", {7{"B"}}, {RUN_LOL{"O"}}, "B", {(RUN_LOL + 1){"O"}}, {7{"B"}}}, first);
        wait_edges(LATENCY);
        check(at(first + 9, LOCK_BIT) === 1'b0 && at(first + 10, LOCK_BIT) === 1'b1, "no lock at the sixth reversal");
        check(high_count(first + 10, first + 12 + 2 * RUN_LOL, LOCK_BIT) == 3 + 2 * RUN_LOL,
              "lock lost before a run longer than L");
        check(high_count(first, first + 12 + 2 * RUN_LOL, LOL_BIT) == 0, "lol before a run longer than L");
        check(at(first + 13 + 2 * RUN_LOL, LOCK_BIT) === 1'b0, "lock kept after a run longer than L");
        check(at(first + 18 + 2 * RUN_LOL, LOCK_BIT) === 1'b0 && at(first + 19 + 2 * RUN_LOL, LOCK_BIT) === 1'b1,
              "no relock after six reversals");
        check(high_count(first + 16 + 2 * RUN_LOL, edges - 1, LOL_BIT) == edges - first - 16 - 2 * RUN_LOL,
              "lol not set or not sticky");

        finish("lock_loss");
    end

endmodule
