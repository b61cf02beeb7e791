// Co-simulation wrapper bit order

`timescale 1ns/1ps

module tb;

    logic [5:0] in;
    logic [14:0] out;
    logic [13:0] named;
    logic [7:0] prdata;
    int errors = 0;
    int seed = 11;

    cowmix_cosim wrapper (.in(in), .out(out));

    cowmix_top reference (
        .clk(in[0]), .rst_n(in[1]), .pd(in[2]), .hi(in[3]), .lo(in[4]), .clk_ok(in[5]),
        .duty_hi(1'b0), .duty_lo(1'b0), .rng1_hi(1'b0), .rng1_lo(1'b0), .rng2_hi(1'b0), .rng2_lo(1'b0),
        .hclk(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h0), .pwdata(8'h00), .prdata(prdata),
        .sel_i(named[0]), .sel_i_b(named[1]), .sel_q(named[2]), .sel_q_b(named[3]),
        .pol(named[4]), .pol_b(named[5]), .turbo(named[6]), .turbo_b(named[7]),
        .hold(named[8]), .hold_b(named[9]), .lock(named[10]), .lol(named[11]),
        .quadrant(named[13:12])
    );

    initial begin
        $display("cosim_ports: random inputs on both copies");
        in = 6'b100010;
        for (int step = 0; step < 4000; step++) begin
            #1.7ns;
            in[0] = !in[0];
            if (step == 10) in[1] = 1'b0;
            if (step == 20) in[1] = 1'b1;
            in[2] = $random(seed) & 1;
            if (step % 50 == 0) in[4:3] = $random(seed) & 3;
            in[5] = (step % 1000) > 30;
            #0.1ns;
            if (step > 12 && out !== {1'b0, named}) begin
                errors++;
                if (errors < 5) $display("ERROR at step %0d: out %b, named %b", step, out, named);
            end
        end
        if (errors == 0) $display("PASS cosim_ports");
        else             $display("FAIL cosim_ports: %0d errors", errors);
        $finish;
    end

endmodule
