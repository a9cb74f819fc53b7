* ctle_stage: resistor-loaded CTLE stage with switched RC degeneration and partial positive feedback
.subckt ctle_stage inp inn outp outn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vbn vdd vss

* input pair
* Wide slvt devices run near 1.9 uA per fin at tt, so the sources sit high enough
* to keep the tails out of triode at slow.
Nip outn inp sp vss nmos_slvt l=20n nfin=640
Nin outp inn sn vss nmos_slvt l=20n nfin=640

* neutralisation
* Each input also couples to the output of its own sign, which cancels most of the
* Miller capacitance that ctle1 would put on the pads. The pair's Cgd is 7.25, 6.85 and
* 7.68 fF at tt, slow and fast while these capacitors follow cscale, so 5.2 fF covers
* 72 % of Cgd at tt, 87 % at slow and 58 % at fast. Full cancellation is avoided.
Cnp inp outp {5.2f*cscale}
Cnn inn outn {5.2f*cscale}

* loads
Rlp vdd outp {207*rscale}
Rln vdd outn {207*rscale}

* split tails, 50 units each
Ntp sp vbn vss vss nmos_lvt l=20n nfin=200
Ntn sn vbn vss vss nmos_lvt l=20n nfin=200

* degeneration resistor
* 700 ohm trades DC gain for linear range: each source follows its gate at DC, and
* the tail on the low side leaves saturation once the input passes about 0.2 Vppd.
Rdeg sp sn {700*rscale}

* partial positive feedback, 1-unit tail
Nxp outp outn sx vss nmos_slvt l=20n nfin=12
Nxn outn outp sx vss nmos_slvt l=20n nfin=12
Ntx sx vbn vss vss nmos_lvt l=20n nfin=4

