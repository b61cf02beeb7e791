Duty integrator sense and range flags
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/dcccp.sp
.option method=trap noinit

* Power the cells
Vvcc vcc 0 {vdd}
Vvdd vdd 0 {vdd_logic}

* Drive clocks at 2.4 GHz with 55, 45, 75 and 25 percent duty
Vin55_p s55_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 189.2p 416.7p)
Vin55_n s55_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 189.2p 416.7p)
Vin45_p s45_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 147.5p 416.7p)
Vin45_n s45_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 147.5p 416.7p)
Vin75_p s75_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 272.5p 416.7p)
Vin75_n s75_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 272.5p 416.7p)
Vin25_p s25_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 64.2p 416.7p)
Vin25_n s25_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 64.2p 416.7p)
R55_p s55_p ck55_p 50
R55_n s55_n ck55_n 50
R45_p s45_p ck45_p 50
R45_n s45_n ck45_n 50
R75_p s75_p ck75_p 50
R75_n s75_n ck75_n 50
R25_p s25_p ck25_p 50
R25_n s25_n ck25_n 50

* Start every integrator from the middle of its range
.ic v(d55_p)=1.45 v(d55_n)=1.45 v(d45_p)=1.45 v(d45_n)=1.45
.ic v(d75_p)=1.45 v(d75_n)=1.45 v(d25_p)=1.45 v(d25_n)=1.45

Iib0 0 ib0 20u
Iib1 0 ib1 20u
Iib2 0 ib2 20u
Iib3 0 ib3 20u
x55 ck55_p ck55_n d55_p d55_n r55_hi r55_lo ib0 vcc vdd 0 dcccp
x45 ck45_p ck45_n d45_p d45_n r45_hi r45_lo ib1 vcc vdd 0 dcccp
x75 ck75_p ck75_n d75_p d75_n r75_hi r75_lo ib2 vcc vdd 0 dcccp
x25 ck25_p ck25_n d25_p d25_n r25_hi r25_lo ib3 vcc vdd 0 dcccp

.control
tran 1p 80n 0 8.33p

* Measure the slope in mV/ns from 5 to 15 ns
foreach name d55 d45
  let vd = v({$name}_p) - v({$name}_n)
  meas tran v_from find vd at=5n
  meas tran v_to find vd at=15n
  let slope = (v_to - v_from)*1e3/10
  echo "slope_$name = $&slope"
end

* Read the range flags
foreach name r75 r25
  meas tran flag_hi find v({$name}_hi) at=80n
  meas tran flag_lo find v({$name}_lo) at=80n
  echo "{$name}_hi = $&flag_hi"
  echo "{$name}_lo = $&flag_lo"
end

meas tran supply avg i(vvcc) from=1n to=80n
let supply_ma = -supply*1e3/4
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 768"
rusage trantime
.endc
.end
