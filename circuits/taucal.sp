* taucal: replica of the balancing filters' RC, charged for one clk1g period
.subckt taucal t0 t1 t2 t3 charge az strobe up vbn vdd vss rload=5.81k cload=153.5f

* comparator, up when the replica charged above the threshold
Xcmp y th az strobe up en vbn vdd vss calcmp

* charge window
* A 2-fin driver gives the switch's gate an edge of some 30 ps. With an 8-fin driver ngspice
* stopped at the charge edge at fast.
Nchip chb charge vdd vdd pmos_lvt l=20n nfin=2
Nchin chb charge vss vss nmos_lvt l=20n nfin=2
Nchg r chb vdd vdd pmos_lvt l=20n nfin=32
* drain load of the switch, which the card does not model
* With only the wire load, r settled in femtoseconds and ngspice stopped at the first charge edge.
Cdr r vss {4f*cscale}

* replica RC, two of lpf1's load resistors in series and its capacitor bank
* rload and cload must follow lpf1's instance. The second resistor doubles the time constant,
* so y ends the window near 0.42 of vdd, inside the comparator's input range at slow.
Rrc1 r m {rload*rscale}
Rrc2 m y {rload*rscale}
Cfix y vss {0.56*cload*cscale}
C0 y b0 {0.055*cload*cscale}
C1 y b1 {0.11*cload*cscale}
C2 y b2 {0.22*cload*cscale}
C3 y b3 {0.44*cload*cscale}
Ns0 b0 t0 vss vss nmos_lvt l=20n nfin=4
Ns1 b1 t1 vss vss nmos_lvt l=20n nfin=8
Ns2 b2 t2 vss vss nmos_lvt l=20n nfin=16
Ns3 b3 t3 vss vss nmos_lvt l=20n nfin=32

* held discharged while az is high
Ndis y az vss vss nmos_lvt l=20n nfin=4

* threshold, a fixed fraction of vdd
* The target is the replica's time constant where the two filters sit on 192 MHz and 3.84 GHz,
* 1.765, 1.823 and 1.758 ns at tt, slow and fast, so 1.77 ns. The decision sits about 2.4 %
* above it, between codes 3 and 4 at slow and codes 14 and 15 at fast, which leaves the search
* on codes 7, 3 and 14. The switch, the parasitics and the charge that r hands on to y after
* the window all count in the fraction.
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2
Nenn enb en vss vss nmos_lvt l=20n nfin=2
Nthp tht enb vdd vdd pmos_lvt l=20n nfin=8
Rtha tht th {133.80k*rscale}
Rthb th vss {106.20k*rscale}
* The threshold is decoupled. With bare nodes the power-up at fast stopped ngspice as the
* header switched on.
Ctht tht vss {5f*cscale}
Cth th vss {2f*cscale}

* wire loads
Cw_chb chb vss {cwire}
Cw_r r vss {cwire}
Cw_m m vss {cwire}
Cw_y y vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
Cw_tht tht vss {cwire}
Cw_th th vss {cwire}
.ends taucal
