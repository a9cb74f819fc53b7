* LEPSA 1:8 deserialiser, two half-rate slicer streams to an 8-bit word at 2 GHz

* Unit port load, the inverted clock of a port
.subckt deser_unit ck cb vdd vss
Nn cb ck vss vss nmos_lvt l=20n nfin=2
Np cb ck vdd vdd pmos_lvt l=20n nfin=2
.ends deser_unit

* Delay of two small inverters
.subckt deser_delay a y vdd vss fins=1
Nan ab a vss vss nmos_lvt l=20n nfin={fins}
Nap ab a vdd vdd pmos_lvt l=20n nfin={fins}
Nyn y ab vss vss nmos_lvt l=20n nfin={fins}
Nyp y ab vdd vdd pmos_lvt l=20n nfin={fins}
Cw_ab ab vss {cwire}
.ends deser_delay

* Local clock buffer, c follows the port and cb is its complement
.subckt deser_clk ck c cb vdd vss
Nbn cb ck vss vss nmos_lvt l=20n nfin=2 $ the unit port load that clkbuf replicates
Nbp cb ck vdd vdd pmos_lvt l=20n nfin=2
Ndn c cb vss vss nmos_lvt l=20n nfin=4
Ndp c cb vdd vdd pmos_lvt l=20n nfin=4
.ends deser_clk

* Static master-slave flip-flop, takes d on the rising edge of c
* Static rather than TSPC, so no node leaks away at 125 C and the words hold while the clocks stop.
.subckt deser_ff d c cb q vdd vss

* master, open while c is low
Nmtn d cb m vss nmos_lvt l=20n nfin=2
Nmtp d c m vdd pmos_lvt l=20n nfin=2
Nmin mb m vss vss nmos_lvt l=20n nfin=2
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2
Nmkn1 m c mkn vss nmos_lvt l=20n nfin=1 $ keepers are single fins so the open gate always wins
Nmkn2 mkn mb vss vss nmos_lvt l=20n nfin=1
Nmkp1 m cb mkp vdd pmos_lvt l=20n nfin=1
Nmkp2 mkp mb vdd vdd pmos_lvt l=20n nfin=1

* slave, open while c is high
Nstn mb c s vss nmos_lvt l=20n nfin=2
Nstp mb cb s vdd pmos_lvt l=20n nfin=2
Nsin q s vss vss nmos_lvt l=20n nfin=3 $ 3 fins: a half-period step at slow, wire = 2 kept 39.8 ps of setup with 2
Nsip q s vdd vdd pmos_lvt l=20n nfin=3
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
.ends deser_ff

* Flip-flop with a differential input, so both slicer outputs see the same load
.subckt deser_ffd dp dn c cb q vdd vss

* master, open while c is low, regenerates while c is high
Nmtpn dp cb m vss nmos_lvt l=20n nfin=2
Nmtpp dp c m vdd pmos_lvt l=20n nfin=2
Nmtnn dn cb mb vss nmos_lvt l=20n nfin=2
Nmtnp dn c mb vdd pmos_lvt l=20n nfin=2
Nmkn1 m c mkn vss nmos_lvt l=20n nfin=1
Nmkn2 mkn mb vss vss nmos_lvt l=20n nfin=1
Nmkp1 m cb mkp vdd pmos_lvt l=20n nfin=1
Nmkp2 mkp mb vdd vdd pmos_lvt l=20n nfin=1
Nmkbn1 mb c mkbn vss nmos_lvt l=20n nfin=1
Nmkbn2 mkbn m vss vss nmos_lvt l=20n nfin=1
Nmkbp1 mb cb mkbp vdd pmos_lvt l=20n nfin=1
Nmkbp2 mkbp m vdd vdd pmos_lvt l=20n nfin=1

* buffers, one of them a dummy to keep m and mb balanced
Nxn x m vss vss nmos_lvt l=20n nfin=2
Nxp x m vdd vdd pmos_lvt l=20n nfin=2
Nxbn xb mb vss vss nmos_lvt l=20n nfin=2
Nxbp xb mb vdd vdd pmos_lvt l=20n nfin=2

* slave, open while c is high
Nstn x c s vss nmos_lvt l=20n nfin=2
Nstp x cb s vdd pmos_lvt l=20n nfin=2
Nsin q s vss vss nmos_lvt l=20n nfin=3 $ 3 fins: a half-period step at slow, wire = 2 kept 39.8 ps of setup with 2
Nsip q s vdd vdd pmos_lvt l=20n nfin=3
Nskn1 s cb skn vss nmos_lvt l=20n nfin=1
Nskn2 skn q vss vss nmos_lvt l=20n nfin=1
Nskp1 s c skp vdd pmos_lvt l=20n nfin=1
Nskp2 skp q vdd vdd pmos_lvt l=20n nfin=1

Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_mkbn mkbn vss {cwire}
Cw_mkbp mkbp vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_s s vss {cwire}
Cw_skn skn vss {cwire}
Cw_skp skp vss {cwire}
.ends deser_ffd

