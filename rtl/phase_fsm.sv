// Quadrant selector

`timescale 1ns/1ps

module phase_fsm (
    input  logic clk,
    input  logic rst_n,
    input  logic run_n,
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
    output logic class_both,
    output logic class_one_sign
);

    localparam int HOLD_CYCLES = 4;

    logic one_sign;
    logic push_up;
    logic push_down;
    logic swap_i;
    logic swap_q;
    logic swap;
    logic reversed;
    logic after_swap;
    logic swap_sign;
    logic [2:0] hold_left;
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
    assign hold_next  = swap || (hold_left != 0);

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

    // Count the swap hold
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            hold_left <= '0;
        else if (swap)
            hold_left <= 3'(HOLD_CYCLES - 1);
        else if (hold_left != 0)
            hold_left <= hold_left - 1'b1;

    // Register the hold
    // run_n forces hold at once when the clock is lost, without waiting for clk.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            hold   <= 1'b1;
            hold_b <= 1'b0;
        end else begin
            hold   <= hold_next;
            hold_b <= !hold_next;
        end

    // Track the class that started the last swap
    // A clock loss forgets the swap, as it restarts gear and lock.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            after_swap <= 1'b0;
            swap_sign  <= 1'b0;
        end else if (swap) begin
            after_swap <= 1'b1;
            swap_sign  <= class_ones;
        end else if (class_valid) begin
            after_swap <= 1'b0;
        end

    // Report the class to gear and lock
    // A first class after a swap whose sign is reversed means the wanted phase lies
    // inside the quadrant step, so it counts as both signs.
    assign reversed       = after_swap && one_sign && (class_ones != swap_sign);
    assign class_both     = class_valid && ((class_ones && class_zeros) || reversed);
    assign class_one_sign = class_valid && one_sign && !reversed;

endmodule
