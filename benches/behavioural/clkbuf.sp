* Behavioural clock buffer and divider
.subckt clkbuf iip iin qip qin ck0 ck90 ck180 ck270 ck4g ck2g vdd vss
B0 ck0 vss V = v(vdd)*(0.5+0.5*tanh((v(iip)-v(iin))/0.02))
B180 ck180 vss V = v(vdd)*(0.5-0.5*tanh((v(iip)-v(iin))/0.02))
B90 ck90 vss V = v(vdd)*(0.5+0.5*tanh((v(qip)-v(qin))/0.02))
B270 ck270 vss V = v(vdd)*(0.5-0.5*tanh((v(qip)-v(qin))/0.02))

* 8 GHz / 2 on ck90, then / 2 on the falling edge of ck4g, as in the transistor block
* The transistor deserialiser loads its words on ck2g while ck4g is steady. Dividing both from one
* phase puts every ck2g edge on a rising ck4g edge and races its 4 GHz stages. The 20 ps divider
* delay is near the transistor one at typical, about 21 ps from ck90 to ck4g and 24 ps on to ck2g.
Ain [ck90] [d90] bclk_adc
Adiv4 d90 d4 bclk_div
Ainv d4 d4b bclk_inv
Adiv2 d4b d2 bclk_div
Aout [d4 d2] [ck4g ck2g] bclk_dac

.model bclk_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1p fall_delay=1p)
.model bclk_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model bclk_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bclk_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends
