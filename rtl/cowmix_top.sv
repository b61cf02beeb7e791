// Logic top

`timescale 1ns/1ps

// Reset values of the registers
// RUNLOCK, RUNTURBO and LOLCFG (R, G and L) follow the phase-domain model's
// logic settings, which keep G >= R + 1 and L > G. The logic bench fails when
// the two differ.
module cowmix_top #(
    parameter logic [7:0] ID         = 8'hC1,
    parameter logic [3:0] CTRL       = 4'b1001,
    parameter logic [7:0] TURBO      = 8'd64,
    parameter logic [7:0] LOCKCFG    = 8'd6,
    parameter logic [7:0] BISTHOLD   = 8'd64,
    parameter logic [7:0] RUNLOCK    = 8'd6,
    parameter logic [7:0] RUNTURBO   = 8'd7,
    parameter logic [7:0] LOLCFG     = 8'd30,
    parameter logic [7:0] DCCWIN     = 8'd16,
    parameter int         BIST_LIMIT = 16384
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       hi,
    input  logic       lo,
    input  logic       clk_ok,
    input  logic       duty_hi,
    input  logic       duty_lo,
    input  logic       rng1_hi,
    input  logic       rng1_lo,
    input  logic       rng2_hi,
    input  logic       rng2_lo,
    input  logic       hclk,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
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
    logic [1:0] host_reset_pipe;
    logic reset_n;
    logic host_reset_n;
    logic enable;
    logic bist_start;
    logic bist_start_host;
    logic force_track;
    logic relock_on_lol;
    logic [7:0] turbo_limit;
    logic [7:0] lock_reversals;
    logic [7:0] bist_hold;
    logic [7:0] run_lock;
    logic [7:0] run_turbo;
    logic [7:0] run_lol;
    logic [7:0] dcc_window;
    logic [7:0] lock_count;
    logic [7:0] dcc_flags;
    logic loss_toggle;
    logic dcc_range;
    logic window_done;
    logic bist_done;
    logic bist_pass;

    // Release reset on each clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    always_ff @(posedge hclk or negedge rst_n)
        if (!rst_n) host_reset_pipe <= '0;
        else        host_reset_pipe <= {host_reset_pipe[0], 1'b1};

    assign reset_n      = reset_pipe[1];
    assign host_reset_n = host_reset_pipe[1];

    cowmix_logic loop (
        .clk            (clk),
        .rst_n          (reset_n),
        .rst_async_n    (rst_n),
        .pd             (pd),
        .hi             (hi),
        .lo             (lo),
        .clk_ok         (clk_ok),
        .enable         (enable),
        .force_track    (force_track),
        .relock_on_lol  (relock_on_lol),
        .turbo_limit    (turbo_limit),
        .lock_reversals (lock_reversals),
        .run_lock       (run_lock),
        .run_turbo      (run_turbo),
        .run_lol        (run_lol),
        .sel_i          (sel_i),
        .sel_i_b        (sel_i_b),
        .sel_q          (sel_q),
        .sel_q_b        (sel_q_b),
        .pol            (pol),
        .pol_b          (pol_b),
        .turbo          (turbo),
        .turbo_b        (turbo_b),
        .hold           (hold),
        .hold_b         (hold_b),
        .lock           (lock),
        .lock_count     (lock_count),
        .loss_toggle    (loss_toggle),
        .quadrant       (quadrant)
    );

    dcc_monitor monitor (
        .clk         (clk),
        .rst_n       (reset_n),
        .duty_hi     (duty_hi),
        .duty_lo     (duty_lo),
        .rng1_hi     (rng1_hi),
        .rng1_lo     (rng1_lo),
        .rng2_hi     (rng2_hi),
        .rng2_lo     (rng2_lo),
        .lock        (lock),
        .window      (dcc_window),
        .flags       (dcc_flags),
        .dcc_range   (dcc_range),
        .window_done (window_done)
    );

    bist #(.LIMIT(BIST_LIMIT)) self_test (
        .clk         (clk),
        .rst_n       (reset_n),
        .hclk        (hclk),
        .hrst_n      (host_reset_n),
        .start       (bist_start),
        .start_host  (bist_start_host),
        .lock        (lock),
        .window_done (window_done),
        .dcc_range   (dcc_range),
        .hold_cycles (bist_hold),
        .done        (bist_done),
        .pass        (bist_pass)
    );

    regs #(
        .ID       (ID),
        .CTRL     (CTRL),
        .TURBO    (TURBO),
        .LOCKCFG  (LOCKCFG),
        .BISTHOLD (BISTHOLD),
        .RUNLOCK  (RUNLOCK),
        .RUNTURBO (RUNTURBO),
        .LOLCFG   (LOLCFG),
        .DCCWIN   (DCCWIN)
    ) registers (
        .hclk            (hclk),
        .hrst_n          (host_reset_n),
        .rst_n           (rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .lol             (lol),
        .bist_start_host (bist_start_host),
        .bist_done       (bist_done),
        .bist_pass       (bist_pass),
        .clk             (clk),
        .clk_rst_n       (reset_n),
        .clk_ok          (clk_ok),
        .lock            (lock),
        .sel_i           (sel_i),
        .sel_q           (sel_q),
        .lock_count      (lock_count),
        .dcc_flags       (dcc_flags),
        .loss_toggle     (loss_toggle),
        .enable          (enable),
        .bist_start      (bist_start),
        .force_track     (force_track),
        .relock_on_lol   (relock_on_lol),
        .turbo_limit     (turbo_limit),
        .lock_reversals  (lock_reversals),
        .bist_hold       (bist_hold),
        .run_lock        (run_lock),
        .run_turbo       (run_turbo),
        .run_lol         (run_lol),
        .dcc_window      (dcc_window)
    );

endmodule
