// Host co-simulation wrapper bit order

`timescale 1ns/1ps

module tb;

    logic [27:0] in;
    logic [22:0] out;
    logic [21:0] named;
    int errors = 0;
    int seed = 13;

    cowmix_cosim_host wrapper (.in(in), .out(out));

    cowmix_top reference (
        .clk(in[0]), .rst_n(in[1]), .pd(in[2]), .hi(in[3]), .lo(in[4]), .clk_ok(in[5]),
        .duty_hi(in[6]), .duty_lo(in[7]), .rng1_hi(in[8]), .rng1_lo(in[9]), .rng2_hi(in[10]), .rng2_lo(in[11]),
        .pwdata(in[19:12]), .paddr(in[23:20]), .pwrite(in[24]), .penable(in[25]), .psel(in[26]), .hclk(in[27]),
        .prdata(named[21:14]),
        .sel_i(named[0]), .sel_i_b(named[1]), .sel_q(named[2]), .sel_q_b(named[3]),
        .pol(named[4]), .pol_b(named[5]), .turbo(named[6]), .turbo_b(named[7]),
        .hold(named[8]), .hold_b(named[9]), .lock(named[10]), .lol(named[11]),
        .quadrant(named[13:12])
    );

    initial begin
        $display("cosim_host_ports: random inputs on both copies");
        in = '0;
        in[5] = 1'b1;
        for (int step = 0; step < 4000; step++) begin
            #1.7ns;
            in[0] = !in[0];
            if (step % 3 == 0) in[27] = !in[27];
            in[1] = step > 20;
            in[2] = $random(seed) & 1;
            if (step % 50 == 0) in[4:3] = $random(seed) & 3;
            in[5] = (step % 1000) > 30;
            if (step % 40 == 0) in[11:6] = $random(seed);
            if (step % 6 == 0) in[26:12] = $random(seed);
            #0.1ns;
            if (step > 12 && out !== {named[21:14], 1'b0, named[13:0]}) begin
                errors++;
                if (errors < 5) $display("ERROR at step %0d: out %b, named %b", step, out, named);
            end
        end
        if (errors == 0) $display("PASS cosim_host_ports");
        else             $display("FAIL cosim_host_ports: %0d errors", errors);
        $finish;
    end

endmodule
