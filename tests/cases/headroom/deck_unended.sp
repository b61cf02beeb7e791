* Deck whose subcircuit never ends

.subckt load ck vcc gnd
XQ1 vcc ck e gnd npn13G2 Nx=1
xl out_p vcc 0 load
