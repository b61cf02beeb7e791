// Loop logic top

`timescale 1ns/1ps

module cowmix_logic #(
    parameter int TURBO      = 64,
    parameter int LOCK_COUNT = 6,
    parameter int LOL_COUNT  = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       hi,
    input  logic       lo,
    input  logic       clk_ok,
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
    output logic       lol,
    output logic [1:0] quadrant
);

    logic [1:0] reset_pipe;
    logic [1:0] run_pipe;
    logic reset_n;
    logic run_n;
    logic run_clear_n;
    logic flush;
    logic class_valid;
    logic class_ones;
    logic class_zeros;
    logic class_both;
    logic class_one_sign;
    logic hi_sync;
    logic lo_sync;

    // Release reset on clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Stop the loop while the clock is lost
    // run_n drops with clk_ok at once and returns two clk edges after it, in the
    // same way as a reset, so every flop it clears is released on clk.
    assign run_clear_n = reset_n && clk_ok;

    always_ff @(posedge clk or negedge run_clear_n)
        if (!run_clear_n) run_pipe <= '0;
        else              run_pipe <= {run_pipe[0], 1'b1};

    assign run_n = run_pipe[1];

    pd_capture capture (
        .clk         (clk),
        .rst_n       (reset_n),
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
        .rst_n          (reset_n),
        .run_n          (run_n),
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
        .class_both     (class_both),
        .class_one_sign (class_one_sign)
    );

    // Restart turbo after a clock loss
    gear #(.TURBO(TURBO)) gearbox (
        .clk            (clk),
        .rst_n          (run_n),
        .class_both     (class_both),
        .class_one_sign (class_one_sign),
        .turbo          (turbo),
        .turbo_b        (turbo_b)
    );

    lock_detect #(.LOCK_COUNT(LOCK_COUNT), .LOL_COUNT(LOL_COUNT)) detector (
        .clk            (clk),
        .rst_n          (reset_n),
        .run_n          (run_n),
        .clk_ok         (clk_ok),
        .class_both     (class_both),
        .class_one_sign (class_one_sign),
        .lock           (lock),
        .lol            (lol)
    );

    // Number the quadrant
    assign quadrant = {sel_q, pol};

endmodule
