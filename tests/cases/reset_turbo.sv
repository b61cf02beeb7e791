// Pump release after reset

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    int first;

    initial begin
        $display("reset_turbo: reset held for four edges");
        rst_n = 1'b0;
        clk_ok = 1'b1;
        wait_edges(4);

        // Release between edges and watch the next three
        #(PERIOD / 3) rst_n = 1'b1;
        checking = 1'b1;
        @(posedge clk);
        first = edges;
        wait_edges(4);
        $display("reset_turbo: hold %0d %0d %0d, turbo %0d %0d %0d", at(first, HOLD_BIT), at(first + 1, HOLD_BIT),
                 at(first + 2, HOLD_BIT), at(first, TURBO_BIT), at(first + 1, TURBO_BIT), at(first + 2, TURBO_BIT));
        check(at(first, HOLD_BIT) === 1'b1, "hold released on the first edge");
        check(at(first + 1, HOLD_BIT) === 1'b0 && at(first + 1, TURBO_BIT) === 1'b1,
              "pump not released in turbo on the second edge");

        // The same after a clock loss
        $display("reset_turbo: clk_ok low for three edges");
        #(PERIOD / 3) clk_ok = 1'b0;
        wait_edges(3);
        #(PERIOD / 3) clk_ok = 1'b1;
        @(posedge clk);
        first = edges;
        wait_edges(4);
        check(at(first, HOLD_BIT) === 1'b1, "hold released on the first edge after clk_ok");
        check(at(first + 1, HOLD_BIT) === 1'b0 && at(first + 1, TURBO_BIT) === 1'b1,
              "pump not released in turbo on the second edge after clk_ok");

        finish("reset_turbo");
    end

endmodule