* degeneration capacitor legs, one per thermometer bit
* The legs are 1.8 times the sizes that gave even dB steps at 8 GHz. That moves the
* zero down far enough that the balance point at ratio 6.8 lies near code 9 at tt
* on the 16 dB channel and stays inside codes 4 to 12 on both channels at every
* corner. Each switch has about 2 fins per fF, so its on-resistance costs under 3 ps.
Cdp0 sp cp0 {31.9f*cscale}
Cdn0 sn cn0 {31.9f*cscale}
Nswp0 cp0 b0 vss vss nmos_lvt l=20n nfin=64
Nswn0 cn0 b0 vss vss nmos_lvt l=20n nfin=64
Cdp1 sp cp1 {24.3f*cscale}
Cdn1 sn cn1 {24.3f*cscale}
Nswp1 cp1 b1 vss vss nmos_lvt l=20n nfin=48
Nswn1 cn1 b1 vss vss nmos_lvt l=20n nfin=48
Cdp2 sp cp2 {22.0f*cscale}
Cdn2 sn cn2 {22.0f*cscale}
Nswp2 cp2 b2 vss vss nmos_lvt l=20n nfin=44
Nswn2 cn2 b2 vss vss nmos_lvt l=20n nfin=44
Cdp3 sp cp3 {21.4f*cscale}
Cdn3 sn cn3 {21.4f*cscale}
Nswp3 cp3 b3 vss vss nmos_lvt l=20n nfin=42
Nswn3 cn3 b3 vss vss nmos_lvt l=20n nfin=42
Cdp4 sp cp4 {21.4f*cscale}
Cdn4 sn cn4 {21.4f*cscale}
Nswp4 cp4 b4 vss vss nmos_lvt l=20n nfin=42
Nswn4 cn4 b4 vss vss nmos_lvt l=20n nfin=42
Cdp5 sp cp5 {22.1f*cscale}
Cdn5 sn cn5 {22.1f*cscale}
Nswp5 cp5 b5 vss vss nmos_lvt l=20n nfin=44
Nswn5 cn5 b5 vss vss nmos_lvt l=20n nfin=44
Cdp6 sp cp6 {23.2f*cscale}
Cdn6 sn cn6 {23.2f*cscale}
Nswp6 cp6 b6 vss vss nmos_lvt l=20n nfin=46
Nswn6 cn6 b6 vss vss nmos_lvt l=20n nfin=46
Cdp7 sp cp7 {24.7f*cscale}
Cdn7 sn cn7 {24.7f*cscale}
Nswp7 cp7 b7 vss vss nmos_lvt l=20n nfin=50
Nswn7 cn7 b7 vss vss nmos_lvt l=20n nfin=50
Cdp8 sp cp8 {26.3f*cscale}
Cdn8 sn cn8 {26.3f*cscale}
Nswp8 cp8 b8 vss vss nmos_lvt l=20n nfin=52
Nswn8 cn8 b8 vss vss nmos_lvt l=20n nfin=52
Cdp9 sp cp9 {28.4f*cscale}
Cdn9 sn cn9 {28.4f*cscale}
Nswp9 cp9 b9 vss vss nmos_lvt l=20n nfin=56
Nswn9 cn9 b9 vss vss nmos_lvt l=20n nfin=56
Cdp10 sp cp10 {30.8f*cscale}
Cdn10 sn cn10 {30.8f*cscale}
Nswp10 cp10 b10 vss vss nmos_lvt l=20n nfin=62
Nswn10 cn10 b10 vss vss nmos_lvt l=20n nfin=62
Cdp11 sp cp11 {33.8f*cscale}
Cdn11 sn cn11 {33.8f*cscale}
Nswp11 cp11 b11 vss vss nmos_lvt l=20n nfin=68
Nswn11 cn11 b11 vss vss nmos_lvt l=20n nfin=68
Cdp12 sp cp12 {37.4f*cscale}
Cdn12 sn cn12 {37.4f*cscale}
Nswp12 cp12 b12 vss vss nmos_lvt l=20n nfin=74
Nswn12 cn12 b12 vss vss nmos_lvt l=20n nfin=74
Cdp13 sp cp13 {41.8f*cscale}
Cdn13 sn cn13 {41.8f*cscale}
Nswp13 cp13 b13 vss vss nmos_lvt l=20n nfin=84
Nswn13 cn13 b13 vss vss nmos_lvt l=20n nfin=84
Cdp14 sp cp14 {47.0f*cscale}
Cdn14 sn cn14 {47.0f*cscale}
Nswp14 cp14 b14 vss vss nmos_lvt l=20n nfin=94
Nswn14 cn14 b14 vss vss nmos_lvt l=20n nfin=94

* wire loads
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_sx sx vss {cwire}
Cw_cp0 cp0 vss {cwire}
Cw_cp1 cp1 vss {cwire}
Cw_cp2 cp2 vss {cwire}
Cw_cp3 cp3 vss {cwire}
Cw_cp4 cp4 vss {cwire}
Cw_cp5 cp5 vss {cwire}
Cw_cp6 cp6 vss {cwire}
Cw_cp7 cp7 vss {cwire}
Cw_cp8 cp8 vss {cwire}
Cw_cp9 cp9 vss {cwire}
Cw_cp10 cp10 vss {cwire}
Cw_cp11 cp11 vss {cwire}
Cw_cp12 cp12 vss {cwire}
Cw_cp13 cp13 vss {cwire}
Cw_cp14 cp14 vss {cwire}
Cw_cn0 cn0 vss {cwire}
Cw_cn1 cn1 vss {cwire}
Cw_cn2 cn2 vss {cwire}
Cw_cn3 cn3 vss {cwire}
Cw_cn4 cn4 vss {cwire}
Cw_cn5 cn5 vss {cwire}
Cw_cn6 cn6 vss {cwire}
Cw_cn7 cn7 vss {cwire}
Cw_cn8 cn8 vss {cwire}
Cw_cn9 cn9 vss {cwire}
Cw_cn10 cn10 vss {cwire}
Cw_cn11 cn11 vss {cwire}
Cw_cn12 cn12 vss {cwire}
Cw_cn13 cn13 vss {cwire}
Cw_cn14 cn14 vss {cwire}
.ends ctle_stage
