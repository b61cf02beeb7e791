// Pump gear control

`timescale 1ns/1ps

module gear (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       force_track,
    input  logic [7:0] turbo_limit,
    input  logic [7:0] run_turbo,
    input  logic       reversal,
    input  logic       round_trip,
    input  logic       class_both,
    input  logic       class_one_sign,
    input  logic       run_start,
    output logic       turbo,
    output logic       turbo_b
);

    logic [7:0] turbo_count;
    logic [8:0] run;
    logic [8:0] run_next;
    logic turbo_next;

    // Track the one-sign run in tracking
    always_comb begin
        run_next = run;
        if (class_both)
            run_next = '0;
        else if (run_start)
            run_next = 9'd1;
        else if (class_one_sign && run != '1)
            run_next = run + 1'b1;
    end

    // Choose the gear
    // A round trip across a boundary ends turbo as a reversal does, because the
    // loop then sits in the gap between two quadrants.
    always_comb begin
        turbo_next = turbo;
        if (force_track)
            turbo_next = 1'b0;
        else if (turbo) begin
            if (reversal || round_trip || turbo_count >= turbo_limit)
                turbo_next = 1'b0;
        end else if (class_one_sign && run_next > {1'b0, run_turbo}) begin
            turbo_next = 1'b1;
        end
    end

    // Register gear and counters
    // The pump leaves hold on the edge that releases this block, so the turbo
    // count starts at one.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            turbo       <= 1'b1;
            turbo_b     <= 1'b0;
            turbo_count <= 8'd1;
            run         <= '0;
        end else begin
            turbo   <= turbo_next;
            turbo_b <= !turbo_next;

            if (!turbo_next)
                turbo_count <= '0;
            else if (turbo && turbo_count != '1)
                turbo_count <= turbo_count + 1'b1;
            else if (!turbo)
                turbo_count <= 8'd1;

            // Start every tracking run from the class that ends turbo
            if (turbo_next)
                run <= '0;
            else if (turbo)
                run <= class_one_sign ? 9'd1 : 9'd0;
            else
                run <= run_next;
        end

endmodule
