CML to CMOS converter and activity detector
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/cml2cmos.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_logic}
Iib 0 ib 20u

* Drive I at 1.2 GHz and stop it high at 50 ns
Vclock clock 0 PULSE(-1 1 0 40p 40p 376.7p 833.3p)
Bin_p ins_p 0 V={vdd}-0.15+0.15*(time < 50n ? v(clock) : 1)
Bin_n ins_n 0 V={vdd}-0.15-0.15*(time < 50n ? v(clock) : 1)
Rin_p ins_p in_p 50
Rin_n ins_n in_n 50

xdut in_p in_n out clk_ok ib vcc vdd 0 cml2cmos

.control
tran 10p 160n 0 8.33p

* Read out inside a high and a low half period
meas tran out_high find v(out) at=40.22n
meas tran out_low find v(out) at=40.63n
echo "out_high = $&out_high"
echo "out_low = $&out_low"

* Time clk_ok against the start and the stop
meas tran ok_rise when v(clk_ok)=0.6 rise=1
meas tran ok_fall when v(clk_ok)=0.6 fall=1
let ok_rise_ns = ok_rise*1e9
let ok_fall_ns = (ok_fall - 50n)*1e9
echo "ok_rise_ns = $&ok_rise_ns"
echo "ok_fall_after_stop_ns = $&ok_fall_ns"
meas tran ok_end find v(clk_ok) at=160n
echo "ok_end = $&ok_end"

meas tran supply avg i(vvcc) from=1n to=160n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 384"
rusage trantime
.endc
.end
