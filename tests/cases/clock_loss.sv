// Clock loss

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;
    int stopped_edges;

    // Lock with both windows
    task automatic acquire();
        play({"Z", {7{"B"}}}, first);
        wait_edges(LATENCY);
        check(lock === 1'b1 && lol === 1'b0, "no lock before the clock loss");
    endtask

    initial begin
        $display("clock_loss: reset and lock");
        start();
        acquire();

        // Drop clk_ok between edges with the clock running
        $display("clock_loss: clk_ok falls between edges");
        #(PERIOD / 5) clk_ok = 1'b0;
        #1ps;
        check(lock === 1'b0, "lock not cleared at once");
        check(hold === 1'b1 && hold_b === 1'b0, "hold not forced at once");
        check(turbo === 1'b1, "turbo not restarted");
        #(4 * HOST_PERIOD);
        check(lol === 1'b1, "lol not set within four hclk cycles");
        @(posedge clk);
        play("BBBBBBBBBB", first);
        check(high_count(first, edges - 1, HOLD_BIT) == edges - first, "hold released while clk_ok is low");
        check(high_count(first, edges - 1, LOCK_BIT) == 0, "lock while clk_ok is low");

        // Return clk_ok and relock
        $display("clock_loss: clk_ok returns");
        #(PERIOD / 5) clk_ok = 1'b1;
        @(posedge clk);
        play({10{"B"}}, first);
        wait_edges(LATENCY);
        check(at(first, HOLD_BIT) === 1'b1 && at(first + 1, HOLD_BIT) === 1'b0, "hold not released on the second edge");
        check(at(first + 9, LOCK_BIT) === 1'b0 && at(first + 10, LOCK_BIT) === 1'b1, "no relock after six both windows");
        check(lol === 1'b1, "lol not sticky");

        // Stop the clock, then drop clk_ok
        $display("clock_loss: clock stopped, then clk_ok falls");
        start();
        acquire();
        @(negedge clk) clock_run = 1'b0;
        stopped_edges = edges;
        #50ns clk_ok = 1'b0;
        #1ps;
        check(lock === 1'b0 && hold === 1'b1 && hold_b === 1'b0, "no action without clk");
        #(4 * HOST_PERIOD);
        check(lol === 1'b1, "lol not set on hclk while clk is stopped");
        pd = 1'b1;
        #2us;
        check(edges == stopped_edges, "clock did not stop");
        check(lock === 1'b0 && hold === 1'b1, "hold or lock changed while stopped");

        // Restart the clock ahead of clk_ok
        $display("clock_loss: clock restarts, clk_ok returns 30 ns later");
        clock_run = 1'b1;
        #30ns clk_ok = 1'b1;
        @(posedge clk);
        play({"B", {10{"B"}}}, first);
        wait_edges(LATENCY);
        check(at(first, HOLD_BIT) === 1'b1, "hold released before clk_ok was synchronised");
        check(lock === 1'b1 && lol === 1'b1, "no relock after the clock returned");

        finish("clock_loss");
    end

endmodule
