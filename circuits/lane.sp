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
xlpf1 xp xn l1p l1n lt0 lt1 lt2 lt3 vbn vdd_lpf vss lpf rload=5.81k cload=153.5f cext=29.1f scale=1
xlpf2 xp xn l2p l2n lt0 lt1 lt2 lt3 vbn vdd_lpf vss lpf rload=1.5825k cload=24.55f cext=6.71f scale=2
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
xdese e0p e0n e1p e1n ck0 ck180 ck0 ck4g clk2g we0 we1 we2 we3 we4 we5 we6 we7 vdd_deser vss deser bfins=4 atrim=0 btrim=0

* Routes between blocks
* Each net carries the local estimate and its route from the floorplan (benches/routes.inc).
Cw_cm cm vss {cwire}
Cw_padp padp vss {cwire+route_padp}
Cw_padn padn vss {cwire+route_padn}
Cw_c1p c1p vss {cwire+route_c1p}
Cw_c1n c1n vss {cwire+route_c1n}
Cw_xp xp vss {cwire+route_xp}
Cw_xn xn vss {cwire+route_xn}
Cw_l1p l1p vss {cwire+route_l1p}
Cw_l1n l1n vss {cwire+route_l1n}
Cw_l2p l2p vss {cwire+route_l2p}
Cw_l2n l2n vss {cwire+route_l2n}
Cw_ip ip vss {cwire+route_ip}
Cw_in in vss {cwire+route_in}
Cw_qp qp vss {cwire+route_qp}
Cw_qn qn vss {cwire+route_qn}
Cw_pip pip vss {cwire+route_pip}
Cw_pin pin vss {cwire+route_pin}
Cw_pqp pqp vss {cwire+route_pqp}
Cw_pqn pqn vss {cwire+route_pqn}
Cw_ck0 ck0 vss {cwire+route_ck0}
Cw_ck90 ck90 vss {cwire+route_ck90}
Cw_ck180 ck180 vss {cwire+route_ck180}
Cw_ck270 ck270 vss {cwire+route_ck270}
Cw_ck4g ck4g vss {cwire+route_ck4g}
Cw_clk2g clk2g vss {cwire+route_clk2g}
Cw_d0p d0p vss {cwire+route_d0p}
Cw_d0n d0n vss {cwire+route_d0n}
Cw_d1p d1p vss {cwire+route_d1p}
Cw_d1n d1n vss {cwire+route_d1n}
Cw_e0p e0p vss {cwire+route_e0p}
Cw_e0n e0n vss {cwire+route_e0n}
Cw_e1p e1p vss {cwire+route_e1p}
Cw_e1n e1n vss {cwire+route_e1n}
Cw_wd0 wd0 vss {cwire+route_wd0}
Cw_wd1 wd1 vss {cwire+route_wd1}
Cw_wd2 wd2 vss {cwire+route_wd2}
Cw_wd3 wd3 vss {cwire+route_wd3}
Cw_wd4 wd4 vss {cwire+route_wd4}
Cw_wd5 wd5 vss {cwire+route_wd5}
Cw_wd6 wd6 vss {cwire+route_wd6}
Cw_wd7 wd7 vss {cwire+route_wd7}
Cw_we0 we0 vss {cwire+route_we0}
Cw_we1 we1 vss {cwire+route_we1}
Cw_we2 we2 vss {cwire+route_we2}
Cw_we3 we3 vss {cwire+route_we3}
Cw_we4 we4 vss {cwire+route_we4}
Cw_we5 we5 vss {cwire+route_we5}
Cw_we6 we6 vss {cwire+route_we6}
Cw_we7 we7 vss {cwire+route_we7}
Cw_vbn vbn vss {cwire+route_vbn}
.ends lane
