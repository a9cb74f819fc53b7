* Board channel: one 4.75 ps section of the host trace, both sides
.subckt channel_section inp inn outp outn

* Each side is a 50 ohm stripline, 0.712 mm long at an effective Dk of 4.0 (3 mil wide, half-ounce
* rough foil, FR4 with a loss tangent of 0.025). The lumped delay is 4.75 ps at 8 GHz, so the
* ladder's own cutoff (about 67 GHz) stays far above the 20 GHz band of interest.

* external inductance and DC resistance
.param l_external=232p r_dc=9.04m

* skin effect: series R-L pairs at 80 MHz, 1 GHz and 10 GHz, weighted for R ~ sqrt(f), 221 ohm/m at 1 GHz
.param r_skin1=74.4m l_skin1=148p
.param r_skin2=156m  l_skin2=24.8p
.param r_skin3=545m  l_skin3=8.67p

* line capacitance at 8 GHz
.param c_line=91.7f

* dielectric loss: shunt R-C branches at 136 MHz, 1.41 GHz and 14.7 GHz, weighted for G ~ f
.param r_dielectric1=280k  c_dielectric1=4.18f
.param r_dielectric2=33.4k c_dielectric2=3.38f
.param r_dielectric3=2.59k c_dielectric3=4.18f

* positive side
Lext_p inp p_ext {l_external}
Rdc_p p_ext p_skin0 {r_dc}
Rskin1_p p_skin0 p_skin1 {r_skin1}
Lskin1_p p_skin0 p_skin1 {l_skin1}
Rskin2_p p_skin1 p_skin2 {r_skin2}
Lskin2_p p_skin1 p_skin2 {l_skin2}
Rskin3_p p_skin2 outp {r_skin3}
Lskin3_p p_skin2 outp {l_skin3}
Cline_p outp 0 {c_line}
Rdiel1_p outp p_diel1 {r_dielectric1}
Cdiel1_p p_diel1 0 {c_dielectric1}
Rdiel2_p outp p_diel2 {r_dielectric2}
Cdiel2_p p_diel2 0 {c_dielectric2}
Rdiel3_p outp p_diel3 {r_dielectric3}
Cdiel3_p p_diel3 0 {c_dielectric3}

* negative side
Lext_n inn n_ext {l_external}
Rdc_n n_ext n_skin0 {r_dc}
Rskin1_n n_skin0 n_skin1 {r_skin1}
Lskin1_n n_skin0 n_skin1 {l_skin1}
Rskin2_n n_skin1 n_skin2 {r_skin2}
Lskin2_n n_skin1 n_skin2 {l_skin2}
Rskin3_n n_skin2 outn {r_skin3}
Lskin3_n n_skin2 outn {l_skin3}
Cline_n outn 0 {c_line}
Rdiel1_n outn n_diel1 {r_dielectric1}
Cdiel1_n n_diel1 0 {c_dielectric1}
Rdiel2_n outn n_diel2 {r_dielectric2}
Cdiel2_n n_diel2 0 {c_dielectric2}
Rdiel3_n outn n_diel3 {r_dielectric3}
Cdiel3_n n_diel3 0 {c_dielectric3}
.ends channel_section

* ten sections, 7.12 mm
.subckt channel_ten inp inn outp outn
X1 inp inn p1 n1 channel_section
X2 p1 n1 p2 n2 channel_section
X3 p2 n2 p3 n3 channel_section
X4 p3 n3 p4 n4 channel_section
X5 p4 n4 p5 n5 channel_section
X6 p5 n5 p6 n6 channel_section
X7 p6 n6 p7 n7 channel_section
X8 p7 n7 p8 n8 channel_section
X9 p8 n8 p9 n9 channel_section
X10 p9 n9 outp outn channel_section
.ends channel_ten
