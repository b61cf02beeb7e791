Bias outputs
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/bias.sp
.option method=trap noinit

* Power the cell
Vvcc vcc 0 {vdd}

* Load every output as a tail reference input
Rload0 ib0 0 40k
Rload1 ib1 0 40k
Rload2 ib2 0 40k
Rload3 ib3 0 40k
Rload4 ib4 0 40k
Rload5 ib5 0 40k
Rload6 ib6 0 40k
Rload7 ib7 0 40k
Rload8 ib8 0 40k
Rload9 ib9 0 40k
Rload10 ib10 0 40k
Rload11 ib11 0 40k
Rload12 ib12 0 40k
Rload13 ib13 0 40k
Rvbg vbg 0 1Meg

xdut vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 vcc 0 bias

.control
tran 10p 2n 0 8.33p
meas tran vbg find v(vbg) at=2n
meas tran ib0 find v(ib0) at=2n
meas tran ib13 find v(ib13) at=2n
let ib0_ua = ib0/40k*1e6
let ib13_ua = ib13/40k*1e6
echo "vbg = $&vbg"
echo "ib0_ua = $&ib0_ua"
echo "ib13_ua = $&ib13_ua"

meas tran supply avg i(vvcc) from=0.5n to=2n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 4.8"
rusage trantime
.endc
.end
