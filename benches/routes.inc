* Route loads between the lane's blocks, written by lepsa/floorplan.py (make floorplan); do not edit
.param route_padp='0.294f*wire*cscale' $ M7, 2.0 um
.param route_padn='0.294f*wire*cscale' $ M7, 2.0 um
.param route_c1p='1.705f*wire*cscale' $ M4, 9.0 um
.param route_c1n='1.705f*wire*cscale' $ M4, 9.0 um
.param route_xp='3.607f*wire*cscale' $ M4, 19.0 um
.param route_xn='3.607f*wire*cscale' $ M4, 19.0 um
.param route_l1p='1.515f*wire*cscale' $ M4, 8.0 um
.param route_l1n='1.515f*wire*cscale' $ M4, 8.0 um
.param route_l2p='0.189f*wire*cscale' $ M4, 1.0 um
.param route_l2n='0.189f*wire*cscale' $ M4, 1.0 um
.param route_ip='3.747f*wire*cscale' $ M7, 25.5 um
.param route_in='3.747f*wire*cscale' $ M7, 25.5 um
.param route_qp='3.747f*wire*cscale' $ M7, 25.5 um
.param route_qn='3.747f*wire*cscale' $ M7, 25.5 um
.param route_pip='1.062f*wire*cscale' $ M5, 6.2 um
.param route_pin='1.062f*wire*cscale' $ M5, 6.2 um
.param route_pqp='1.062f*wire*cscale' $ M5, 6.2 um
.param route_pqn='1.062f*wire*cscale' $ M5, 6.2 um
.param route_ck0='2.781f*wire*cscale' $ M6, 15.8 um
.param route_ck90='2.781f*wire*cscale' $ M6, 15.8 um
.param route_ck180='2.781f*wire*cscale' $ M6, 15.8 um
.param route_ck270='2.781f*wire*cscale' $ M6, 15.8 um
.param route_ck4g='2.462f*wire*cscale' $ M6, 14.0 um
.param route_clk2g='3.724f*wire*cscale' $ M6, 21.1 um
.param route_d0p='0.423f*wire*cscale' $ M3, 2.8 um
.param route_d0n='0.423f*wire*cscale' $ M3, 2.8 um
.param route_d1p='0.762f*wire*cscale' $ M3, 4.9 um
.param route_d1n='0.762f*wire*cscale' $ M3, 4.9 um
.param route_e0p='0.698f*wire*cscale' $ M3, 4.5 um
.param route_e0n='0.698f*wire*cscale' $ M3, 4.5 um
.param route_e1p='0.423f*wire*cscale' $ M3, 2.8 um
.param route_e1n='0.423f*wire*cscale' $ M3, 2.8 um
.param route_wd0='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd1='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd2='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd3='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd4='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd5='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd6='0.910f*wire*cscale' $ M4, 4.8 um
.param route_wd7='0.910f*wire*cscale' $ M4, 4.8 um
.param route_we0='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we1='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we2='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we3='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we4='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we5='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we6='0.868f*wire*cscale' $ M4, 4.6 um
.param route_we7='0.868f*wire*cscale' $ M4, 4.6 um
.param route_vbn='15.760f*wire*cscale' $ M5, 91.8 um
