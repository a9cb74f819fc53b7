* calcmp: auto-zeroed comparator of the calibrations, two preamplifier stages and a StrongARM
.subckt calcmp inp inn az strobe up en vbn vdd vss

* enable, from the rise of az to about 3 ns past its fall, and while strobe is high
* The stretch bridges the charge cycle between az and strobe, so the replica and the stored
* offsets stay alive until the decision. azd is cleared while az is high, so the stretch does
* not depend on the length of az. With az and strobe both low the block draws no current.
Nazip azb az vdd vdd pmos_lvt l=20n nfin=2
Nazin azb az vss vss nmos_lvt l=20n nfin=2
Rstretch azb azd {40k*rscale}
Cstretch azd vss {100f*cscale}
Nstretch azd az vss vss nmos_lvt l=20n nfin=2
Nstrp azs azd vdd vdd pmos_lvt l=20n nfin=2
Nstrn azs azd vss vss nmos_lvt l=20n nfin=2
Nen1p en1 azs enb1 vdd pmos_lvt l=20n nfin=4
Nen2p enb1 strobe enb2 vdd pmos_lvt l=20n nfin=4
Nen3p enb2 az vdd vdd pmos_lvt l=20n nfin=4
Nen1n en1 azs vss vss nmos_lvt l=20n nfin=2
Nen2n en1 strobe vss vss nmos_lvt l=20n nfin=2
Nen3n en1 az vss vss nmos_lvt l=20n nfin=2
Nenp enr en1 vdd vdd pmos_lvt l=20n nfin=4
Nenn enr en1 vss vss nmos_lvt l=20n nfin=2
* en moves over about 0.1 ns. Driven straight from the inverter, the power-up from the off
* state stopped ngspice (taucal at slow, 1.03 ns into the first az).
Ren enr en {5k*rscale}
Cen en vss {20f*cscale}

* local az phases
Naz1p azn az vdd vdd pmos_lvt l=20n nfin=2
Naz1n azn az vss vss nmos_lvt l=20n nfin=2
Naz2p azp azn vdd vdd pmos_lvt l=20n nfin=2
Naz2n azp azn vss vss nmos_lvt l=20n nfin=2

* latch clock, strobe delayed by about 0.3 ns so that the preamplifiers settle first
Nck1p ckb strobe vdd vdd pmos_lvt l=20n nfin=2
Nck1n ckb strobe vss vss nmos_lvt l=20n nfin=2
Rck ckb ckd {5k*rscale}
Cck ckd vss {60f*cscale}
Nck2p clk ckd vdd vdd pmos_lvt l=20n nfin=4
Nck2n clk ckd vss vss nmos_lvt l=20n nfin=4

* bias, off while en is low
* vbn reaches the reference through an RC, so that the steps of bs at power-up and power-down
* do not kick the shared bias line.
Rbf vbn vbf {20k*rscale}
Cbf vbf vss {50f*cscale}
Nbref pb vbf bs vss nmos_lvt l=20n nfin=4
Nbsw bs en vss vss nmos_lvt l=20n nfin=4
Nbdio pb pb vdd vdd pmos_lvt l=20n nfin=8
Nboff pb en vdd vdd pmos_lvt l=20n nfin=1

* storage levels of the second stage and the latch inputs
Nbl2 v2 pb vdd vdd pmos_lvt l=20n nfin=4
Rv2 v2 vss {16k*rscale}
Nbl3 v3 pb vdd vdd pmos_lvt l=20n nfin=4
Rv3 v3 vss {36k*rscale}
Cv2 v2 vss {20f*cscale}
Cv3 v3 vss {20f*cscale}

* input selector, g1p sits on inn while az is high
Ns1n g1p azn inp vss nmos_lvt l=20n nfin=2
Ns1p g1p azp inp vdd pmos_lvt l=20n nfin=2
Ns2n g1p azp inn vss nmos_lvt l=20n nfin=2
Ns2p g1p azn inn vdd pmos_lvt l=20n nfin=2

* first stage, pmos pair on resistor loads
Nt1 s1 pb vdd vdd pmos_lvt l=20n nfin=8
N1p o1n g1p s1 vdd pmos_slvt l=20n nfin=16
N1n o1p inn s1 vdd pmos_slvt l=20n nfin=16
R1p o1p vss {24k*rscale}
R1n o1n vss {24k*rscale}

