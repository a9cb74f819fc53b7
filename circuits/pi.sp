* LEPSA phase interpolator, 16 current-steering unit cells on quadrature clocks

* Unit cell: 2-bit Gray select of I, Q, Ib, Qb (00, 01, 11, 10)
.subckt pi_cell ip in qp qn outp outn s0 s1 vbn vdd vss

* select complements
Ns0bn s0b s0 vss vss nmos_lvt l=20n nfin=1
Ns0bp s0b s0 vdd vdd pmos_lvt l=20n nfin=1
Ns1bn s1b s1 vss vss nmos_lvt l=20n nfin=1
Ns1bp s1b s1 vdd vdd pmos_lvt l=20n nfin=1

* bias tree: s1 picks I/Q or Ib/Qb, then s0 picks within the pair of phases
* The phase is selected at the tail gates, so no switch sits in the signal current path.
Nga vbn s1b ga vss nmos_slvt l=20n nfin=6 $ slvt passes vbn with 0.35 V of drive
Ngb vbn s1 gb vss nmos_slvt l=20n nfin=6
Ngi ga s0b gi vss nmos_slvt l=20n nfin=6
Ngq ga s0 gq vss nmos_slvt l=20n nfin=6
Ngib gb s0 gib vss nmos_slvt l=20n nfin=6
Ngqb gb s0b gqb vss nmos_slvt l=20n nfin=6

* idle tail gates to ground
Nda ga s1 vss vss nmos_lvt l=20n nfin=1
Ndb gb s1b vss vss nmos_lvt l=20n nfin=1
Ndi gi s0 vss vss nmos_lvt l=20n nfin=1
Ndq gq s0b vss vss nmos_lvt l=20n nfin=1
Ndib gib s0b vss vss nmos_lvt l=20n nfin=1
Ndqb gqb s0 vss vss nmos_lvt l=20n nfin=1

* tails, one per phase
Nti si gi vss vss nmos_lvt l=20n nfin=24 $ 6 bias units
Ntq sq gq vss vss nmos_lvt l=20n nfin=24
Ntib sib gib vss vss nmos_lvt l=20n nfin=24
Ntqb sqb gqb vss vss nmos_lvt l=20n nfin=24

* steering pairs, degenerated to widen the linear range over corners
Ni_a outn ip eia vss nmos_slvt l=20n nfin=10 $ slvt for headroom at 0.5 V input CM
Ni_b outp in eib vss nmos_slvt l=20n nfin=10
Ri_a eia si {400*rscale}
Ri_b eib si {400*rscale}
Nq_a outn qp eqa vss nmos_slvt l=20n nfin=10
Nq_b outp qn eqb vss nmos_slvt l=20n nfin=10
Rq_a eqa sq {400*rscale}
Rq_b eqb sq {400*rscale}
Nib_a outn in eiba vss nmos_slvt l=20n nfin=10
Nib_b outp ip eibb vss nmos_slvt l=20n nfin=10
Rib_a eiba sib {400*rscale}
Rib_b eibb sib {400*rscale}
Nqb_a outn qn eqba vss nmos_slvt l=20n nfin=10
Nqb_b outp qp eqbb vss nmos_slvt l=20n nfin=10
Rqb_a eqba sqb {400*rscale}
Rqb_b eqbb sqb {400*rscale}

Cw_s0b s0b vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_gi gi vss {cwire}
Cw_gq gq vss {cwire}
Cw_gib gib vss {cwire}
Cw_gqb gqb vss {cwire}
Cw_si si vss {cwire}
Cw_sq sq vss {cwire}
Cw_sib sib vss {cwire}
Cw_sqb sqb vss {cwire}
Cw_eia eia vss {cwire}
Cw_eib eib vss {cwire}
Cw_eqa eqa vss {cwire}
Cw_eqb eqb vss {cwire}
Cw_eiba eiba vss {cwire}
Cw_eibb eibb vss {cwire}
Cw_eqba eqba vss {cwire}
Cw_eqbb eqbb vss {cwire}
.ends pi_cell

.subckt pi ip in qp qn outp outn
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vbn vdd vss

* input slew filter
* The pairs must see slow, near-sinusoidal clocks, otherwise the summed
* currents are square and the steps bunch in mid-quadrant.
Rfip ip ipf {800*rscale}
Rfin in inf {800*rscale}
Rfqp qp qpf {800*rscale}
Rfqn qn qnf {800*rscale}
Cfip ipf vss {30f*cscale}
Cfin inf vss {30f*cscale}
Cfqp qpf vss {30f*cscale}
Cfqn qnf vss {30f*cscale}

* bias decoupling
Cvbn vbn vss {200f*cscale} $ holds vbn when a tail gate is charged

* interpolation loads
Rloadp outp vdd {300*rscale}
Rloadn outn vdd {300*rscale}
Cloadp outp vss {10f*cscale} $ trims the output edge, the clock buffer's preamplifier gates add to it
Cloadn outn vss {10f*cscale}

Cw_ipf ipf vss {cwire}
Cw_inf inf vss {cwire}
Cw_qpf qpf vss {cwire}
Cw_qnf qnf vss {cwire}

* unit cells, cell k selected by s(2k), s(2k+1)
Xcell0 ipf inf qpf qnf outp outn s0 s1 vbn vdd vss pi_cell
Xcell1 ipf inf qpf qnf outp outn s2 s3 vbn vdd vss pi_cell
Xcell2 ipf inf qpf qnf outp outn s4 s5 vbn vdd vss pi_cell
Xcell3 ipf inf qpf qnf outp outn s6 s7 vbn vdd vss pi_cell
Xcell4 ipf inf qpf qnf outp outn s8 s9 vbn vdd vss pi_cell
Xcell5 ipf inf qpf qnf outp outn s10 s11 vbn vdd vss pi_cell
Xcell6 ipf inf qpf qnf outp outn s12 s13 vbn vdd vss pi_cell
Xcell7 ipf inf qpf qnf outp outn s14 s15 vbn vdd vss pi_cell
Xcell8 ipf inf qpf qnf outp outn s16 s17 vbn vdd vss pi_cell
Xcell9 ipf inf qpf qnf outp outn s18 s19 vbn vdd vss pi_cell
Xcell10 ipf inf qpf qnf outp outn s20 s21 vbn vdd vss pi_cell
Xcell11 ipf inf qpf qnf outp outn s22 s23 vbn vdd vss pi_cell
Xcell12 ipf inf qpf qnf outp outn s24 s25 vbn vdd vss pi_cell
Xcell13 ipf inf qpf qnf outp outn s26 s27 vbn vdd vss pi_cell
Xcell14 ipf inf qpf qnf outp outn s28 s29 vbn vdd vss pi_cell
Xcell15 ipf inf qpf qnf outp outn s30 s31 vbn vdd vss pi_cell
.ends pi
