* tspc16: divide by 16 from a 1.2 GHz clock

.option method=trap
.param tin = {1/1.2g}

* supply, ramped so the divider powers up with the clock running
vdd vdd 0 pwl(0 0 10n {vdd_logic})

* 1.2 GHz clock from the converter, 40 ps edges
vclk src 0 pulse(0 {vdd_logic} 0.2n 40p 40p {tin/2 - 40p} {tin})
rsrc src in 200

xdut in out vdd 0 tspc16

* logic clock input and wire, estimated
xload out 0 cparasitic C=20f

.control
echo "tspc16: 150 ns transient at 1.2 GHz"
tran 16p 150n

* count six output periods after the power-up
meas tran vdd_end avg v(vdd) from=140n to=150n
let half = 0.5 * vdd_end
meas tran t_first when v(out)=$&half rise=1 from=50n
meas tran t_last when v(out)=$&half rise=7 from=50n
meas tran t_rise_last when v(out)=$&half rise=6 from=50n
meas tran t_in_first when v(in)=$&half rise=1 from=$&t_first
meas tran t_in_last when v(in)=$&half rise=96 from=$&t_first
meas tran t_fall_first when v(out)=$&half fall=1 from=$&t_first
meas tran t_fall_last when v(out)=$&half fall=6 from=$&t_first
meas tran i_supply avg i(vdd) from=$&t_first to=$&t_last

* average the first and sixth periods
let period = (t_last - t_first) / 6
let ratio = period * 95 / (t_in_last - t_in_first)
let high_time = (t_fall_first + t_fall_last - t_first - t_rise_last) / 2
let duty_pct = 100 * high_time / period
let idd_ma = -1e3 * i_supply
echo "ratio = $&ratio"
echo "duty_pct = $&duty_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
