// Loss of lock

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("lock_loss: reset");
        start();

        // Windows: Z 0, B 1-7, O 8-22, B 23, O 24-39, B 40-45, B 46
        $display("lock_loss: lock, 15 ones windows, 16 ones windows, relock");
        play({"Z", {7{"B"}}, {15{"O"}}, "B", {16{"O"}}, {7{"B"}}}, first);
        wait_edges(LATENCY);

        check(at(first + 10, LOCK_BIT) === 1'b1, "no lock");
        check(high_count(first + 10, first + 42, LOCK_BIT) == 33, "lock lost before 16 one-sign windows");
        check(high_count(first, first + 42, LOL_BIT) == 0, "lol before 16 one-sign windows");
        check(at(first + 43, LOCK_BIT) === 1'b0 && at(first + 43, LOL_BIT) === 1'b1, "lock kept after 16 one-sign windows");
        check(at(first + 48, LOCK_BIT) === 1'b0 && at(first + 49, LOCK_BIT) === 1'b1, "no relock after six both windows");
        check(high_count(first + 43, edges - 1, LOL_BIT) == edges - first - 43, "lol not sticky");

        finish("lock_loss");
    end

endmodule
