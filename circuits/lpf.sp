* lpf: first-order balancing low-pass filter with 4-bit capacitor trim
.subckt lpf inp inn outp outn t0 t1 t2 t3 vbn vdd vss rload=5.81k cload=153.5f cext=0 scale=1

* impedance scale
* scale multiplies the pair, the tails and the pmos sources and divides the degeneration, so the
* gain holds while rload and cload follow. lpf2 runs at scale 2 on 24.55 fF, because at 12 fF the
* wire loads of its bank switches and output moved its corner by 5.6 % from wire = 1 to 2.

* pmos share
* The load resistors drop 0.29 V of the 95 uA tail at tt and the cascoded pmos sources
* carry the rest, so rload sets the fins (182 in lpf1, 28 in lpf2). Below 3.05 kohm per
* unit of scale a single fin is kept, because a count of zero or less crashes ngspice.
.param pfins={max(1, floor(scale*384*(1 - 3.05k/(rload*scale)) + 0.5))}

* input pair, split tails of 4 units
Nip outn inp sp vss nmos_slvt l=20n nfin={48*scale}
Nin outp inn sn vss nmos_slvt l=20n nfin={48*scale}
Ntp sp vbn vss vss nmos_lvt l=20n nfin={16*scale}
Ntn sn vbn vss vss nmos_lvt l=20n nfin={16*scale}

* degeneration
* 8 kohm sets gains of about 1.43 and 0.80 at tt (2.3 : 1.3). With 4 kohm and gains of
* 2.3 and 1.3, lpf2 swung out of its output window on the larger boost codes.
Rdeg sp sn {8k*rscale/scale}

* pmos sources and cascodes
* Both are wide enough to stay in weak inversion. Rcb puts 0.13 V across each source
* device, and that drop follows the bias current, so it holds at every corner. Without
* the cascodes the pmos output conductance was a third of lpf1's load and moved the gain
* ratio to 1.668 at fast.
Nref pd vbn vss vss nmos_lvt l=20n nfin=4
Nd pd pd vdd vdd pmos_lvt l=20n nfin=96
Nrefc pc vbn vss vss nmos_lvt l=20n nfin=4
Ncd pc pc sc vdd pmos_lvt l=20n nfin=96
Rcb vdd sc {5.47k*rscale}
Npp cpp pd vdd vdd pmos_lvt l=20n nfin={pfins}
Npn cpn pd vdd vdd pmos_lvt l=20n nfin={pfins}
Ncp outp pc cpp vdd pmos_lvt l=20n nfin={pfins}
Ncn outn pc cpn vdd pmos_lvt l=20n nfin={pfins}

* loads
Rlp outp vdd {rload*rscale}
Rln outn vdd {rload*rscale}

* capacitor bank, cload at code 8, 5.5 % of cload per LSB
* cload counts the comparator's inputs and the route (cext) hanging on each output, and the fixed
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
* Sized with cload, about 2 fins per fF. Switches sized for lpf1 left several fF of
* drain capacitance on lpf2's 12 fF, so its corner moved 12 % less than lpf1's over
* the codes.
Nsp0 bp0 t0 vss vss nmos_lvt l=20n nfin={max(1, floor(4*cload/153.5f + 0.5))}
Nsp1 bp1 t1 vss vss nmos_lvt l=20n nfin={max(1, floor(8*cload/153.5f + 0.5))}
Nsp2 bp2 t2 vss vss nmos_lvt l=20n nfin={max(1, floor(16*cload/153.5f + 0.5))}
Nsp3 bp3 t3 vss vss nmos_lvt l=20n nfin={max(1, floor(32*cload/153.5f + 0.5))}
Nsn0 bn0 t0 vss vss nmos_lvt l=20n nfin={max(1, floor(4*cload/153.5f + 0.5))}
Nsn1 bn1 t1 vss vss nmos_lvt l=20n nfin={max(1, floor(8*cload/153.5f + 0.5))}
Nsn2 bn2 t2 vss vss nmos_lvt l=20n nfin={max(1, floor(16*cload/153.5f + 0.5))}
Nsn3 bn3 t3 vss vss nmos_lvt l=20n nfin={max(1, floor(32*cload/153.5f + 0.5))}

* wire loads
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_pd pd vss {cwire}
Cw_pc pc vss {cwire}
Cw_sc sc vss {cwire}
Cw_cpp cpp vss {cwire}
Cw_cpn cpn vss {cwire}
Cw_bp0 bp0 vss {cwire}
Cw_bp1 bp1 vss {cwire}
Cw_bp2 bp2 vss {cwire}
Cw_bp3 bp3 vss {cwire}
Cw_bn0 bn0 vss {cwire}
Cw_bn1 bn1 vss {cwire}
Cw_bn2 bn2 vss {cwire}
Cw_bn3 bn3 vss {cwire}
.ends lpf
