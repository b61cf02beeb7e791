// Loop logic played from a vector file

`timescale 1ns/1ps

module logic_table;

    localparam realtime PERIOD = 16ns;
    localparam realtime STEP = PERIOD / 32;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic hi = 1'b0;
    logic lo = 1'b0;
    logic clk_ok = 1'b1;
    logic [7:0] turbo_limit, lock_reversals, run_lock, run_turbo, run_lol;

    logic sel_i, sel_i_b, sel_q, sel_q_b, pol, pol_b, turbo, turbo_b, hold, hold_b, lock, loss_toggle;
    logic [7:0] lock_count;
    logic [1:0] quadrant;
    logic [1:0] reset_pipe;

    int vectors, results, cycles, status;
    bit started = 1'b0;
    logic reversal_seen, round_trip_seen;
    string vector_path, result_path, levels;
    int flag_hi, flag_lo, limit, count, lock_run, turbo_run, lol_run;

    // Synchronise reset as cowmix_top does
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    cowmix_logic loop (
        .clk            (clk),
        .rst_n          (reset_pipe[1]),
        .rst_async_n    (rst_n),
        .pd             (pd),
        .hi             (hi),
        .lo             (lo),
        .clk_ok         (clk_ok),
        .enable         (1'b1),
        .force_track    (1'b0),
        .relock_on_lol  (1'b1),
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

    // Record each edge after the reset release
    // The reversal and round trip are read at the edge, the outputs a quarter
    // period after it.
    always @(posedge clk) if (started) begin
        reversal_seen   = loop.reversal;
        round_trip_seen = loop.round_trip;
        #(PERIOD / 4);
        $fdisplay(results, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", sel_i, sel_q, hold, turbo, lock, lock_count,
                  loop.detector.run, reversal_seen, round_trip_seen);
    end

    initial begin
        if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("results=%s", result_path)) begin
            $display("ERROR: give +vectors= and +results=");
            $finish;
        end
        vectors = $fopen(vector_path, "r");
        results = 0;
        if (vectors == 0) begin
            $display("ERROR: cannot open %s", vector_path);
            $finish;
        end

        // Read the register values
        status = $fscanf(vectors, "%d %d %d %d %d\n", limit, count, lock_run, turbo_run, lol_run);
        if (status != 5) begin
            $display("ERROR: bad settings line in %s", vector_path);
            $finish;
        end
        {turbo_limit, lock_reversals, run_lock, run_turbo, run_lol} = {8'(limit), 8'(count), 8'(lock_run),
                                                                      8'(turbo_run), 8'(lol_run)};

        // Hold reset for four edges, then release it just after an edge
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        results = $fopen(result_path, "w");
        #(PERIOD / 2) clk = 1'b1;
        #(STEP / 8) rst_n = 1'b1;
        started = 1'b1;

        // Play one logic cycle a line
        // Each level is applied half a bus cycle into its slot, so the level at
        // an edge belongs to the cycle before it. The first line is the cycle
        // that ends on the first edge after the release.
        cycles = 0;
        while (!$feof(vectors)) begin
            status = $fscanf(vectors, "%s %d %d\n", levels, flag_hi, flag_lo);
            if (status != 3 || levels.len() != 32) begin
                $display("ERROR: bad vector line %0d", cycles + 2);
                $finish;
            end
            #(STEP / 8);
            hi = flag_hi[0];
            lo = flag_lo[0];
            #(STEP / 4);
            for (int slot = 0; slot < 32; slot++) begin
                pd = levels[slot] == "1";
                if (slot == 16) clk = 1'b0;
                if (slot < 31) #(STEP);
            end
            #(STEP * 5 / 8) clk = 1'b1;
            cycles++;
        end
        #(PERIOD / 2);
        $fclose(results);
        $display("PASS logic_table %0d cycles", cycles);
        $finish;
    end

endmodule
