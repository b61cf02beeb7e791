# lol flop

lol was first written as one flop with an asynchronous clear from reset and an asynchronous set from clk_ok. Yosys with read_slang rejects a flop with two asynchronous controls. Written as a single asynchronous load instead, it passed synthesis, but dfflibmap left it unmapped, because the only kit cell with both a set and a clear is a scan flop. lol now has an asynchronous set from clk_ok (outside reset) and is cleared by reset on clk. A test maps the synthesised logic to the kit's Liberty file and fails on any unmapped cell.

That flop was replaced when the register port moved to hclk. lol is now captured by a flop clocked by the fall of clk_ok, which toggles and has reset as its only asynchronous control, and the sticky bit lives on hclk (see the loop logic note).
