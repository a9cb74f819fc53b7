* term: 100 ohm differential input termination with 4-bit trim, pads and ESD
.subckt term padp padn cm t0 t1 t2 t3 vdd vss

* pad metal and ESD clamps
* The card has no junction capacitance, so the clamps add only about 1 fF and the
* pad capacitor carries the rest of the 200 fF.
Cpadp padp vss {198f*cscale}
Cpadn padn vss {198f*cscale}
Nesdnp padp vss vss vss nmos_lvt l=20n nfin=48
Nesdpp padp vdd vdd vdd pmos_lvt l=20n nfin=48
Nesdnn padn vss vss vss nmos_lvt l=20n nfin=48
Nesdpn padn vdd vdd vdd pmos_lvt l=20n nfin=48

* common-mode divider, 0.45/0.7 of vdd
Rcmtop vdd cm {1786*rscale}
Rcmbot cm vss {3214*rscale}
Ccm cm vss {2p*cscale}

* fixed legs
Rbasep padp cm {62.5*rscale}
Rbasen padn cm {62.5*rscale}

* trim legs, binary weighted, 0.5 mS per LSB
* Switches sit on the cm side so that their capacitance hangs on a quiet node. pmos_slvt
* is about 10 kohm per fin at Vsg = 0.45 V, so each switch is a tenth of its leg.
Rtp0 padp tp0 {1792*rscale}
Rtp1 padp tp1 {896*rscale}
Rtp2 padp tp2 {448*rscale}
Rtp3 padp tp3 {224*rscale}
Rtn0 padn tn0 {1792*rscale}
Rtn1 padn tn1 {896*rscale}
Rtn2 padn tn2 {448*rscale}
Rtn3 padn tn3 {224*rscale}
Nswp0 tp0 tb0 cm vdd pmos_slvt l=20n nfin=48
Nswp1 tp1 tb1 cm vdd pmos_slvt l=20n nfin=96
Nswp2 tp2 tb2 cm vdd pmos_slvt l=20n nfin=192
Nswp3 tp3 tb3 cm vdd pmos_slvt l=20n nfin=384
Nswn0 tn0 tb0 cm vdd pmos_slvt l=20n nfin=48
Nswn1 tn1 tb1 cm vdd pmos_slvt l=20n nfin=96
Nswn2 tn2 tb2 cm vdd pmos_slvt l=20n nfin=192
Nswn3 tn3 tb3 cm vdd pmos_slvt l=20n nfin=384

* trim bit inverters
Ninvp0 tb0 t0 vdd vdd pmos_lvt l=20n nfin=2
Ninvn0 tb0 t0 vss vss nmos_lvt l=20n nfin=2
Ninvp1 tb1 t1 vdd vdd pmos_lvt l=20n nfin=2
Ninvn1 tb1 t1 vss vss nmos_lvt l=20n nfin=2
Ninvp2 tb2 t2 vdd vdd pmos_lvt l=20n nfin=2
Ninvn2 tb2 t2 vss vss nmos_lvt l=20n nfin=2
Ninvp3 tb3 t3 vdd vdd pmos_lvt l=20n nfin=2
Ninvn3 tb3 t3 vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_tp0 tp0 vss {cwire}
Cw_tp1 tp1 vss {cwire}
Cw_tp2 tp2 vss {cwire}
Cw_tp3 tp3 vss {cwire}
Cw_tn0 tn0 vss {cwire}
Cw_tn1 tn1 vss {cwire}
Cw_tn2 tn2 vss {cwire}
Cw_tn3 tn3 vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
.ends term
