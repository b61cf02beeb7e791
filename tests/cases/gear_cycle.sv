// Gear sequence

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int tracking_edge;

    initial begin
        $display("gear_cycle: reset");
        start();

        // Windows: Z 0-4, B 5-12, O 13, B 14, O 15-16, B 17-19
        $display("gear_cycle: turbo, tracking, turbo and back");
        play("ZZZZZBBBBBBBBOBOOBBB", first);
        wait_edges(LATENCY);

        check(high_count(first, first + 8, TURBO_BIT) == 9, "turbo left before a both window");
        check(at(first + 9, TURBO_BIT) === 1'b0, "no tracking after the first both window");
        check(at(first + 13, LOCK_BIT) === 1'b0 && at(first + 14, LOCK_BIT) === 1'b1, "lock not set at the sixth both window");
        check(high_count(first + 9, first + 19, TURBO_BIT) == 0, "turbo after a single one-sign window");
        check(at(first + 20, TURBO_BIT) === 1'b1, "no turbo after two one-sign windows");
        check(at(first + 21, TURBO_BIT) === 1'b0, "no tracking after a both window in turbo");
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
        check(at(tracking_edge + 1, TURBO_BIT) === 1'b0 && at(tracking_edge + 2, TURBO_BIT) === 1'b1,
              "turbo not restored by two one-sign windows in tracking");

        finish("gear_cycle");
    end

endmodule
