XOR sense
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/xor.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Iib 0 ib 20u

* Drive J and K at 1.2 GHz, K lagging by a quarter period
Va_p as_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 376.7p 833.3p)
Va_n as_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 376.7p 833.3p)
Vb_p bs_p 0 PULSE({vdd-0.3} {vdd} 208.3p 40p 40p 376.7p 833.3p)
Vb_n bs_n 0 PULSE({vdd} {vdd-0.3} 208.3p 40p 40p 376.7p 833.3p)
Ra_p as_p a_p 50
Ra_n as_n a_n 50
Rb_p bs_p b_p 50
Rb_n bs_n b_n 50

xdut a_p a_n b_p b_n out_p out_n ib vcc 0 xor

.control
tran 1p 5n 0 8.33p
let vout = v(out_p) - v(out_n)

* Read out in each of the four input states after a rising edge of a at 3353 ps
meas tran a1_b0 find vout at=3.45n
meas tran a1_b1 find vout at=3.67n
meas tran a0_b1 find vout at=3.87n
meas tran a0_b0 find vout at=4.08n
echo "a1_b0 = $&a1_b0"
echo "a1_b1 = $&a1_b1"
echo "a0_b1 = $&a0_b1"
echo "a0_b0 = $&a0_b0"

meas tran supply avg i(vvcc) from=1n to=5n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 12"
rusage trantime
.endc
.end
