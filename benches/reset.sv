// Reset bench

`timescale 1ns/1ps

module reset_bench;

    localparam int OUTPUT_BITS = 23;
    localparam realtime SAMPLE = 1ns;

    logic clk;
    logic hclk;
    logic rst_n;
    logic pd, hi, lo, clk_ok;
    logic duty_hi, duty_lo, rng1_hi, rng1_lo, rng2_hi, rng2_lo;
    logic psel, penable, pwrite;
    logic [3:0] paddr;
    logic [7:0] pwdata;
    logic [7:0] prdata;
    logic sel_i, sel_i_b, sel_q, sel_q_b, pol, pol_b;
    logic turbo, turbo_b, hold, hold_b, lock, lol;
    logic [1:0] quadrant;

    bit clocks_run = 1'b0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int samples = 0;
    int value_errors = 0;
    int seed = 5;

    string names [OUTPUT_BITS] = '{
        "prdata[0]", "prdata[1]", "prdata[2]", "prdata[3]", "prdata[4]", "prdata[5]", "prdata[6]", "prdata[7]",
        "sel_i", "sel_i_b", "sel_q", "sel_q_b", "pol", "pol_b", "turbo", "turbo_b", "hold", "hold_b",
        "lock", "lol", "quadrant[0]", "quadrant[1]", "spare"};

    cowmix_top dut (.*);

    // Run the clocks once allowed
    always #6.667ns if (clocks_run) clk = !clk;
    always #5ns if (clocks_run) hclk = !hclk;

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {1'b0, quadrant, lol, lock, hold_b, hold, turbo_b, turbo, pol_b, pol,
                sel_q_b, sel_q, sel_i_b, sel_i, prdata};
    endfunction

    // Sample every output bit
    // The value is copied before it is tested, because Icarus misreads
    // $isunknown of a function result passed straight to a task.
    task automatic sample(input int count);
        logic [OUTPUT_BITS-1:0] value;
        repeat (count) begin
            value = outputs();
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(value[i]) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    $display("unknown %s at %0.3f ns", names[i], $realtime);
                end
            samples++;
            paddr = paddr + 1'b1;
            #SAMPLE;
        end
    endtask

    // Check the values that reset must give
    task automatic check_reset(input string when);
        logic [12:0] loop_outputs;
        loop_outputs = {lol, lock, hold_b, hold, turbo_b, turbo, pol_b, pol, sel_q_b, sel_q, sel_i_b, sel_i, 1'b0};
        if (loop_outputs !== 13'b0001011010100 || quadrant !== 2'd0) begin
            value_errors++;
            $display("reset value wrong %s: %b quadrant %b", when, loop_outputs, quadrant);
        end
    endtask

    initial begin
        // Hold reset with no clock and no bus clock
        // Every input starts unknown, as at power-up, and is driven once the
        // design's processes wait at time 0, so a level that starts low is an edge.
        $display("reset bench: rst_n low, no clk or hclk edge, clk_ok low");
        #0;
        {clk, hclk, rst_n, pd, hi, lo, clk_ok} = '0;
        {duty_hi, duty_lo, rng1_hi, rng1_lo, rng2_hi, rng2_lo} = '0;
        {psel, penable, pwrite, paddr, pwdata} = '0;
        #(SAMPLE / 10);
        sample(64);
        check_reset("while held");

        // Release reset with the clocks still stopped
        $display("reset bench: rst_n released, no clock edge");
        rst_n = 1'b1;
        sample(64);
        check_reset("after release without clocks");

        // Move clk_ok without a clock
        $display("reset bench: clk_ok rises and falls without a clock");
        clk_ok = 1'b1;
        sample(32);
        clk_ok = 1'b0;
        sample(32);

        // Reset again and start both clocks
        $display("reset bench: reset again, clocks start with the inputs moving");
        rst_n = 1'b0;
        sample(16);
        check_reset("second reset");
        clk_ok = 1'b1;
        clocks_run = 1'b1;
        fork
            repeat (2000) begin
                #3.7ns;
                pd = $random(seed);
                hi = ($random(seed) & 31) == 0;
                lo = ($random(seed) & 31) == 0;
            end
            begin
                sample(100);
                rst_n = 1'b1;
                sample(3000);
            end
        join

        $display("reset bench: %0d samples", samples);
        $display("reset_value_errors = %0d", value_errors);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
