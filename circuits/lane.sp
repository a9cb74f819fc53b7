* LEPSA lane: one receiver slice from the pads to the deserialised words
.subckt lane padp padn ip in qp qn
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14
+ tt0 tt1 tt2 tt3 lt0 lt1 lt2 lt3
+ pis0 pis1 pis2 pis3 pis4 pis5 pis6 pis7 pis8 pis9 pis10 pis11 pis12 pis13 pis14 pis15 pis16 pis17 pis18 pis19 pis20 pis21 pis22 pis23 pis24 pis25 pis26 pis27 pis28 pis29 pis30 pis31
+ pqs0 pqs1 pqs2 pqs3 pqs4 pqs5 pqs6 pqs7 pqs8 pqs9 pqs10 pqs11 pqs12 pqs13 pqs14 pqs15 pqs16 pqs17 pqs18 pqs19 pqs20 pqs21 pqs22 pqs23 pqs24 pqs25 pqs26 pqs27 pqs28 pqs29 pqs30 pqs31
+ strobe az r0 r1 r2 r3 r4 r5 r6
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ we0 we1 we2 we3 we4 we5 we6 we7
+ clk2g up
+ vdd_term vdd_ctle vdd_lpf vdd_pcmp vdd_slicer vdd_pi vdd_clkbuf vdd_deser vdd_bias vss

* Bias
xbias vbn vdd_bias vss bias

* Termination and equaliser
xterm padp padn cm tt0 tt1 tt2 tt3 vdd_term vss term
xctle1 padp padn c1p c1n b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vbn vdd_ctle vss ctle_stage
xctle2 c1p c1n xp xn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vbn vdd_ctle vss ctle_stage

* Spectral balancing
xlpf1 xp xn l1p l1n lt0 lt1 lt2 lt3 vbn vdd_lpf vss lpf rload=5.81k cload=153.5f cext=26.6f
xlpf2 xp xn l2p l2n lt0 lt1 lt2 lt3 vbn vdd_lpf vss lpf rload=3.165k cload=12f cext=6.2f
xpcmp l1p l1n l2p l2n strobe az r0 r1 r2 r3 r4 r5 r6 up vbn vdd_pcmp vss powcmp

* Clocks
xpii ip in qp qn pip pin pis0 pis1 pis2 pis3 pis4 pis5 pis6 pis7 pis8 pis9 pis10 pis11 pis12 pis13 pis14 pis15 pis16 pis17 pis18 pis19 pis20 pis21 pis22 pis23 pis24 pis25 pis26 pis27 pis28 pis29 pis30 pis31 vbn vdd_pi vss pi
xpiq ip in qp qn pqp pqn pqs0 pqs1 pqs2 pqs3 pqs4 pqs5 pqs6 pqs7 pqs8 pqs9 pqs10 pqs11 pqs12 pqs13 pqs14 pqs15 pqs16 pqs17 pqs18 pqs19 pqs20 pqs21 pqs22 pqs23 pqs24 pqs25 pqs26 pqs27 pqs28 pqs29 pqs30 pqs31 vbn vdd_pi vss pi
xclk pip pin pqp pqn ck0 ck90 ck180 ck270 ck4g clk2g vdd_clkbuf vss clkbuf

* Slicers
xd0 xp xn ck0 d0p d0n vdd_slicer vss slicer
xe0 xp xn ck90 e0p e0n vdd_slicer vss slicer
xd1 xp xn ck180 d1p d1n vdd_slicer vss slicer
xe1 xp xn ck270 e1p e1n vdd_slicer vss slicer

* Deserialisers
xdesd d0p d0n d1p d1n ck270 ck90 ck0 ck4g clk2g wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 vdd_deser vss deser
xdese e0p e0n e1p e1n ck0 ck180 ck0 ck4g clk2g we0 we1 we2 we3 we4 we5 we6 we7 vdd_deser vss deser

* Routes between blocks
Cw_cm cm vss {cwire}
Cw_c1p c1p vss {cwire}
Cw_c1n c1n vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_l1p l1p vss {cwire}
Cw_l1n l1n vss {cwire}
Cw_l2p l2p vss {cwire}
Cw_l2n l2n vss {cwire}
Cw_pip pip vss {cwire}
Cw_pin pin vss {cwire}
Cw_pqp pqp vss {cwire}
Cw_pqn pqn vss {cwire}
Cw_ck0 ck0 vss {cwire}
Cw_ck90 ck90 vss {cwire}
Cw_ck180 ck180 vss {cwire}
Cw_ck270 ck270 vss {cwire}
Cw_ck4g ck4g vss {cwire}
Cw_clk2g clk2g vss {cwire}
Cw_d0p d0p vss {cwire}
Cw_d0n d0n vss {cwire}
Cw_d1p d1p vss {cwire}
Cw_d1n d1n vss {cwire}
Cw_e0p e0p vss {cwire}
Cw_e0n e0n vss {cwire}
Cw_e1p e1p vss {cwire}
Cw_e1n e1n vss {cwire}
Cw_vbn vbn vss {cwire}
.ends lane
