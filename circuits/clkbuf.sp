* LEPSA clock buffer: interpolator outputs to CMOS slicer clocks, and the shared divider

* Inverter of the unit port load, as the deserialiser's clock ports present it
.subckt clkbuf_unit a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends clkbuf_unit

* One differential interpolator output to two complementary CMOS clocks
.subckt clkbuf_chain inp inn outp outn vdd vss

* input preamplifiers
* Two mirror-loaded pairs with swapped inputs, DC coupled. The CMOS levels then cross where the
* differential input does, so neither a code step's short pulse nor a slow move of the
* interpolators' common mode is stored as an offset, as it was behind coupling capacitors.
Nap xpd inp tail vss nmos_slvt l=20n nfin=8
Nan xp inn tail vss nmos_slvt l=20n nfin=8
Nbp xn inp tail vss nmos_slvt l=20n nfin=8
Nbn xnd inn tail vss nmos_slvt l=20n nfin=8
Nla xpd xpd vdd vdd pmos_lvt l=20n nfin=8
Nlb xp xpd vdd vdd pmos_lvt l=20n nfin=8
Nlc xnd xnd vdd vdd pmos_lvt l=20n nfin=8
Nld xn xnd vdd vdd pmos_lvt l=20n nfin=8
Ntail tail vdd vss vss nmos_lvt l=20n nfin=16 $ no bias port, so the tail is a device at full gate drive

* gain stages
Nyp_n yp xp vss vss nmos_lvt l=20n nfin=2
Nyp_p yp xp vdd vdd pmos_lvt l=20n nfin=2
Nyn_n yn xn vss vss nmos_lvt l=20n nfin=2
Nyn_p yn xn vdd vdd pmos_lvt l=20n nfin=2
Nzp_n zp yp vss vss nmos_lvt l=20n nfin=2
Nzp_p zp yp vdd vdd pmos_lvt l=20n nfin=2
Nzn_n zn yn vss vss nmos_lvt l=20n nfin=2
Nzn_p zn yn vdd vdd pmos_lvt l=20n nfin=2
Nup_n up zp vss vss nmos_lvt l=20n nfin=4
Nup_p up zp vdd vdd pmos_lvt l=20n nfin=4
Nun_n un zn vss vss nmos_lvt l=20n nfin=4
Nun_p un zn vdd vdd pmos_lvt l=20n nfin=4

* cross-coupled inverters pull the two sides into antiphase, which also cancels rise and fall skew
Nkyp_n yn yp vss vss nmos_lvt l=20n nfin=1
Nkyp_p yn yp vdd vdd pmos_lvt l=20n nfin=1
Nkyn_n yp yn vss vss nmos_lvt l=20n nfin=1
Nkyn_p yp yn vdd vdd pmos_lvt l=20n nfin=1
Nkzp_n zn zp vss vss nmos_lvt l=20n nfin=1
Nkzp_p zn zp vdd vdd pmos_lvt l=20n nfin=1
Nkzn_n zp zn vss vss nmos_lvt l=20n nfin=1
Nkzn_p zp zn vdd vdd pmos_lvt l=20n nfin=1
Nkup_n un up vss vss nmos_lvt l=20n nfin=2
Nkup_p un up vdd vdd pmos_lvt l=20n nfin=2
Nkun_n up un vss vss nmos_lvt l=20n nfin=2
Nkun_p up un vdd vdd pmos_lvt l=20n nfin=2

* output drivers
Nop_n outp up vss vss nmos_lvt l=20n nfin=8
Nop_p outp up vdd vdd pmos_lvt l=20n nfin=9 $ with 8 the rise lagged under the routes, 4.3 % duty error at slow, wire = 2
Non_n outn un vss vss nmos_lvt l=20n nfin=8
Non_p outn un vdd vdd pmos_lvt l=20n nfin=9

Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_xpd xpd vss {cwire}
Cw_xnd xnd vss {cwire}
Cw_tail tail vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_up up vss {cwire}
Cw_un un vss {cwire}
.ends clkbuf_chain

* Static master-slave flip-flop, takes d on the rising edge of c
.subckt clkbuf_ff d c cb q vdd vss

* master, open while c is low
Nmtn d cb m vss nmos_lvt l=20n nfin=2
Nmtp d c m vdd pmos_lvt l=20n nfin=2
Nmin mb m vss vss nmos_lvt l=20n nfin=2
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2
Nmkn1 m c mkn vss nmos_lvt l=20n nfin=1
Nmkn2 mkn mb vss vss nmos_lvt l=20n nfin=1
Nmkp1 m cb mkp vdd pmos_lvt l=20n nfin=1
Nmkp2 mkp mb vdd vdd pmos_lvt l=20n nfin=1

* slave, open while c is high
Nstn mb c s vss nmos_lvt l=20n nfin=2
Nstp mb cb s vdd pmos_lvt l=20n nfin=2
Nsin q s vss vss nmos_lvt l=20n nfin=2
Nsip q s vdd vdd pmos_lvt l=20n nfin=2
Nskn1 s cb skn vss nmos_lvt l=20n nfin=1
Nskn2 skn q vss vss nmos_lvt l=20n nfin=1
Nskp1 s c skp vdd pmos_lvt l=20n nfin=1
Nskp2 skp q vdd vdd pmos_lvt l=20n nfin=1

Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_s s vss {cwire}
Cw_skn skn vss {cwire}
Cw_skp skp vss {cwire}
.ends clkbuf_ff

* Divide by two: the inverted output is fed back, so every state toggles and no reset is needed
.subckt clkbuf_div ck out vdd vss
Xclk ck cb vdd vss clkbuf_unit
Ncn c cb vss vss nmos_lvt l=20n nfin=4
Ncp c cb vdd vdd pmos_lvt l=20n nfin=4
Xff out c cb q vdd vss clkbuf_ff
Non out q vss vss nmos_lvt l=20n nfin=6
Nop out q vdd vdd pmos_lvt l=20n nfin=6
Cw_cb cb vss {cwire}
Cw_c c vss {cwire}
Cw_q q vss {cwire}
.ends clkbuf_div

.subckt clkbuf iip iin qip qin ck0 ck90 ck180 ck270 ck4g ck2g vdd vss

* CML to CMOS
Xi iip iin ck0 ck180 vdd vss clkbuf_chain
Xq qip qin ck90 ck270 vdd vss clkbuf_chain

* 8 GHz / 2 on ck90, then / 2 on the falling edge of ck4g
* ck90 rather than ck180 because the divider and the deserialiser's local buffer add about 20 ps, which puts
* ck4g near the middle of the data launched on ck0.
Xdiv4 ck90 ck4g vdd vss clkbuf_div
Xck4inv ck4g ck4gb vdd vss clkbuf_unit
Xdiv2 ck4gb ck2g vdd vss clkbuf_div

* Dummy port loads: with the divider and both deserialisers, every phase drives a slicer, one retiming
* flip-flop and three units
Xd90a ck90 d90a vdd vss clkbuf_unit
Xd180a ck180 d180a vdd vss clkbuf_unit
Xd180b ck180 d180b vdd vss clkbuf_unit
Xd270a ck270 d270a vdd vss clkbuf_unit
Xd270b ck270 d270b vdd vss clkbuf_unit

Cw_ck4gb ck4gb vss {cwire}
Cw_d90a d90a vss {cwire}
Cw_d180a d180a vss {cwire}
Cw_d180b d180b vss {cwire}
Cw_d270a d270a vss {cwire}
Cw_d270b d270b vss {cwire}
.ends clkbuf
