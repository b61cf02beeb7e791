* Deck that instantiates a subcircuit it does not define

.subckt load ck vcc gnd
XQ1 vcc ck e gnd npn13G2 Nx=1
.ends load

xl out_p vcc 0 load
xb mid_p mid_n out_p out_n vcc 0 stage