* first storage, the offset of stage one is held on the coupling capacitors
C1p o1p g2p {40f*cscale}
C1n o1n g2n {40f*cscale}
Nz2p g2p azp v2 vss nmos_lvt l=20n nfin=2
Nz2n g2n azp v2 vss nmos_lvt l=20n nfin=2

* second stage
Nt2 s2 pb vdd vdd pmos_lvt l=20n nfin=8
N2p o2n g2p s2 vdd pmos_slvt l=20n nfin=16
N2n o2p g2n s2 vdd pmos_slvt l=20n nfin=16
R2p o2p vss {24k*rscale}
R2n o2n vss {24k*rscale}

* second storage
C2p o2p g3p {40f*cscale}
C2n o2n g3n {40f*cscale}
Nz3p g3p azp v3 vss nmos_lvt l=20n nfin=2
Nz3n g3n azp v3 vss nmos_lvt l=20n nfin=2

* StrongARM, sa falls when g3p is the higher input
Ntail tail clk vss vss nmos_lvt l=20n nfin=8
Nip da g3p tail vss nmos_lvt l=20n nfin=16
Nin db g3n tail vss nmos_lvt l=20n nfin=16
Nla sa sb da vss nmos_lvt l=20n nfin=4
Nlb sb sa db vss nmos_lvt l=20n nfin=4
Npa sa sb vdd vdd pmos_lvt l=20n nfin=2
Npb sb sa vdd vdd pmos_lvt l=20n nfin=2
Nrsa sa clk vdd vdd pmos_lvt l=20n nfin=2
Nrsb sb clk vdd vdd pmos_lvt l=20n nfin=2
Nrda da clk vdd vdd pmos_lvt l=20n nfin=1
Nrdb db clk vdd vdd pmos_lvt l=20n nfin=1

* set-reset latch, holds the decision after strobe and clears while az is high
* The clear gives the latch one state at power-up, where the bare latch sat at its
* metastable point and stopped the transient.
Nq1a up sa vdd vdd pmos_lvt l=20n nfin=2
Nq1b up upb vdd vdd pmos_lvt l=20n nfin=2
Nq1c up sa q1 vss nmos_lvt l=20n nfin=2
Nq1d q1 upb vss vss nmos_lvt l=20n nfin=2
Nq2a upb sb vdd vdd pmos_lvt l=20n nfin=2
Nq2b upb up vdd vdd pmos_lvt l=20n nfin=2
Nq2e upb azn vdd vdd pmos_lvt l=20n nfin=2
Nq2c upb sb q2 vss nmos_lvt l=20n nfin=2
Nq2d q2 up q3 vss nmos_lvt l=20n nfin=2
Nq2f q3 azn vss vss nmos_lvt l=20n nfin=2

* latch loads
* Each latch node carries 5 fF. With only the 0.15 fF wire load the nodes were so stiff that
* ngspice stopped with "timestep too small" at the decision unless the step was held to 1 ps.
Cl_tail tail vss {5f*cscale}
Cl_da da vss {5f*cscale}
Cl_db db vss {5f*cscale}
Cl_sa sa vss {5f*cscale}
Cl_sb sb vss {5f*cscale}
Cl_up up vss {5f*cscale}
Cl_upb upb vss {5f*cscale}
Cl_q1 q1 vss {5f*cscale}
Cl_q2 q2 vss {5f*cscale}

* wire loads
Cw_azb azb vss {cwire}
Cw_azd azd vss {cwire}
Cw_azs azs vss {cwire}
Cw_enb1 enb1 vss {cwire}
Cw_enb2 enb2 vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_enr enr vss {cwire}
Cw_azn azn vss {cwire}
Cw_azp azp vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_clk clk vss {cwire}
Cw_pb pb vss {cwire}
Cw_v2 v2 vss {cwire}
Cw_v3 v3 vss {cwire}
Cw_vbf vbf vss {cwire}
Cw_bs bs vss {cwire}
Cw_g1p g1p vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_g2p g2p vss {cwire}
Cw_g2n g2n vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2n o2n vss {cwire}
Cw_g3p g3p vss {cwire}
Cw_g3n g3n vss {cwire}
Cw_tail tail vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_upb upb vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
.ends calcmp
