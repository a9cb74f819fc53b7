* Behavioural deserialiser: retime, align, shift and load
.subckt deser ap an bp bn cka ckb ckc ck4g ck2g w0 w1 w2 w3 w4 w5 w6 w7 vdd vss bfins=1 atrim=2.5f btrim=1f
Ain [ap bp cka ckb ckc ck2g] [da db dka dkb dkc dk2] bdeser_adc
Ara da dka NULL NULL ra nra bdeser_ff
Arb db dkb NULL NULL rb nrb bdeser_ff

* Stream a moves to the falling edge of cka, as in the transistor block. Without this step stream b
* reaches ckc half a period older than stream a, and every pair in the word comes out swapped.
Ainv dka dkab bdeser_inv
Ama ra dkab NULL NULL ma nma bdeser_ff

Aca ma dkc NULL NULL a3 na3 bdeser_ff
Acb rb dkc NULL NULL b3 nb3 bdeser_ff
Aa2 a3 dkc NULL NULL a2 na2 bdeser_ff
Aa1 a2 dkc NULL NULL a1 na1 bdeser_ff
Aa0 a1 dkc NULL NULL a0 na0 bdeser_ff
Ab2 b3 dkc NULL NULL b2 nb2 bdeser_ff
Ab1 b2 dkc NULL NULL b1 nb1 bdeser_ff
Ab0 b1 dkc NULL NULL b0 nb0 bdeser_ff
Aw0 a0 dk2 NULL NULL q0 nq0 bdeser_ff
Aw1 b0 dk2 NULL NULL q1 nq1 bdeser_ff
Aw2 a1 dk2 NULL NULL q2 nq2 bdeser_ff
Aw3 b1 dk2 NULL NULL q3 nq3 bdeser_ff
Aw4 a2 dk2 NULL NULL q4 nq4 bdeser_ff
Aw5 b2 dk2 NULL NULL q5 nq5 bdeser_ff
Aw6 a3 dk2 NULL NULL q6 nq6 bdeser_ff
Aw7 b3 dk2 NULL NULL q7 nq7 bdeser_ff
Aout [q0 q1 q2 q3 q4 q5 q6 q7] [w0 w1 w2 w3 w4 w5 w6 w7] bdeser_dac
.model bdeser_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1p fall_delay=1p)
.model bdeser_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bdeser_ff d_dff(clk_delay=15p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bdeser_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=8p t_fall=8p)
.ends
