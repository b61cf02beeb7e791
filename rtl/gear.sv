// Pump gear control

`timescale 1ns/1ps

module gear #(
    parameter int TURBO = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic class_both,
    input  logic class_one_sign,
    output logic turbo,
    output logic turbo_b
);

    localparam int COUNT_BITS = $clog2(TURBO + 1);

    logic [COUNT_BITS-1:0] turbo_count;
    logic one_sign_run;
    logic turbo_next;

    // Choose the gear
    always_comb begin
        turbo_next = turbo;
        if (turbo) begin
            if (class_both || turbo_count == COUNT_BITS'(TURBO))
                turbo_next = 1'b0;
        end else if (class_one_sign && one_sign_run) begin
            turbo_next = 1'b1;
        end
    end

    // Register gear and counters
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            turbo        <= 1'b1;
            turbo_b      <= 1'b0;
            turbo_count  <= '0;
            one_sign_run <= 1'b0;
        end else begin
            turbo   <= turbo_next;
            turbo_b <= !turbo_next;

            if (!turbo_next)
                turbo_count <= '0;
            else if (turbo)
                turbo_count <= turbo_count + 1'b1;
            else
                turbo_count <= COUNT_BITS'(1);

            if (turbo || turbo_next || class_both)
                one_sign_run <= 1'b0;
            else if (class_one_sign)
                one_sign_run <= 1'b1;
        end

endmodule
