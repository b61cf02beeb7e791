* Deck with a load beside the top, for the npn walk

* follower and a pair on its own tail
.subckt stage in_p in_n out_p out_n vcc gnd
XQ1 vcc in_p f_p gnd npn13G2 Nx=1
XQ2 out_n f_p tail gnd
+ npn13G2 Nx=1
XQ3 out_p in_n tail 0 npn13G2 Nx=1
XR1 vcc out_p gnd rppd w=1e-6 l=2e-6 b=0 m=1
XM1 tail in_p gnd gnd sg13_hv_nmos w=4u l=1u ng=1 m=4
.ends stage

* load with a collector held by its own source
.subckt load ck vcc gnd
XQ1 held ck e gnd npn13G2 Nx=1
vheld held gnd 1.6
.ends load

vcc vcc 0 2.5
xa in_p in_n mid_p mid_n vcc 0 stage
xb mid_p mid_n out_p out_n vcc 0 stage
xw out_p 0 cparasitic C=20f
xl out_p vcc 0 load
