* Behavioural divide-by-16
.subckt tspc16 in out vdd gnd

* Convert the input at half of vdd
Bnormal normal gnd V=v(in,gnd)/max(v(vdd,gnd),0.1)
Aconvert [normal] [clock] tspc16_adc
.model tspc16_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Divide with the delay of four stages
Adivide clock divided tspc16_div
.model tspc16_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=200p fall_delay=200p)

* Return to the analog side
Aoutput [divided] [level] tspc16_dac
.model tspc16_dac dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
Bout out_drive gnd V=v(vdd,gnd)*v(level)
Rout out_drive out 1k
Cout out gnd 14f

* Draw the supply current
Isupply vdd gnd 0.8m

.ends tspc16
