Output buffer offset port
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/outbuf.sp
.option method=trap noinit

* Power the cells and set the offsets
Vvcc vcc 0 {vdd}
Vmid mid 0 1.45
Vhigh high 0 1.55
Vlow low 0 1.35

* Drive the clock at 2.4 GHz
Vin_p s_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 168.3p 416.7p)
Vin_n s_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 168.3p 416.7p)
Rin_p s_p in_p 50
Rin_n s_n in_n 50

* Set the offset port to zero, positive and negative, 150 fF of wire on each side
Iib0 0 ib0 20u
Iib1 0 ib1 20u
Iib2 0 ib2 20u
xzero in_p in_n mid mid zero_p zero_n ib0 vcc 0 outbuf
xplus in_p in_n high low plus_p plus_n ib1 vcc 0 outbuf
xminus in_p in_n low high minus_p minus_n ib2 vcc 0 outbuf
Cwire1 zero_p 0 150f
Cwire2 zero_n 0 150f
Cwire3 plus_p 0 150f
Cwire4 plus_n 0 150f
Cwire5 minus_p 0 150f
Cwire6 minus_n 0 150f

.control
tran 1p 5n 0 8.33p

* Check that out follows in, input high from 3.354 ns to 3.563 ns
let vzero = v(zero_p) - v(zero_n)
meas tran in_high find vzero at=3.5n
meas tran in_low find vzero at=3.71n
echo "out_in_high = $&in_high"
echo "out_in_low = $&in_low"

* Measure the output duty for each offset
foreach name zero plus minus
  let vout = v({$name}_p) - v({$name}_n)
  meas tran rise1 when vout=0 rise=1 td=3n
  meas tran fall1 when vout=0 fall=1 td=$&rise1
  meas tran rise2 when vout=0 rise=1 td=$&fall1
  let duty = (fall1 - rise1)/(rise2 - rise1)*100
  echo "duty_$name = $&duty"
end

meas tran supply avg i(vvcc) from=1n to=5n
let supply_ma = -supply*1e3/3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 36"
rusage trantime
.endc
.end
