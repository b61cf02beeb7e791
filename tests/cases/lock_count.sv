// Lock qualification

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("lock_count: reset");
        start();

        // Windows: Z 0-2, B 3-7, O 8, B 9, Z 10, B 11-16, B 17
        $display("lock_count: five both windows, a ones window, six both windows");
        play("ZZZBBBBBOBZBBBBBBB", first);
        wait_edges(LATENCY);

        check(high_count(first, first + 19, LOCK_BIT) == 0, "lock before the sixth both window");
        check(at(first + 20, LOCK_BIT) === 1'b1, "no lock after six both windows");
        check(at(edges - 1, LOCK_BIT) === 1'b1 && lol === 1'b0, "lock not held");

        finish("lock_count");
    end

endmodule
