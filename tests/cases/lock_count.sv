// Lock qualification

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("lock_count: reset");
        start();

        // Windows: Z 0-R, B, Z R+6 to 2R+6, B, O 2R+12, B
        // Each run of R + 1 zeros is longer than R and clears the count, so only
        // the ones window after the last five both windows locks.
        $display("lock_count: long runs between reversals, then six reversals");
        play({{(RUN_LOCK + 1){"Z"}}, "BBBBB", {(RUN_LOCK + 1){"Z"}}, "BBBBB", "OBBB"}, first);
        wait_edges(LATENCY);
        check(high_count(first, first + 2 * RUN_LOCK + 15, LOCK_BIT) == 0, "lock before the sixth reversal after a long run");
        check(at(first + 2 * RUN_LOCK + 16, LOCK_BIT) === 1'b1, "no lock at the sixth reversal");
        check(at(edges - 1, LOCK_BIT) === 1'b1 && lol === 1'b0, "lock not held");

        finish("lock_count");
    end

endmodule
