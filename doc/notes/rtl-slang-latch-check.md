# Latch check with read_slang

An always_comb block with a missing default did not give a latch cell with read_slang. Yosys built a combinational loop instead and only warned about it, so a check for latch cells alone passed. The synthesis test now runs `check -assert` and also fails on a logic loop, and it runs with both read_slang and read_verilog -sv.
