// Reset test

`timescale 1ns/1ps

module tb;

`include "harness.svh"

    // Check for unknown outputs
    task automatic check_known(input string when);
        logic [13:0] value;
        value = outputs();
        check(!$isunknown(value), $sformatf("%s: unknown output %b", when, value));
    endtask

    // Check the reset values
    task automatic check_reset_values(input string when);
        check_known(when);
        check(sel_i === 1'b0 && sel_q === 1'b0 && quadrant === 2'd0, {when, ": quadrant is not 0"});
        check(turbo === 1'b1 && hold === 1'b1, {when, ": turbo or hold clear"});
        check(lock === 1'b0 && lol === 1'b0, {when, ": lock or lol set"});
        check_pairs();
    endtask

    // Toggle the inputs at random
    int seed = 7;

    initial begin
        forever begin
            #(PERIOD * 0.37);
            pd = $random(seed) & 1;
            hi = ($random(seed) & 15) == 0;
            lo = ($random(seed) & 15) == 0;
        end
    end

    initial begin
        $display("reset_known: power-on with rst_n low");
        rst_n = 1'b0;
        wait_edges(3);
        check_reset_values("power-on reset");

        $display("reset_known: release and run");
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (200) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_known("after release");
        end

        $display("reset_known: assert rst_n between edges");
        #(PERIOD / 7) rst_n = 1'b0;
        #1ps;
        check_reset_values("asynchronous reset");
        wait_edges(5);
        check_reset_values("held reset");

        $display("reset_known: reset with clk_ok low");
        clk_ok = 1'b0;
        wait_edges(3);
        check_known("with clk_ok low");
        check(hold === 1'b1 && lock === 1'b0, "hold clear or lock set with clk_ok low");
        clk_ok = 1'b1;
        #(PERIOD / 3) rst_n = 1'b1;
        repeat (100) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_known("after the second release");
        end

        finish("reset_known");
    end

endmodule
