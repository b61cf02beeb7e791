Sampling receiver sense
.param vdd=2.5 vdd_logic=1.2
.include ../../../beh/pdrx.sp
.option method=trap noinit

* Power the cell and feed its bias
Vvcc vcc 0 {vdd}
Iib 0 ib 20u

* Drive the clock at 2.4 GHz, rising crossings at 20 ps + k 416.7 ps
Vck_p cks_p 0 PULSE({vdd-0.3} {vdd} 0 40p 40p 168.3p 416.7p)
Vck_n cks_n 0 PULSE({vdd} {vdd-0.3} 0 40p 40p 168.3p 416.7p)
Rck_p cks_p ck_p 50
Rck_n cks_n ck_n 50

* Change the data 100 ps after a rising clock edge, crossings at 953 ps and 2620 ps
Vd_p ds_p 0 PULSE({vdd-0.3} {vdd} 933.4p 40p 40p 1626.8p 3333.6p)
Vd_n ds_n 0 PULSE({vdd} {vdd-0.3} 933.4p 40p 40p 1626.8p 3333.6p)
Rd_p ds_p d_p 50
Rd_n ds_n d_n 50

xdut d_p d_n ck_p ck_n q_p q_n ib vcc 0 pdrx

.control
tran 1p 4n 0 8.33p
let vq = v(q_p) - v(q_n)

* Read q 300 ps after the rising edges around each data change
meas tran q_edge2 find vq at=1153.4p
meas tran q_edge3 find vq at=1570.1p
meas tran q_edge6 find vq at=2820.2p
meas tran q_edge7 find vq at=3236.9p
echo "q_edge2 = $&q_edge2"
echo "q_edge3 = $&q_edge3"
echo "q_edge6 = $&q_edge6"
echo "q_edge7 = $&q_edge7"

meas tran supply avg i(vvcc) from=1n to=4n
let supply_ma = -supply*1e3
echo "supply_ma = $&supply_ma"
echo "bus_cycles = 9.6"
rusage trantime
.endc
.end
