// Loop logic for d_cosim

`timescale 1ns/1ps

// Hold the register port idle
// hclk never runs, so every register keeps its reset value and lol stays 0.
module cowmix_cosim (
    input  logic [5:0]  in,
    output logic [14:0] out
);

    logic [7:0] prdata;

    cowmix_top logic_top (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .pd       (in[2]),
        .hi       (in[3]),
        .lo       (in[4]),
        .clk_ok   (in[5]),
        .duty_hi  (1'b0),
        .duty_lo  (1'b0),
        .rng1_hi  (1'b0),
        .rng1_lo  (1'b0),
        .rng2_hi  (1'b0),
        .rng2_lo  (1'b0),
        .hclk     (1'b0),
        .psel     (1'b0),
        .penable  (1'b0),
        .pwrite   (1'b0),
        .paddr    (4'h0),
        .pwdata   (8'h00),
        .prdata   (prdata),
        .sel_i    (out[0]),
        .sel_i_b  (out[1]),
        .sel_q    (out[2]),
        .sel_q_b  (out[3]),
        .pol      (out[4]),
        .pol_b    (out[5]),
        .turbo    (out[6]),
        .turbo_b  (out[7]),
        .hold     (out[8]),
        .hold_b   (out[9]),
        .lock     (out[10]),
        .lol      (out[11]),
        .quadrant (out[13:12])
    );

    // Tie the spare bit
    assign out[14] = 1'b0;

endmodule
