// Register block

`timescale 1ns/1ps

// Take the reset values from cowmix_top alone
module regs #(
    parameter logic [7:0] ID       = '0,
    parameter logic [3:0] CTRL     = '0,
    parameter logic [7:0] TURBO    = '0,
    parameter logic [7:0] LOCKCFG  = '0,
    parameter logic [7:0] BISTHOLD = '0,
    parameter logic [7:0] RUNLOCK  = '0,
    parameter logic [7:0] RUNTURBO = '0,
    parameter logic [7:0] LOLCFG   = '0,
    parameter logic [7:0] DCCWIN   = '0
) (
    input  logic       hclk,
    input  logic       hrst_n,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       lol,
    output logic       bist_start_host,
    input  logic       bist_done,
    input  logic       bist_pass,

    input  logic       clk,
    input  logic       clk_rst_n,
    input  logic       clk_ok,
    input  logic       lock,
    input  logic       sel_i,
    input  logic       sel_q,
    input  logic [7:0] lock_count,
    input  logic [7:0] dcc_flags,
    input  logic       loss_toggle,
    output logic       enable,
    output logic       bist_start,
    output logic       force_track,
    output logic       relock_on_lol,
    output logic [7:0] turbo_limit,
    output logic [7:0] lock_reversals,
    output logic [7:0] bist_hold,
    output logic [7:0] run_lock,
    output logic [7:0] run_turbo,
    output logic [7:0] run_lol,
    output logic [7:0] dcc_window
);

    localparam int CONFIG_BITS = 60;
    localparam logic [CONFIG_BITS-1:0] DEFAULTS =
        {CTRL, TURBO, LOCKCFG, BISTHOLD, RUNLOCK, RUNTURBO, LOLCFG, DCCWIN};

    // Addresses
    localparam logic [3:0] A_CTRL     = 4'h0;
    localparam logic [3:0] A_STATUS   = 4'h1;
    localparam logic [3:0] A_TURBO    = 4'h2;
    localparam logic [3:0] A_LOCKCFG  = 4'h3;
    localparam logic [3:0] A_LOCKCNT  = 4'h4;
    localparam logic [3:0] A_DCCMON   = 4'h5;
    localparam logic [3:0] A_BISTHOLD = 4'h6;
    localparam logic [3:0] A_ID       = 4'h7;
    localparam logic [3:0] A_RUNLOCK  = 4'h8;
    localparam logic [3:0] A_RUNTURBO = 4'h9;
    localparam logic [3:0] A_LOLCFG   = 4'hA;
    localparam logic [3:0] A_DCCWIN   = 4'hB;

    logic [3:0] ctrl;
    logic [7:0] turbo_reg;
    logic [7:0] lockcfg_reg;
    logic [7:0] bisthold_reg;
    logic [7:0] runlock_reg;
    logic [7:0] runturbo_reg;
    logic [7:0] lolcfg_reg;
    logic [7:0] dccwin_reg;
    logic [CONFIG_BITS-1:0] host_config;
    logic [CONFIG_BITS-1:0] sent;
    logic [CONFIG_BITS-1:0] active;
    logic request;
    logic [1:0] ack_sync;
    logic pending;
    logic [1:0] request_sync;
    logic request_seen;
    logic write;
    logic lol_toggle;
    logic [5:0] bit_first;
    logic [5:0] bit_sync;
    logic [5:0] bit_previous;
    logic lock_h;
    logic clk_ok_h;
    logic sel_i_h;
    logic sel_q_h;
    logic [7:0] lock_gray;
    logic [7:0] lock_gray_h;
    logic [7:0] lock_count_h;
    logic [7:0] dcc_flags_h;
    logic [1:0] quadrant_h;
    logic [7:0] status;

    assign write = psel && penable && pwrite;

    // Write the host registers
    // Read-only and unused addresses ignore writes.
    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            ctrl         <= CTRL;
            turbo_reg    <= TURBO;
            lockcfg_reg  <= LOCKCFG;
            bisthold_reg <= BISTHOLD;
            runlock_reg  <= RUNLOCK;
            runturbo_reg <= RUNTURBO;
            lolcfg_reg   <= LOLCFG;
            dccwin_reg   <= DCCWIN;
        end else if (write) begin
            case (paddr)
                A_CTRL:     ctrl         <= pwdata[3:0];
                A_TURBO:    turbo_reg    <= pwdata;
                A_LOCKCFG:  lockcfg_reg  <= pwdata;
                A_BISTHOLD: bisthold_reg <= pwdata;
                A_RUNLOCK:  runlock_reg  <= pwdata;
                A_RUNTURBO: runturbo_reg <= pwdata;
                A_LOLCFG:   lolcfg_reg   <= pwdata;
                A_DCCWIN:   dccwin_reg   <= pwdata;
                default: ;
            endcase
        end

    assign bist_start_host = ctrl[1];
    assign host_config = {ctrl, turbo_reg, lockcfg_reg, bisthold_reg, runlock_reg, runturbo_reg, lolcfg_reg, dccwin_reg};

    // Send the configuration to clk
    // sent holds still from the request toggle until the acknowledge returns, so
    // the clk side can load it whole on any of its edges.
    assign pending = request != ack_sync[1];

    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            sent     <= DEFAULTS;
            request  <= 1'b0;
            ack_sync <= '0;
        end else begin
            ack_sync <= {ack_sync[0], request_seen};
            if (!pending && host_config != sent) begin
                sent    <= host_config;
                request <= !request;
            end
        end

    // Load the configuration on a clk edge
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            request_sync <= '0;
            request_seen <= 1'b0;
            active       <= DEFAULTS;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != request_seen) begin
                request_seen <= request_sync[1];
                active       <= sent;
            end
        end

    assign {relock_on_lol, force_track, bist_start, enable, turbo_limit, lock_reversals,
            bist_hold, run_lock, run_turbo, run_lol, dcc_window} = active;

    // Capture every fall of clk_ok
    // The flop needs no clock, so lol is known while reset is held and later
    // stops are seen after a write-1-to-clear.
    always_ff @(negedge clk_ok or negedge rst_n)
        if (!rst_n) lol_toggle <= 1'b0;
        else        lol_toggle <= !lol_toggle;

    // Code the lock count in Gray on clk
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) lock_gray <= '0;
        else            lock_gray <= lock_count ^ (lock_count >> 1);

    // Synchronise the status bits
    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            bit_first    <= '0;
            bit_sync     <= '0;
            bit_previous <= '0;
        end else begin
            bit_first    <= {loss_toggle, lol_toggle, sel_q, sel_i, clk_ok, lock};
            bit_sync     <= bit_first;
            bit_previous <= bit_sync;
        end

    assign {sel_q_h, sel_i_h, clk_ok_h, lock_h} = bit_sync[3:0];

    sync_bus #(.WIDTH(8)) lock_count_sync (
        .clk   (hclk),
        .rst_n (hrst_n),
        .in    (lock_gray),
        .out   (lock_gray_h)
    );

    sync_bus #(.WIDTH(8)) dcc_sync (
        .clk   (hclk),
        .rst_n (hrst_n),
        .in    (dcc_flags),
        .out   (dcc_flags_h)
    );

    // Decode the count and number the quadrant
    always_comb
        for (int i = 0; i < 8; i++)
            lock_count_h[i] = ^(lock_gray_h >> i);

    assign quadrant_h = {sel_q_h, sel_i_h ^ sel_q_h};

    // Keep lol until the host writes 1 to clear it
    // A change of either toggle sets lol and wins over a clear in the same cycle.
    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n)
            lol <= 1'b0;
        else if (bit_sync[5:4] != bit_previous[5:4])
            lol <= 1'b1;
        else if (write && paddr == A_STATUS && pwdata[1])
            lol <= 1'b0;

    assign status = {quadrant_h, bist_pass, bist_done, clk_ok_h, dcc_flags_h[6], lol, lock_h};

    // Read
    always_comb
        case (paddr)
            A_CTRL:     prdata = {4'b0, ctrl};
            A_STATUS:   prdata = status;
            A_TURBO:    prdata = turbo_reg;
            A_LOCKCFG:  prdata = lockcfg_reg;
            A_LOCKCNT:  prdata = lock_count_h;
            A_DCCMON:   prdata = dcc_flags_h;
            A_BISTHOLD: prdata = bisthold_reg;
            A_ID:       prdata = ID;
            A_RUNLOCK:  prdata = runlock_reg;
            A_RUNTURBO: prdata = runturbo_reg;
            A_LOLCFG:   prdata = lolcfg_reg;
            A_DCCWIN:   prdata = dccwin_reg;
            default:    prdata = '0;
        endcase

endmodule
