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
    input  logic       class_valid,
    input  logic       class_ones,
    input  logic       class_zeros,
    input  logic       swap_i,
    input  logic       swap_q,
    output logic       class_both,
    output logic       class_one_sign,
    output logic       run_start,
    output logic       reversal,
    output logic       round_trip,
    output logic       lock,
    output logic [7:0] lock_count,
    output logic       loss_toggle
);

    logic swap;
    logic last_known;
    logic last_ones;
    logic crossed;
    logic crossed_i;
    logic [8:0] run;
    logic [8:0] run_next;
    logic [7:0] count_next;
    logic long_run;
    logic lost;
    logic qualified;
    logic lost_hold;

    // Find reversals
    // A class that starts a swap is never a reversal, because a sign change at a
    // boundary says nothing about the phase. It still sets the last sign.
    assign swap           = swap_i || swap_q;
    assign class_both     = class_valid && class_ones && class_zeros;
    assign class_one_sign = class_valid && (class_ones ^ class_zeros);
    assign run_start      = class_one_sign && !(last_known && class_ones == last_ones);
    assign reversal       = class_both || (run_start && last_known && !swap);

    // Measure the one-sign run
    always_comb begin
        run_next = run;
        if (class_both)
            run_next = '0;
        else if (run_start)
            run_next = 9'd1;
        else if (class_one_sign && run != '1)
            run_next = run + 1'b1;
    end

    assign long_run = run_next > {1'b0, run_lock};

    // Count reversals since the last long run
    always_comb begin
        count_next = lock_count;
        if (long_run)
            count_next = '0;
        else if (reversal && lock_count != '1)
            count_next = lock_count + 1'b1;
    end

    // Find a round trip across one boundary
    // The swap back toggles the same select line as the swap out, with no long
    // run since. It qualifies a lock inside the gap that a forward swap opens.
    // Only a one-sign class forgets the crossing, because the run of the turbo
    // travel before the swap stays above R while the swap's classes are dropped.
    assign round_trip = swap && crossed && (swap_i == crossed_i) && !long_run;

    assign qualified = !lock && !lost_hold && !long_run &&
                       ((reversal && count_next >= lock_reversals) || round_trip);
    assign lost      = lock && run_next > {1'b0, run_lol};

    // Register the counters, the last sign and the crossing
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            last_known <= 1'b0;
            last_ones  <= 1'b0;
            run        <= '0;
            lock_count <= '0;
            crossed    <= 1'b0;
            crossed_i  <= 1'b0;
        end else begin
            run        <= run_next;
            lock_count <= count_next;
            if (class_one_sign) begin
                last_known <= 1'b1;
                last_ones  <= class_ones;
            end
            if (swap) begin
                crossed   <= 1'b1;
                crossed_i <= swap_i;
            end else if (class_one_sign && long_run) begin
                crossed <= 1'b0;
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