.subckt deser ap an bp bn cka ckb ckc ck4g ck2g w0 w1 w2 w3 w4 w5 w6 w7 vdd vss bfins=1 atrim=2.5f btrim=1f

* local clock buffers
* The retiming flip-flops take c straight from cka and ckb, so a fast slicer decision still leaves hold time.
Xcka cka ca cab vdd vss deser_clk
Xckb ckb cbb vdd vss deser_unit
Xckc ckc cc ccb vdd vss deser_clk
Xck4 ck4g c4 c4b vdd vss deser_clk
Xck2 ck2g c2 c2b vdd vss deser_clk

* retiming, each stream 270 degrees after its own sampling clock
Xra ap an cka cab a1 vdd vss deser_ffd
Xrb bp bn ckb cbb b1 vdd vss deser_ffd

* stream a moves to the falling edge of cka, where it meets stream b
Xa2 a1 cab ca a2 vdd vss deser_ff

* both streams onto ckc
* The same step is 93.75 ps in the data instance and 62.5 ps in the edge instance, and the launch
* delays are gates, which take about twice as long at slow as at fast. So the data instance is sized
* for its hold at fast and the edge instance (bfins = 4, atrim = btrim = 0 in the lane) for its setup
* at slow; one delay for both left the edge setup at 31 ps at slow with wire = 2.
Cda a2 vss {atrim*cscale} $ 2.5 fF in the data instance: 0.5 fF left 40.4 ps of hold at fast
Xdb b1 b1d vdd vss deser_delay fins={bfins}
Cdb b1d vss {btrim*cscale} $ 1 fF in the data instance: without it the hold at fast was 38.8 ps
Xa3 a2 cc ccb a3 vdd vss deser_ff
Xb3 b1d cc ccb b3 vdd vss deser_ff

* 1:2 at 4 GHz; the falling-edge half is taken again on the rising edge
* ck4g comes from clkbuf's divider, which lags ck0 by more as its load grows, so a3 and b3 reach the
* 4 GHz stage through delay cells; without them the hold there was 36.5 ps at slow with wire = 2.
Xda a3 a3d vdd vss deser_delay fins=2 $ 2 fins: with 1 the setup at c4b was 39.9 ps at fast
Xdb3 b3 b3d vdd vss deser_delay fins=2
Xea a3d c4 c4b ea vdd vss deser_ff
Xeb b3d c4 c4b eb vdd vss deser_ff
Xoa a3d c4b c4 oa vdd vss deser_ff
Xob b3d c4b c4 ob vdd vss deser_ff
Xpa oa c4 c4b pa vdd vss deser_ff
Xpb ob c4 c4b pb vdd vss deser_ff

* 2:4 at 2 GHz, the same way; pa and pb hold the older pair
Xw4 pa c2 c2b w4 vdd vss deser_ff
Xw5 pb c2 c2b w5 vdd vss deser_ff
Xw6 ea c2 c2b w6 vdd vss deser_ff
Xw7 eb c2 c2b w7 vdd vss deser_ff
Xna pa c2b c2 na vdd vss deser_ff
Xnb pb c2b c2 nb vdd vss deser_ff
Xnc ea c2b c2 nc vdd vss deser_ff
Xnd eb c2b c2 nd vdd vss deser_ff
Xw0 na c2 c2b w0 vdd vss deser_ff
Xw1 nb c2 c2b w1 vdd vss deser_ff
Xw2 nc c2 c2b w2 vdd vss deser_ff
Xw3 nd c2 c2b w3 vdd vss deser_ff

Cw_ca ca vss {cwire}
Cw_cab cab vss {cwire}
Cw_cbb cbb vss {cwire}
Cw_cc cc vss {cwire}
Cw_ccb ccb vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_c4b c4b vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b1d b1d vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_a3d a3d vss {cwire}
Cw_b3d b3d vss {cwire}
Cw_ea ea vss {cwire}
Cw_eb eb vss {cwire}
Cw_oa oa vss {cwire}
Cw_ob ob vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_na na vss {cwire}
Cw_nb nb vss {cwire}
Cw_nc nc vss {cwire}
Cw_nd nd vss {cwire}
.ends deser
