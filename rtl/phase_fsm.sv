// Quadrant selector

`timescale 1ns/1ps

module phase_fsm (
    input  logic clk,
    input  logic rst_n,
    input  logic run_clear_n,
    input  logic run_early,
    input  logic hi_sync,
    input  logic lo_sync,
    input  logic class_valid,
    input  logic class_ones,
    input  logic class_zeros,
    output logic sel_i,
    output logic sel_i_b,
    output logic sel_q,
    output logic sel_q_b,
    output logic pol,
    output logic pol_b,
    output logic hold,
    output logic hold_b,
    output logic flush,
    output logic swap_i,
    output logic swap_q
);

    logic one_sign;
    logic push_up;
    logic push_down;
    logic swap;
    logic hold_left;
    logic sel_i_next;
    logic sel_q_next;
    logic hold_next;

    // Decode the class against the pump sense
    // The pump raises vc while pd equals pol.
    assign one_sign  = class_ones ^ class_zeros;
    assign push_up   = class_valid && one_sign && (class_ones == pol);
    assign push_down = class_valid && one_sign && (class_ones != pol);

    // Start a swap at a boundary
    assign swap_i = hi_sync && push_up;
    assign swap_q = lo_sync && push_down;
    assign swap   = swap_i || swap_q;
    assign flush  = swap;

    assign sel_i_next = sel_i ^ swap_i;
    assign sel_q_next = sel_q ^ swap_q;
    assign hold_next  = swap || hold_left;

    // Register the quadrant
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sel_i   <= 1'b0;
            sel_i_b <= 1'b1;
            sel_q   <= 1'b0;
            sel_q_b <= 1'b1;
            pol     <= 1'b0;
            pol_b   <= 1'b1;
        end else begin
            sel_i   <= sel_i_next;
            sel_i_b <= !sel_i_next;
            sel_q   <= sel_q_next;
            sel_q_b <= !sel_q_next;
            pol     <= sel_i_next ^ sel_q_next;
            pol_b   <= !(sel_i_next ^ sel_q_next);
        end

    // Keep the hold one cycle past the swap
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) hold_left <= 1'b0;
        else        hold_left <= swap;

    // Register the hold
    // The hold flop is the second stage of the run synchroniser, so the pump is
    // released on the second clk edge after reset or clk_ok returns. run_clear_n
    // sets it at once when the clock is lost, without waiting for clk.
    always_ff @(posedge clk or negedge run_clear_n)
        if (!run_clear_n) begin
            hold   <= 1'b1;
            hold_b <= 1'b0;
        end else begin
            hold   <= hold_next || !run_early;
            hold_b <= !(hold_next || !run_early);
        end

endmodule
