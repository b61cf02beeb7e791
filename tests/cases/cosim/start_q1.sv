// Step-run logic start

`timescale 1ns/1ps

module tb;

    logic [5:0]  in;
    logic [14:0] out;
    int errors = 0;

    cowmix_cosim_q1 dut (.in(in), .out(out));

    // Bus-rate logic clock
    initial in[0] = 1'b0;
    always #2 in[0] = ~in[0];

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            $display("ERROR %s: sel_i %b sel_q %b pol %b quadrant %b", message, out[0], out[2], out[4], out[13:12]);
            errors++;
        end
    endtask

    initial begin
        $display("start_q1: reset with the pump inputs idle");
        in[5:1] = 5'b0;
        #50;
        check(out[0] === 1'b0 && out[2] === 1'b0, "not in quadrant 0 during reset");

        // Release reset and clk_ok, and check quadrant 1 with its complements
        $display("start_q1: release");
        in[1] = 1'b1;
        in[5] = 1'b1;
        #100;
        check(out[0] === 1'b1 && out[1] === 1'b0, "sel_i not loaded");
        check(out[2] === 1'b0 && out[3] === 1'b1, "sel_q moved");
        check(out[4] === 1'b1 && out[5] === 1'b0, "pol not loaded");
        check(out[13:12] === 2'b01, "quadrant output not 1");

        // Keep it over many clock edges with no boundary flag
        #2000;
        check(out[13:12] === 2'b01, "quadrant 1 not kept");
        if (errors == 0) $display("PASS start_q1");
        $finish;
    end

endmodule
