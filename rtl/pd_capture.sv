// Detector class capture

`timescale 1ns/1ps

module pd_capture (
    input  logic clk,
    input  logic rst_n,
    input  logic run_n,
    input  logic pd,
    input  logic hi,
    input  logic lo,
    input  logic blank,
    input  logic flush,
    output logic class_valid,
    output logic class_ones,
    output logic class_zeros,
    output logic hi_sync,
    output logic lo_sync
);

    logic seen_one;
    logic seen_zero;
    logic [2:0] ones_pipe;
    logic [2:0] zeros_pipe;
    logic [2:0] valid_pipe;
    logic [1:0] hi_pipe;
    logic [1:0] lo_pipe;

    // Hold each detector level until the next clk edge
    // pd acts as an asynchronous set, so a single 2.4 GHz pulse is kept. Sampling
    // pd on clk alone would alias a dither whose period divides 32 to a constant.
    always_ff @(posedge clk or posedge pd)
        if (pd) seen_one <= 1'b1;
        else    seen_one <= 1'b0;

    always_ff @(posedge clk or negedge pd)
        if (!pd) seen_zero <= 1'b1;
        else     seen_zero <= 1'b0;

    // Sample and synchronise the class
    // The first stage may go metastable and the next two resolve it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ones_pipe  <= '0;
            zeros_pipe <= '0;
        end else begin
            ones_pipe  <= {ones_pipe[1:0], seen_one};
            zeros_pipe <= {zeros_pipe[1:0], seen_zero};
        end

    // Tag each class as usable
    // A class taken while blank is set, still in the pipe at a flush, or taken
    // before the clock was lost is dropped.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            valid_pipe <= '0;
        else if (flush)
            valid_pipe <= '0;
        else
            valid_pipe <= {valid_pipe[1:0], !blank};

    assign class_valid = valid_pipe[2];
    assign class_ones  = ones_pipe[2];
    assign class_zeros = zeros_pipe[2];

    // Synchronise the boundary flags
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hi_pipe <= '0;
            lo_pipe <= '0;
        end else begin
            hi_pipe <= {hi_pipe[0], hi};
            lo_pipe <= {lo_pipe[0], lo};
        end

    assign hi_sync = hi_pipe[1];
    assign lo_sync = lo_pipe[1];

endmodule
