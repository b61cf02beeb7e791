// Loop logic on clk

`timescale 1ns/1ps

module cowmix_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rst_async_n,
    input  logic       pd,
    input  logic       hi,
    input  logic       lo,
    input  logic       clk_ok,
    input  logic       enable,
    input  logic       force_track,
    input  logic       relock_on_lol,
    input  logic [7:0] turbo_limit,
    input  logic [7:0] lock_reversals,
    input  logic [7:0] run_lock,
    input  logic [7:0] run_turbo,
    input  logic [7:0] run_lol,
    output logic       sel_i,
    output logic       sel_i_b,
    output logic       sel_q,
    output logic       sel_q_b,
    output logic       pol,
    output logic       pol_b,
    output logic       turbo,
    output logic       turbo_b,
    output logic       hold,
    output logic       hold_b,
    output logic       lock,
    output logic [7:0] lock_count,
    output logic       loss_toggle,
    output logic [1:0] quadrant
);

    logic [1:0] run_pipe;
    logic run_n;
    logic run_clear_n;
    logic flush;
    logic class_valid;
    logic class_ones;
    logic class_zeros;
    logic class_both;
    logic class_one_sign;
    logic run_start;
    logic reversal;
    logic round_trip;
    logic swap_i;
    logic swap_q;
    logic hi_sync;
    logic lo_sync;

    // Stop the loop while the clock is lost or the loop is disabled
    // run_n drops with clk_ok or rst_n at once and returns two clk edges after
    // both are high, together with the reset synchroniser, so the pump starts in
    // turbo on the second edge. rst_async_n is the reset pin before its
    // synchroniser.
    assign run_clear_n = rst_async_n && clk_ok;

    always_ff @(posedge clk or negedge run_clear_n)
        if (!run_clear_n) run_pipe <= '0;
        else              run_pipe <= {run_pipe[0], enable};

    assign run_n = run_pipe[1];

    pd_capture capture (
        .clk         (clk),
        .rst_n       (rst_n),
        .run_n       (run_n),
        .pd          (pd),
        .hi          (hi),
        .lo          (lo),
        .blank       (hold),
        .flush       (flush),
        .class_valid (class_valid),
        .class_ones  (class_ones),
        .class_zeros (class_zeros),
        .hi_sync     (hi_sync),
        .lo_sync     (lo_sync)
    );

    phase_fsm fsm (
        .clk            (clk),
        .rst_n          (rst_n),
        .run_clear_n    (run_clear_n),
        .run_early      (run_pipe[0]),
        .hi_sync        (hi_sync),
        .lo_sync        (lo_sync),
        .class_valid    (class_valid),
        .class_ones     (class_ones),
        .class_zeros    (class_zeros),
        .sel_i          (sel_i),
        .sel_i_b        (sel_i_b),
        .sel_q          (sel_q),
        .sel_q_b        (sel_q_b),
        .pol            (pol),
        .pol_b          (pol_b),
        .hold           (hold),
        .hold_b         (hold_b),
        .flush          (flush),
        .swap_i         (swap_i),
        .swap_q         (swap_q)
    );

    lock_detect detector (
        .clk            (clk),
        .rst_n          (rst_n),
        .run_n          (run_n),
        .relock_on_lol  (relock_on_lol),
        .lock_reversals (lock_reversals),
        .run_lock       (run_lock),
        .run_lol        (run_lol),
        .class_valid    (class_valid),
        .class_ones     (class_ones),
        .class_zeros    (class_zeros),
        .swap_i         (swap_i),
        .swap_q         (swap_q),
        .class_both     (class_both),
        .class_one_sign (class_one_sign),
        .run_start      (run_start),
        .reversal       (reversal),
        .round_trip     (round_trip),
        .lock           (lock),
        .lock_count     (lock_count),
        .loss_toggle    (loss_toggle)
    );

    // Restart turbo after a clock loss
    gear gearbox (
        .clk            (clk),
        .rst_n          (run_n),
        .force_track    (force_track),
        .turbo_limit    (turbo_limit),
        .run_turbo      (run_turbo),
        .reversal       (reversal),
        .round_trip     (round_trip),
        .class_both     (class_both),
        .class_one_sign (class_one_sign),
        .run_start      (run_start),
        .turbo          (turbo),
        .turbo_b        (turbo_b)
    );

    // Number the quadrant
    assign quadrant = {sel_q, pol};

endmodule
