// Lock qualification

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("lock_count: reset");
        start();

        // Windows: Z 0-4, B 5-9, Z 10-14, B 15-19, O 20, B 21-23
        // Each run of five zeros is longer than the default R of 4 and clears the
        // count, so only the ones window after the last five both windows locks.
        $display("lock_count: long runs between reversals, then six reversals");
        play("ZZZZZBBBBBZZZZZBBBBBOBBB", first);
        wait_edges(LATENCY);
        check(high_count(first, first + 23, LOCK_BIT) == 0, "lock before the sixth reversal after a long run");
        check(at(first + 24, LOCK_BIT) === 1'b1, "no lock at the sixth reversal");
        check(at(edges - 1, LOCK_BIT) === 1'b1 && lol === 1'b0, "lock not held");

        finish("lock_count");
    end

endmodule
