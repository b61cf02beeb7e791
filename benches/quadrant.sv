// Quadrant bench logic for d_cosim

`timescale 1ns/1ps

module quadrant_cosim (
    input  logic [3:0]  in,
    output logic [16:0] out
);

    localparam int BOUNDARIES = 4;
    localparam int PRESET = 8;
    localparam int TRAVEL = 120;
    localparam int CROSS = 220;
    localparam int WARM = 4;
    localparam int POST = 6;
    localparam int LINGER = 4;

    // Bench steps
    typedef enum logic [2:0] {PRESETTING, TRAVELLING, SWAPPING, SETTLING, DONE} step_t;

    logic clk, rst_n, hi, lo;
    assign clk   = in[0];
    assign rst_n = in[1];
    assign hi    = in[2];
    assign lo    = in[3];

    logic [1:0] reset_pipe;
    logic reset_n;
    logic [1:0] hi_pipe, lo_pipe;
    logic hi_sync, lo_sync;
    logic [2:0] ones_pipe, zeros_pipe, valid_pipe;
    logic class_valid, class_ones, class_zeros;
    logic sel_i, sel_i_b, sel_q, sel_q_b, pol, pol_b, hold, hold_b, flush;
    logic swap_i, swap_q;

    step_t step;
    logic pd, blank, turbo, clock_on, preset;
    logic [2:0] boundary;
    logic [7:0] count;
    logic [7:0] travel;
    logic [1:0] selects;
    logic swapped;
    logic [2:0] linger;

    // Release reset on clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Synchronise the boundary flags
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hi_pipe <= '0;
            lo_pipe <= '0;
        end else begin
            hi_pipe <= {hi_pipe[0], hi};
            lo_pipe <= {lo_pipe[0], lo};
        end

    assign hi_sync = hi_pipe[1];
    assign lo_sync = lo_pipe[1];

    // Class each logic cycle from the detector level
    // pd is set on clk and holds for the whole cycle, so one sample gives the
    // same class as the sticky bits of the loop's capture.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ones_pipe  <= '0;
            zeros_pipe <= '0;
            valid_pipe <= '0;
        end else begin
            ones_pipe  <= {ones_pipe[1:0], pd};
            zeros_pipe <= {zeros_pipe[1:0], !pd};
            valid_pipe <= flush ? 3'b000 : {valid_pipe[1:0], !(blank || hold)};
        end

    assign class_valid = valid_pipe[2];
    assign class_ones  = ones_pipe[2];
    assign class_zeros = zeros_pipe[2];

    phase_fsm fsm (
        .clk            (clk),
        .rst_n          (reset_n),
        .run_clear_n    (reset_n),
        .run_early      (1'b1),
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

    assign swapped = {sel_q, sel_i} != selects;

    // Step through each boundary
    // vc is preset a few mV short of the first assert point, with pd forward in
    // tracking, then released into turbo. It reaches the pump's control limit before
    // the classes are let through, so the FSM swaps with vc at the limit. The pump
    // goes back to tracking at the swap, which keeps the phase still for the fit.
    // From there vc crosses the whole quadrant to the next boundary in turbo with the
    // clock stopped, because a preset switch closing on a vc 470 mV away stopped the
    // run with a time step too small in mixer A's control pair.
    // pd = 0 turns the phase forward in every quadrant, and the boundary ahead is
    // hi (vc positive) where pol = 0 and lo where pol = 1.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step     <= PRESETTING;
            pd       <= 1'b0;
            blank    <= 1'b1;
            turbo    <= 1'b0;
            clock_on <= 1'b0;
            preset   <= 1'b1;
            boundary <= '0;
            count    <= '0;
            travel   <= 8'(TRAVEL);
            selects  <= '0;
        end else begin
            selects <= {sel_q, sel_i};
            if (count != '1) count <= count + 1'b1;
            case (step)
                PRESETTING:
                    if (count == PRESET - 1) begin
                        step   <= TRAVELLING;
                        preset <= 1'b0;
                        turbo  <= 1'b1;
                        count  <= '0;
                    end
                TRAVELLING: begin
                    if (count == travel - WARM - 1) clock_on <= 1'b1;
                    if (count == travel - 1) begin
                        step  <= SWAPPING;
                        blank <= 1'b0;
                    end
                end
                SWAPPING:
                    if (swapped) begin
                        step  <= SETTLING;
                        blank <= 1'b1;
                        turbo <= 1'b0;
                        count <= '0;
                    end
                SETTLING:
                    if (count == POST - 1) begin
                        clock_on <= 1'b0;
                        count    <= '0;
                        boundary <= boundary + 1'b1;
                        if (boundary == BOUNDARIES - 1) step <= DONE;
                        else begin
                            step   <= TRAVELLING;
                            turbo  <= 1'b1;
                            travel <= 8'(CROSS);
                        end
                    end
                default: begin
                    pd       <= 1'b0;
                    blank    <= 1'b1;
                    turbo    <= 1'b0;
                    clock_on <= 1'b0;
                end
            endcase
        end

    // Keep the fine time steps for a few cycles after the bus clock stops
    // The last edges are still passing through qdiv and the mixers then.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)      linger <= '0;
        else if (clock_on) linger <= 3'(LINGER);
        else if (linger != 0) linger <= linger - 1'b1;

    // Drive the pins
    assign out[0]  = sel_i;
    assign out[1]  = sel_i_b;
    assign out[2]  = sel_q;
    assign out[3]  = sel_q_b;
    assign out[4]  = pol;
    assign out[5]  = pol_b;
    assign out[6]  = hold;
    assign out[7]  = hold_b;
    assign out[8]  = pd;
    assign out[9]  = !pd;
    assign out[10] = turbo;
    assign out[11] = !turbo;
    assign out[12] = clock_on;
    assign out[13] = (step == DONE);
    assign out[14] = !blank;
    assign out[15] = clock_on || (linger != 0);
    assign out[16] = preset;

endmodule
