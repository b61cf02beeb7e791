// Bus synchroniser

`timescale 1ns/1ps

module sync_bus #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;
    logic [WIDTH-1:0] previous;

    // Synchronise, then take a value only when two samples agree
    // A bus that changes in several bits at once can be caught half way for one
    // sample, and the next sample always holds the settled value.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first    <= '0;
            second   <= '0;
            previous <= '0;
            out      <= '0;
        end else begin
            first    <= in;
            second   <= first;
            previous <= second;
            if (second == previous)
                out <= second;
        end

endmodule
