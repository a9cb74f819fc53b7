* bias: constant I x R reference current on vbn
.subckt bias vbn vdd vss

* reference voltage, a fixed fraction of vdd
Rdivtop vdd vref {16k*rscale}
Rdivbot vref vss {3k*rscale}

* V/R loop
* na is a diode sitting on vref and nb copies its gate onto x. The pmos mirror forces
* equal currents, so x follows vref and Rset carries vref/Rset. The devices are stacked
* two high because DIBL would otherwise show up as an offset between x and vref.
Nna1 g g ga vss nmos_slvt l=20n nfin=16
Nna2 ga g vref vss nmos_slvt l=20n nfin=16
Nnb1 d2 g gb vss nmos_slvt l=20n nfin=16
Nnb2 gb g x vss nmos_slvt l=20n nfin=16
Rset x vss {6.8k*rscale}
Npa1 g d2 pa vdd pmos_lvt l=20n nfin=16
Npa2 pa d2 vdd vdd pmos_lvt l=20n nfin=16
Npb1 d2 d2 pb vdd pmos_lvt l=20n nfin=16
Npb2 pb d2 vdd vdd pmos_lvt l=20n nfin=16

* output mirror and reference, four units in parallel
* vbn carries about 0.5 pF of tail gates and PI decoupling, and one 25 uA unit took over 4 ns to
* charge it at slow; four units at the same density keep vbn's level and settle it within 1.5 ns.
Npo1 vbn d2 po vdd pmos_lvt l=20n nfin=64
Npo2 po d2 vdd vdd pmos_lvt l=20n nfin=64
Nref vbn vbn vss vss nmos_lvt l=20n nfin=16

* start-up
* A weak stacked pmos lifts st while vbn is low, and nst then pulls d2 down.
Nstp1 st vbn sp1 vdd pmos_rvt l=20n nfin=1
Nstp2 sp1 vbn sp2 vdd pmos_rvt l=20n nfin=1
Nstp3 sp2 vbn vdd vdd pmos_rvt l=20n nfin=1
Nstn st vbn vss vss nmos_lvt l=20n nfin=4
Nst d2 st vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw_vref vref vss {cwire}
Cw_g g vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_x x vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_po po vss {cwire}
Cw_st st vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
.ends bias
