// Quadrant bench logic for d_cosim

`timescale 1ns/1ps

module quadrant_cosim (
    input  logic [3:0]  in,
    output logic [15:0] out
);

    localparam int BOUNDARIES = 4;
    localparam int WARM = 4;
    localparam int POST = 4;
    localparam int LINGER = 4;

    // Bench steps
    typedef enum logic [3:0] {
        TRAVEL, BACK, AHEAD, CREEP_BACK, FORWARD, WARM_ASSERT, SWAP_ASSERT, SWAP_BACK,
        RETREAT, CLIMB, WARM_BAND, SWAP_BAND, SETTLE, DONE
    } step_t;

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
    logic pd, blank, turbo, clock_on;
    logic use_lo;
    logic [2:0] boundary;
    logic [9:0] count, inward, span;
    logic learned, armed;
    logic [1:0] selects;
    logic flag, swapped;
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

    // Pick the flag of the boundary ahead
    // pd = 0 turns the phase forward in every quadrant, so the flag ahead is hi
    // where pol = 0 and lo where pol = 1.
    assign flag    = use_lo ? lo_sync : hi_sync;
    assign swapped = {sel_q, sel_i} != selects;

    // Step through each boundary
    // The flag ahead counts only once it has been seen released, because at ss_hot
    // qbd holds both flags asserted for about 20 ns after the reset.
    // Each visit swaps forward at the assert point, reached in tracking, and back at
    // once. It then retreats inside the hysteresis band and swaps forward from there.
    // The first visit learns how long the retreat to the release point takes, and
    // the later ones retreat for three quarters of that.
    // Between swaps vc moves in turbo. After the flag asserts it goes back in turbo
    // until the flag releases, and forward again for half that time, which leaves it
    // near the middle of the band, so only the last part before the assert point
    // is covered in tracking. Should the flag assert in turbo, vc creeps back to the
    // release point in tracking instead.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step     <= TRAVEL;
            pd       <= 1'b0;
            blank    <= 1'b1;
            turbo    <= 1'b1;
            clock_on <= 1'b0;
            use_lo   <= 1'b0;
            boundary <= '0;
            count    <= '0;
            inward   <= '0;
            span     <= '0;
            learned  <= 1'b0;
            armed    <= 1'b0;
            selects  <= '0;
        end else begin
            selects <= {sel_q, sel_i};
            if (count != '1) count <= count + 1'b1;
            case (step)
                TRAVEL: begin
                    clock_on <= 1'b0;
                    pd       <= 1'b0;
                    blank    <= 1'b1;
                    turbo    <= 1'b1;
                    use_lo   <= pol;
                    if (hold) count <= '0;
                    else if (!(pol ? lo_sync : hi_sync) && count > 2) armed <= 1'b1;
                    else if (armed && count > 2) begin
                        step  <= BACK;
                        pd    <= 1'b1;
                        count <= '0;
                        armed <= 1'b0;
                    end
                end
                BACK:
                    if (!flag) begin
                        step  <= AHEAD;
                        pd    <= 1'b0;
                        span  <= count;
                        count <= '0;
                    end
                AHEAD:
                    if (flag) begin
                        step  <= CREEP_BACK;
                        pd    <= 1'b1;
                        turbo <= 1'b0;
                    end else if (count >= (span >> 1)) begin
                        step  <= FORWARD;
                        turbo <= 1'b0;
                    end
                CREEP_BACK:
                    if (!flag) begin
                        step <= FORWARD;
                        pd   <= 1'b0;
                    end
                FORWARD:
                    if (flag) begin
                        step     <= WARM_ASSERT;
                        count    <= '0;
                        clock_on <= 1'b1;
                    end
                WARM_ASSERT:
                    if (count == WARM - 1) begin
                        step  <= SWAP_ASSERT;
                        blank <= 1'b0;
                    end
                SWAP_ASSERT:
                    if (swapped) begin
                        step <= SWAP_BACK;
                        pd   <= 1'b1;
                    end
                SWAP_BACK:
                    if (swapped) begin
                        step  <= RETREAT;
                        blank <= 1'b1;
                        count <= '0;
                    end
                RETREAT: begin
                    if (count == POST) clock_on <= 1'b0;
                    if (!learned) begin
                        if (!flag && count > POST) begin
                            step    <= CLIMB;
                            inward  <= count;
                            learned <= 1'b1;
                            pd      <= 1'b0;
                        end
                    end else begin
                        if (count + WARM >= (inward >> 1) + (inward >> 2)) clock_on <= 1'b1;
                        if (count >= (inward >> 1) + (inward >> 2) && count >= POST) begin
                            step  <= SWAP_BAND;
                            pd    <= 1'b0;
                            blank <= 1'b0;
                        end
                    end
                end
                CLIMB:
                    if (flag) begin
                        step     <= WARM_BAND;
                        count    <= '0;
                        clock_on <= 1'b1;
                    end
                WARM_BAND:
                    if (count == WARM - 1) begin
                        step  <= SWAP_BAND;
                        blank <= 1'b0;
                    end
                SWAP_BAND:
                    if (swapped) begin
                        step  <= SETTLE;
                        blank <= 1'b1;
                        count <= '0;
                    end
                SETTLE:
                    if (count == POST) begin
                        clock_on <= 1'b0;
                        count    <= '0;
                        boundary <= boundary + 1'b1;
                        if (boundary == BOUNDARIES - 1) step <= DONE;
                        else                            step <= TRAVEL;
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

endmodule
