// Lock detector

`timescale 1ns/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run_n,
    input  logic       relock_on_lol,
    input  logic [7:0] lock_reversals,
    input  logic [7:0] run_lock,
    input  logic [7:0] run_lol,
    input  logic       class_both,
    input  logic       class_one_sign,
    input  logic       class_ones,
    output logic       reversal,
    output logic       lock,
    output logic [7:0] lock_count,
    output logic       loss_toggle
);

    logic last_known;
    logic last_ones;
    logic other_sign;
    logic [8:0] run;
    logic [8:0] run_next;
    logic [7:0] count_next;
    logic long_run;
    logic lost;
    logic qualified;
    logic lost_hold;

    // Find reversals
    assign other_sign = class_one_sign && last_known && (class_ones != last_ones);
    assign reversal   = class_both || other_sign;

    // Measure the one-sign run
    always_comb begin
        run_next = run;
        if (class_both)
            run_next = '0;
        else if (other_sign)
            run_next = 9'd1;
        else if (class_one_sign && run != '1)
            run_next = run + 1'b1;
    end

    // Count reversals since the last long run
    assign long_run = run_next > {1'b0, run_lock};

    always_comb begin
        count_next = lock_count;
        if (long_run)
            count_next = '0;
        else if (reversal && lock_count != '1)
            count_next = lock_count + 1'b1;
    end

    assign qualified = !lock && !lost_hold && reversal && !long_run && count_next >= lock_reversals;
    assign lost      = lock && run_next > {1'b0, run_lol};

    // Register the counters and the last sign
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            last_known <= 1'b0;
            last_ones  <= 1'b0;
            run        <= '0;
            lock_count <= '0;
        end else begin
            run        <= run_next;
            lock_count <= count_next;
            if (class_one_sign) begin
                last_known <= 1'b1;
                last_ones  <= class_ones;
            end
        end

    // Register the lock flag
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            lock <= 1'b0;
        else if (qualified)
            lock <= 1'b1;
        else if (lost)
            lock <= 1'b0;

    // Report each loss of lock by a long run
    // The toggle survives a clock loss, so the host side sees every change.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            loss_toggle <= 1'b0;
        else if (lost)
            loss_toggle <= !loss_toggle;

    // Keep lock clear after a loss unless relock is allowed
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lost_hold <= 1'b0;
        else if (relock_on_lol)
            lost_hold <= 1'b0;
        else if (lost || !run_n)
            lost_hold <= 1'b1;

endmodule
