* StrongARM slicer with set-reset output latch
.subckt slicer inp inn clk outp outn vdd vss

* clocked tail
Ntail tail clk vss vss nmos_slvt l=20n nfin=16 $ 16 fins: 25 ps clock to output at slow

* input pair
Ninp dn inp tail vss nmos_slvt l=20n nfin=12 $ 12 fins: 2.2 mV sigma each
Ninn dp inn tail vss nmos_slvt l=20n nfin=12

* cross-coupled inverters, an falls when inp wins and ap when inn wins
Nlatn an ap dn vss nmos_slvt l=20n nfin=8
Nlatp ap an dp vss nmos_slvt l=20n nfin=8
Nloadn an ap vdd vdd pmos_slvt l=20n nfin=4
Nloadp ap an vdd vdd pmos_slvt l=20n nfin=4

* precharge while clk is low
Npren an clk vdd vdd pmos_slvt l=20n nfin=2
Nprep ap clk vdd vdd pmos_slvt l=20n nfin=2
Nprdn dn clk vdd vdd pmos_slvt l=20n nfin=2 $ with 1 fin the unmismatched slicer read 0.56 mV at slow, wire = 2
Nprdp dp clk vdd vdd pmos_slvt l=20n nfin=2

* Both latch nodes drive only these inverters, so their load does not depend on the held
* decision. Driving the set devices straight from an and ap left 0.5 mV of decision memory.
Nbufnn anb an vss vss nmos_slvt l=20n nfin=2
Nbufnp anb an vdd vdd pmos_slvt l=20n nfin=4 $ skewed high: sees the falling node early
Nbufpn apb ap vss vss nmos_slvt l=20n nfin=2
Nbufpp apb ap vdd vdd pmos_slvt l=20n nfin=4
Ndrvnn ann anb vss vss nmos_slvt l=20n nfin=4 $ skewed low
Ndrvnp ann anb vdd vdd pmos_slvt l=20n nfin=2
Ndrvpn apn apb vss vss nmos_slvt l=20n nfin=4
Ndrvpp apn apb vdd vdd pmos_slvt l=20n nfin=2

* set-reset stage, the winning side sets its own output and clears the other one
Nsetp outp ann vdd vdd pmos_slvt l=20n nfin=6
Nclrp outp apb vss vss nmos_slvt l=20n nfin=6
Nsetn outn apn vdd vdd pmos_slvt l=20n nfin=6
Nclrn outn anb vss vss nmos_slvt l=20n nfin=6

* keeper, weak against the set-reset drivers
Nkeepnp outn outp vdd vdd pmos_slvt l=20n nfin=1
Nkeepnn outn outp vss vss nmos_slvt l=20n nfin=1
Nkeeppp outp outn vdd vdd pmos_slvt l=20n nfin=1
Nkeeppn outp outn vss vss nmos_slvt l=20n nfin=1

* wire loads
Cw_tail tail vss {cwire}
Cw_dn dn vss {cwire}
Cw_dp dp vss {cwire}
Cw_an an vss {cwire}
Cw_ap ap vss {cwire}
Cw_anb anb vss {cwire}
Cw_apb apb vss {cwire}
Cw_ann ann vss {cwire}
Cw_apn apn vss {cwire}
.ends slicer
