* Behavioural clock buffer and divider
.subckt clkbuf iip iin qip qin ck0 ck90 ck180 ck270 ck4g ck2g vdd vss
B0 ck0 vss V = v(vdd)*(0.5+0.5*tanh((v(iip)-v(iin))/0.02))
B180 ck180 vss V = v(vdd)*(0.5-0.5*tanh((v(iip)-v(iin))/0.02))
B90 ck90 vss V = v(vdd)*(0.5+0.5*tanh((v(qip)-v(qin))/0.02))
B270 ck270 vss V = v(vdd)*(0.5-0.5*tanh((v(qip)-v(qin))/0.02))
Ain [ck180] [d180] bclk_adc
Adiv2 d180 d4 bclk_div2
Adiv4 d180 d2 bclk_div4
Aout [d4 d2] [ck4g ck2g] bclk_dac
.model bclk_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1p fall_delay=1p)
.model bclk_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=5p fall_delay=5p)
.model bclk_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=5p fall_delay=5p)
.model bclk_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends
