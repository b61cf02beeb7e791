// Logic with its register port for d_cosim

`timescale 1ns/1ps

module cowmix_cosim_host (
    input  logic [27:0] in,
    output logic [22:0] out
);

    cowmix_top logic_top (
        .clk      (in[0]),
        .rst_n    (in[1]),
        .pd       (in[2]),
        .hi       (in[3]),
        .lo       (in[4]),
        .clk_ok   (in[5]),
        .duty_hi  (in[6]),
        .duty_lo  (in[7]),
        .rng1_hi  (in[8]),
        .rng1_lo  (in[9]),
        .rng2_hi  (in[10]),
        .rng2_lo  (in[11]),
        .pwdata   (in[19:12]),
        .paddr    (in[23:20]),
        .pwrite   (in[24]),
        .penable  (in[25]),
        .psel     (in[26]),
        .hclk     (in[27]),
        .prdata   (out[22:15]),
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
