* rcal: replica termination leg against the external resistor on rext
.subckt rcal rext t0 t1 t2 t3 az strobe up vbn vdd vss

* comparator, up when the replica reads above the threshold
Xcmp ref rext az strobe up en vbn vdd vss calcmp

* bridge supply, on while the comparator is enabled
Nenp enb en vdd vdd pmos_lvt l=20n nfin=4
Nenn enb en vss vss nmos_lvt l=20n nfin=4
Npow top enb vdd vdd pmos_lvt l=20n nfin=384
Rtop top s {25*rscale}

* replica leg, cm side on s and pad side on rext
* s sits near the termination's common mode, so the trim switches see the same gate drive
* as in term.
Rbase rext s {62.5*rscale}
Rt0 rext tp0 {1792*rscale}
Rt1 rext tp1 {896*rscale}
Rt2 rext tp2 {448*rscale}
Rt3 rext tp3 {224*rscale}
Nsw0 tp0 tb0 s vdd pmos_slvt l=20n nfin=48
Nsw1 tp1 tb1 s vdd pmos_slvt l=20n nfin=96
Nsw2 tp2 tb2 s vdd pmos_slvt l=20n nfin=192
Nsw3 tp3 tb3 s vdd pmos_slvt l=20n nfin=384

* trim bit inverters
Ninvp0 tb0 t0 vdd vdd pmos_lvt l=20n nfin=2
Ninvn0 tb0 t0 vss vss nmos_lvt l=20n nfin=2
Ninvp1 tb1 t1 vdd vdd pmos_lvt l=20n nfin=2
Ninvn1 tb1 t1 vss vss nmos_lvt l=20n nfin=2
Ninvp2 tb2 t2 vdd vdd pmos_lvt l=20n nfin=2
Ninvn2 tb2 t2 vss vss nmos_lvt l=20n nfin=2
Ninvp3 tb3 t3 vdd vdd pmos_lvt l=20n nfin=2
Ninvn3 tb3 t3 vss vss nmos_lvt l=20n nfin=2

* threshold, half a trim step below the external resistor
* ref = s / (2 - h) with h = 1.4 %, so that the search rounds to the nearest code.
Rdiva s ref {9.86k*rscale}
Rdivb ref vss {10k*rscale}

* wire loads
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
Cw_top top vss {cwire}
Cw_s s vss {cwire}
Cw_ref ref vss {cwire}
Cw_tp0 tp0 vss {cwire}
Cw_tp1 tp1 vss {cwire}
Cw_tp2 tp2 vss {cwire}
Cw_tp3 tp3 vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
.ends rcal
