// Loss of lock

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("lock_loss: reset");
        start();

        // Windows: Z 0, B 1-7, O 8-31, B 32, O 33-57, B 58-64
        // A run of RUN_LOL ones keeps lock, and one more loses it.
        $display("lock_loss: lock, runs of L and L + 1 ones windows, relock");
        play({"Z", {7{"B"}}, {RUN_LOL{"O"}}, "B", {(RUN_LOL + 1){"O"}}, {7{"B"}}}, first);
        wait_edges(LATENCY);
        check(at(first + 9, LOCK_BIT) === 1'b0 && at(first + 10, LOCK_BIT) === 1'b1, "no lock at the sixth reversal");
        check(high_count(first + 10, first + 60, LOCK_BIT) == 51, "lock lost before a run longer than L");
        check(high_count(first, first + 60, LOL_BIT) == 0, "lol before a run longer than L");
        check(at(first + 61, LOCK_BIT) === 1'b0, "lock kept after a run longer than L");
        check(at(first + 66, LOCK_BIT) === 1'b0 && at(first + 67, LOCK_BIT) === 1'b1, "no relock after six reversals");
        check(high_count(first + 64, edges - 1, LOL_BIT) == edges - first - 64, "lol not set or not sticky");

        finish("lock_loss");
    end

endmodule
