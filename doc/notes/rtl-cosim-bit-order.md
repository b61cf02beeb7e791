# d_cosim bit order

In the first run of the smoke deck the logic stayed in reset, with hold and turbo high and no change on any output. The nodes had been listed with bit 0 first, but d_cosim connects the first node of a bracket to the most significant bit of the vector. clk therefore drove clk_ok and the logic clock input saw the constant clk_ok level. Listing the nodes most significant bit first fixed it, and the cosim_ports bench now checks the wrapper against the named ports.
