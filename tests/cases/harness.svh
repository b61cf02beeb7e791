// Logic testbench harness

// Timing
localparam realtime PERIOD = 13.333ns;
localparam int LATENCY = 4;
localparam int MAX_EDGES = 4096;
localparam realtime HOST_PERIOD = 10ns;

// Register defaults of cowmix_top
localparam int RUN_LOCK = 6;
localparam int RUN_TURBO = 7;
localparam int RUN_LOL = 30;

// Stimulus and outputs
logic clk = 1'b0;
logic clock_run = 1'b1;
logic rst_n = 1'b1;
logic pd = 1'b0;
logic hi = 1'b0;
logic lo = 1'b0;
logic clk_ok = 1'b1;
logic hclk = 1'b0;
logic duty_hi = 1'b0, duty_lo = 1'b0;
logic rng1_hi = 1'b0, rng1_lo = 1'b0, rng2_hi = 1'b0, rng2_lo = 1'b0;
logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [3:0] paddr = 4'h0;
logic [7:0] pwdata = 8'h00;
logic [7:0] prdata;

logic sel_i, sel_i_b, sel_q, sel_q_b, pol, pol_b;
logic turbo, turbo_b, hold, hold_b, lock, lol;
logic [1:0] quadrant;

// Output bit positions
localparam int SEL_I_BIT = 0;
localparam int SEL_Q_BIT = 2;
localparam int POL_BIT = 4;
localparam int TURBO_BIT = 6;
localparam int HOLD_BIT = 8;
localparam int LOCK_BIT = 10;
localparam int LOL_BIT = 11;

// Edge count and trace
int edges = 0;
int errors = 0;
bit checking = 1'b0;
logic [13:0] trace [0:MAX_EDGES-1];

cowmix_top dut (.*);

// Run the logic and host clocks
always #(PERIOD / 2) if (clock_run) clk = !clk;
always #(HOST_PERIOD / 2) hclk = !hclk;

// Record the outputs after every edge
// trace[n] holds the outputs a quarter period after edge n.
always @(posedge clk) begin
    #(PERIOD / 4);
    if (edges < MAX_EDGES) trace[edges] = outputs();
    if (checking) check_pairs();
    edges++;
end

function automatic logic [13:0] outputs();
    return {quadrant, lol, lock, hold_b, hold, turbo_b, turbo, pol_b, pol, sel_q_b, sel_q, sel_i_b, sel_i};
endfunction

// Check one condition
task automatic check(input bit condition, input string what);
    if (!condition) begin
        errors++;
        $display("ERROR at %0.3f ns (edge %0d): %s", $realtime, edges, what);
    end
endtask

// Check the pairs and the quadrant number
// Copy the outputs first, because Icarus misreads $isunknown of a function
// result passed straight to a task.
task automatic check_pairs();
    logic [13:0] value;
    value = outputs();
    check(!$isunknown(value), $sformatf("unknown output %b", value));
    check(sel_i_b === !sel_i && sel_q_b === !sel_q && pol_b === !pol, "sel or pol pair");
    check(turbo_b === !turbo && hold_b === !hold, "turbo or hold pair");
    check(pol === (sel_i ^ sel_q), "pol is not sel_i xor sel_q");
    check(quadrant === {sel_q, sel_i ^ sel_q}, "quadrant number");
endtask

// Wait for a number of clk edges
task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
endtask

// Reset and wait for the loop to run
task automatic start();
    rst_n = 1'b0;
    pd = 1'b0;
    hi = 1'b0;
    lo = 1'b0;
    clk_ok = 1'b1;
    wait_edges(4);
    #(PERIOD / 3) rst_n = 1'b1;
    wait_edges(6);
    checking = 1'b1;
    check(hold === 1'b0, "hold still set after reset");
endtask

// Play one logic cycle of the detector
// A window starts at a clk edge. The level at the edge belongs to the window
// that follows it, so a pure window needs the previous one to end at its level.
task automatic window(input byte kind, input byte next);
    case (kind)
        "O": check(pd === 1'b1, "bench: window O must start with pd high");
        "Z": check(pd === 1'b0, "bench: window Z must start with pd low");
        // Pulse for about one 2.4 GHz period, which only the asynchronous set can catch
        "B": begin
            #(PERIOD * 0.4) pd = !pd;
            #0.4ns pd = !pd;
            #(PERIOD * 0.3);
            if (next == "O") pd = 1'b1;
            if (next == "Z") pd = 1'b0;
        end
        default: check(1'b0, "bench: unknown window kind");
    endcase
    @(posedge clk);
endtask

// Play a sequence of windows (O ones, Z zeros, B both)
// Call it just after a clk edge. It returns the edge that opens the first window.
task automatic play(input string pattern, output int first_edge);
    byte next;
    first_edge = edges;
    for (int i = 0; i < pattern.len(); i++) begin
        next = (i + 1 < pattern.len()) ? pattern[i + 1] : " ";
        window(pattern[i], next);
    end
endtask

// Read one output bit after an edge
function automatic logic at(input int edge_index, input int bit_index);
    return trace[edge_index][bit_index];
endfunction

// Count the edges in a range after which a bit is high
function automatic int high_count(input int from, input int to, input int bit_index);
    int count = 0;
    for (int n = from; n <= to; n++) count += (trace[n][bit_index] === 1'b1);
    return count;
endfunction

// Count the changes of a bit in a range
function automatic int changes(input int from, input int to, input int bit_index);
    int count = 0;
    for (int n = from + 1; n <= to; n++) count += (trace[n][bit_index] !== trace[n - 1][bit_index]);
    return count;
endfunction

// Report the result
task automatic finish(input string name);
    if (errors == 0) $display("PASS %s", name);
    else             $display("FAIL %s: %0d errors", name, errors);
    $finish;
endtask
