* Behavioural slicer: ideal comparator and flip-flop
.subckt slicer inp inn clk outp outn vdd vss
Bd d vss V = 0.35 + 10*(v(inp)-v(inn))
Ain [d clk] [dd dclk] bslicer_adc
Aff dd dclk NULL NULL q qb bslicer_ff
Aout [q qb] [outp outn] bslicer_dac
.model bslicer_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1p fall_delay=1p)
.model bslicer_ff d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bslicer_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends
