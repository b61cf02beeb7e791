Clock amplifier offset port and duty sensor
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/clkamp.sp
.option method=trap noinit

* Power the cells and set the offsets
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_logic}
Vmid mid 0 1.45
Vhigh high 0 1.55
Vlow low 0 1.35

* Drive clocks at 2.4 GHz with 50, 45, 55, 58 and 42 percent duty
Vin50_p s50_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 168.3p 416.7p)
Vin50_n s50_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 168.3p 416.7p)
Vin45_p s45_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 147.5p 416.7p)
Vin45_n s45_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 147.5p 416.7p)
Vin55_p s55_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 189.2p 416.7p)
Vin55_n s55_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 189.2p 416.7p)
Vin58_p s58_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 201.7p 416.7p)
Vin58_n s58_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 201.7p 416.7p)
Vin42_p s42_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 135.0p 416.7p)
Vin42_n s42_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 135.0p 416.7p)
R50_p s50_p in50_p 50
R50_n s50_n in50_n 50
R45_p s45_p in45_p 50
R45_n s45_n in45_n 50
R55_p s55_p in55_p 50
R55_n s55_n in55_n 50
R58_p s58_p in58_p 50
R58_n s58_n in58_n 50
R42_p s42_p in42_p 50
R42_n s42_n in42_n 50

* Set the offset port to zero, positive and negative
Iib0 0 ib0 20u
Iib1 0 ib1 20u
Iib2 0 ib2 20u
xzero in50_p in50_n mid mid zero_p zero_n zero_hi zero_lo ib0 vcc vdd 0 clkamp
xplus in50_p in50_n high low plus_p plus_n plus_hi plus_lo ib1 vcc vdd 0 clkamp
xminus in50_p in50_n low high minus_p minus_n minus_hi minus_lo ib2 vcc vdd 0 clkamp

* Sense four input duties
Iib3 0 ib3 20u
Iib4 0 ib4 20u
Iib5 0 ib5 20u
Iib6 0 ib6 20u
x45 in45_p in45_n mid mid o45_p o45_n d45_hi d45_lo ib3 vcc vdd 0 clkamp
x55 in55_p in55_n mid mid o55_p o55_n d55_hi d55_lo ib4 vcc vdd 0 clkamp
x58 in58_p in58_n mid mid o58_p o58_n d58_hi d58_lo ib5 vcc vdd 0 clkamp
x42 in42_p in42_n mid mid o42_p o42_n d42_hi d42_lo ib6 vcc vdd 0 clkamp

.control
tran 1p 60n 0 8.33p

* Check that out follows in, input high from 50.024 ns to 50.232 ns
let vzero = v(zero_p) - v(zero_n)
meas tran in_high find vzero at=50.17n
meas tran in_low find vzero at=50.38n
echo "out_in_high = $&in_high"
echo "out_in_low = $&in_low"

* Measure the output duty for each offset
let index = 0
foreach name zero plus minus
  let index = index + 1
  let vout = v({$name}_p) - v({$name}_n)
  meas tran rise1 when vout=0 rise=1 td=50n
  meas tran fall1 when vout=0 fall=1 td=$&rise1
  meas tran rise2 when vout=0 rise=1 td=$&fall1
  let duty = (fall1 - rise1)/(rise2 - rise1)*100
  echo "duty_$name = $&duty"
end

* Read the duty flags
let index = 0
foreach name d45 d55 d58 d42
  meas tran flag_hi find v({$name}_hi) at=60n
  meas tran flag_lo find v({$name}_lo) at=60n
  echo "{$name}_hi = $&flag_hi"
  echo "{$name}_lo = $&flag_lo"
end

meas tran supply avg i(vvcc) from=1n to=60n
let supply_ma = -supply*1e3/7
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 1008"
rusage trantime
.endc
.end
