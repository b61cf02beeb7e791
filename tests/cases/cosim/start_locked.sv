// Step-run logic start

`timescale 1ns/1ps

module tb;

    logic [5:0]  in;
    logic [14:0] out;
    int errors = 0;

    cowmix_cosim_locked dut (.in(in), .out(out));

    // Logic clock
    initial in[0] = 1'b0;
    always #2 in[0] = ~in[0];

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            $display("ERROR %s: sel_i %b sel_q %b pol %b quadrant %b lock %b turbo %b", message,
                     out[0], out[2], out[4], out[13:12], out[10], out[6]);
            errors++;
        end
    endtask

    task automatic check_quadrant_1(input string when);
        check(out[0] === 1'b1 && out[1] === 1'b0, {"sel_i not loaded ", when});
        check(out[2] === 1'b0 && out[3] === 1'b1, {"sel_q moved ", when});
        check(out[4] === 1'b1 && out[5] === 1'b0, {"pol not loaded ", when});
        check(out[13:12] === 2'b01, {"quadrant output not 1 ", when});
    endtask

    initial begin
        $display("start_locked: reset with the pump inputs idle");
        in[5:1] = 5'b0;
        #50;
        check(out[0] === 1'b0 && out[2] === 1'b0, "not in quadrant 0 during reset");
        check(out[10] === 1'b0 && out[6] === 1'b1, "lock or tracking during reset");

        // Release reset with clk_ok low: quadrant 1, but no lock yet
        $display("start_locked: reset release");
        in[1] = 1'b1;
        #40;
        check_quadrant_1("after the reset release");
        check(out[10] === 1'b0 && out[6] === 1'b1, "lock or tracking before clk_ok");

        // Raise clk_ok: lock and tracking two edges later, kept over the next edges
        $display("start_locked: clk_ok rises");
        in[5] = 1'b1;
        #14;
        check(out[10] === 1'b1, "lock not loaded");
        check(out[6] === 1'b0 && out[7] === 1'b1, "tracking gear not loaded");
        check_quadrant_1("after clk_ok");
        if (errors == 0) $display("PASS start_locked");
        $finish;
    end

endmodule
