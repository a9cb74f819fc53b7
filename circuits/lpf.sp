* lpf: first-order balancing low-pass filter with 4-bit capacitor trim
.subckt lpf inp inn outp outn t0 t1 t2 t3 vbn vdd vss rload=8.95k cload=153.5f cext=0

* input pair, split tails of 4 units
Nip outn inp sp vss nmos_slvt l=20n nfin=48
Nin outp inn sn vss nmos_slvt l=20n nfin=48
Ntp sp vbn vss vss nmos_lvt l=20n nfin=16
Ntn sn vbn vss vss nmos_lvt l=20n nfin=16

* degeneration
Rdeg sp sn {4k*rscale}

* pmos current sources carry three quarters of each tail
* The resistors then drop only a quarter of it, which leaves room for a 2.3 gain.
* Single devices keep vdsat small on the high swing, where stacks compressed.
Nref pd vbn vss vss nmos_lvt l=20n nfin=4
Nd pd pd vdd vdd pmos_lvt l=20n nfin=8
Npp outp pd vdd vdd pmos_lvt l=20n nfin=24
Npn outn pd vdd vdd pmos_lvt l=20n nfin=24

* loads
Rlp outp vdd {rload*rscale}
Rln outn vdd {rload*rscale}

* capacitor bank, cload at code 8, 5.5 % of cload per LSB
* cload counts the comparator's inputs (cext) hanging on each output, and the fixed
* part gives way to them, so both filters trim by about the same fraction of their
* capacitance. Without that the 3.84 GHz filter, where cext is half of cload, reached
* only half the range of the 192 MHz one.
Cfp outp vss {(0.56*cload-cext)*cscale}
Cfn outn vss {(0.56*cload-cext)*cscale}
Cp0 outp bp0 {0.055*cload*cscale}
Cp1 outp bp1 {0.11*cload*cscale}
Cp2 outp bp2 {0.22*cload*cscale}
Cp3 outp bp3 {0.44*cload*cscale}
Cn0 outn bn0 {0.055*cload*cscale}
Cn1 outn bn1 {0.11*cload*cscale}
Cn2 outn bn2 {0.22*cload*cscale}
Cn3 outn bn3 {0.44*cload*cscale}

* bank switches
* Sized for the larger capacitors of the 192 MHz filter.
Nsp0 bp0 t0 vss vss nmos_lvt l=20n nfin=4
Nsp1 bp1 t1 vss vss nmos_lvt l=20n nfin=8
Nsp2 bp2 t2 vss vss nmos_lvt l=20n nfin=16
Nsp3 bp3 t3 vss vss nmos_lvt l=20n nfin=32
Nsn0 bn0 t0 vss vss nmos_lvt l=20n nfin=4
Nsn1 bn1 t1 vss vss nmos_lvt l=20n nfin=8
Nsn2 bn2 t2 vss vss nmos_lvt l=20n nfin=16
Nsn3 bn3 t3 vss vss nmos_lvt l=20n nfin=32

* wire loads
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_pd pd vss {cwire}
Cw_bp0 bp0 vss {cwire}
Cw_bp1 bp1 vss {cwire}
Cw_bp2 bp2 vss {cwire}
Cw_bp3 bp3 vss {cwire}
Cw_bn0 bn0 vss {cwire}
Cw_bn1 bn1 vss {cwire}
Cw_bn2 bn2 vss {cwire}
Cw_bn3 bn3 vss {cwire}
.ends lpf
