// Self-test

`timescale 1ns/1ps

module bist #(
    parameter int LIMIT = 16384
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hclk,
    input  logic       hrst_n,
    input  logic       start,
    input  logic       start_host,
    input  logic       lock,
    input  logic       window_done,
    input  logic       dcc_range,
    input  logic [7:0] hold_cycles,
    output logic       done,
    output logic       pass
);

    typedef enum logic [2:0] {IDLE, WAIT_LOCK, WINDOW, HOLD, FINISH} state_t;

    state_t state;
    logic [7:0] held;
    logic done_clk;
    logic pass_clk;
    logic [1:0] done_sync;
    logic [1:0] pass_sync;
    logic armed;
    logic [$clog2(LIMIT)-1:0] timer;

    // Run the sequence on clk
    // pass is set one clk edge ahead of done, so the host never sees done with a
    // stale pass.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= IDLE;
            held     <= '0;
            done_clk <= 1'b0;
            pass_clk <= 1'b0;
        end else if (!start) begin
            state    <= IDLE;
            held     <= '0;
            done_clk <= 1'b0;
            pass_clk <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (!done_clk) state <= WAIT_LOCK;
                WAIT_LOCK:
                    if (lock) state <= WINDOW;
                WINDOW:
                    if (!lock || (window_done && dcc_range)) begin
                        state <= FINISH;
                    end else if (window_done) begin
                        state <= HOLD;
                        held  <= '0;
                    end
                HOLD:
                    if (!lock) begin
                        state <= FINISH;
                    end else if (held + 8'd1 >= hold_cycles || held == '1) begin
                        state    <= FINISH;
                        pass_clk <= 1'b1;
                    end else begin
                        held <= held + 1'b1;
                    end
                FINISH:
                    done_clk <= 1'b1;
                default:
                    state <= IDLE;
            endcase
        end

    // Synchronise the result to hclk
    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            done_sync <= '0;
            pass_sync <= '0;
        end else begin
            done_sync <= {done_sync[0], done_clk};
            pass_sync <= {pass_sync[0], pass_clk};
        end

    // Time the run on hclk
    // clk stops with the bus clock, so the limit must count hclk. A result is
    // taken only after the clk side has shown done low in this run.
    always_ff @(posedge hclk or negedge hrst_n)
        if (!hrst_n) begin
            armed <= 1'b0;
            timer <= '0;
            done  <= 1'b0;
            pass  <= 1'b0;
        end else if (!start_host) begin
            armed <= 1'b0;
            timer <= '0;
            done  <= 1'b0;
            pass  <= 1'b0;
        end else if (!done) begin
            if (!done_sync[1])
                armed <= 1'b1;
            if (armed && done_sync[1]) begin
                done <= 1'b1;
                pass <= pass_sync[1];
            end else if (timer == ($clog2(LIMIT))'(LIMIT - 1)) begin
                done <= 1'b1;
                pass <= 1'b0;
            end else begin
                timer <= timer + 1'b1;
            end
        end

endmodule
