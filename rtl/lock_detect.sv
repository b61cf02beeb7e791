// Lock detector

`timescale 1ns/1ps

module lock_detect #(
    parameter int LOCK_COUNT = 6,
    parameter int LOL_COUNT  = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run_n,
    input  logic clk_ok,
    input  logic class_both,
    input  logic class_one_sign,
    output logic lock,
    output logic lol
);

    localparam int BOTH_BITS     = $clog2(LOCK_COUNT + 1);
    localparam int ONE_SIGN_BITS = $clog2(LOL_COUNT + 1);

    logic [BOTH_BITS-1:0] both_run;
    logic [ONE_SIGN_BITS-1:0] one_sign_run;
    logic qualified;
    logic lost;
    logic lol_set;

    assign qualified = class_both && both_run == BOTH_BITS'(LOCK_COUNT - 1);
    assign lost      = lock && class_one_sign && one_sign_run == ONE_SIGN_BITS'(LOL_COUNT - 1);

    // Count runs of each class
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            both_run     <= '0;
            one_sign_run <= '0;
        end else if (class_both) begin
            if (both_run != BOTH_BITS'(LOCK_COUNT))
                both_run <= both_run + 1'b1;
            one_sign_run <= '0;
        end else if (class_one_sign) begin
            both_run <= '0;
            if (lost || !lock)
                one_sign_run <= '0;
            else
                one_sign_run <= one_sign_run + 1'b1;
        end

    // Register the lock flag
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            lock <= 1'b0;
        else if (qualified)
            lock <= 1'b1;
        else if (lost)
            lock <= 1'b0;

    // Set the sticky loss flag
    // clk_ok must act without clk, because clk has already stopped when it falls.
    // Reset clears lol on clk instead, because the only cell in the kit's library
    // with both an asynchronous set and clear is a scan flop that Yosys does not map.
    assign lol_set = rst_n && !clk_ok;

    always_ff @(posedge clk or posedge lol_set)
        if (lol_set)
            lol <= 1'b1;
        else if (!rst_n)
            lol <= 1'b0;
        else if (lost)
            lol <= 1'b1;

endmodule
