// DCC and lock window monitor

`timescale 1ns/1ps

module dcc_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       duty_hi,
    input  logic       duty_lo,
    input  logic       rng1_hi,
    input  logic       rng1_lo,
    input  logic       rng2_hi,
    input  logic       rng2_lo,
    input  logic       lock,
    input  logic [7:0] window,
    output logic [7:0] flags,
    output logic       dcc_range,
    output logic       window_done
);

    logic [5:0] first;
    logic [5:0] level;
    logic [5:0] held;
    logic held_lock;
    logic [8:0] count;
    logic last;

    // Synchronise the comparator flags
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first <= '0;
            level <= '0;
        end else begin
            first <= {rng2_lo, rng2_hi, rng1_lo, rng1_hi, duty_lo, duty_hi};
            level <= first;
        end

    // Find the last cycle of the window
    // A window of 0 or 1 cycle closes on every clk edge.
    assign last = count + 9'd1 >= {1'b0, window};

    // Keep each flag that holds through the whole window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count       <= '0;
            held        <= '1;
            held_lock   <= 1'b1;
            flags       <= '0;
            window_done <= 1'b0;
        end else begin
            window_done <= last;
            if (last) begin
                count     <= '0;
                held      <= '1;
                held_lock <= 1'b1;
                flags     <= {held_lock && lock, |(held & level), held & level};
            end else begin
                count     <= count + 1'b1;
                held      <= held & level;
                held_lock <= held_lock && lock;
            end
        end

    assign dcc_range = flags[6];

endmodule
