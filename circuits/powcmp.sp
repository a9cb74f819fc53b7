* powcmp: clocked squaring power comparator with auto-zero
.subckt powcmp lp ln hp hn strobe az r0 r1 r2 r3 r4 r5 r6 up vbn vdd vss

* control phases
Nazbp azb az vdd vdd pmos_lvt l=20n nfin=2
Nazbn azb az vss vss nmos_lvt l=20n nfin=2
Nep1 e1 strobe vdd vdd pmos_lvt l=20n nfin=4
Nep2 e az e1 vdd pmos_lvt l=20n nfin=4
Nen1 e strobe vss vss nmos_lvt l=20n nfin=2
Nen2 e az vss vss nmos_lvt l=20n nfin=2

* bias levels
* vq sits at 0.38 V at tt, which leaves the squarer tails about 0.19 V.
Rq1 vdd vq {100k*rscale}
Rq2 vq vss {119k*rscale}
Cq vq vss {1p*cscale}
Rr1 vdd vr {100k*rscale}
Rr2 vr vss {180k*rscale}
Cr vr vss {200f*cscale}

* squarer tail bias, 0.21 uA per fin of a four-device stack
* Every squarer's current follows this mirror, and a lower current leaves the memories' and
* preamplifiers' offsets more ratio to cover, so its mismatch multiplied the rest (1.8 times
* at slow on one seed). Four times the reference fins and a 4:1 mirror keep the current and
* halve the sigma.
Nbr pb vbn vss vss nmos_lvt l=20n nfin=4
Nbd pb pb vdd vdd pmos_lvt l=20n nfin=16
Nbm vbt pb vdd vdd pmos_lvt l=20n nfin=4
Nbt1 vbt vbt bt1 vss nmos_lvt l=20n nfin=30
Nbt2 bt1 vbt bt2 vss nmos_lvt l=20n nfin=30
Nbt3 bt2 vbt bt3 vss nmos_lvt l=20n nfin=30
Nbt4 bt3 vbt vss vss nmos_lvt l=20n nfin=30

* input coupling and attenuation
* The h path is attenuated about 2.6 times more than the l path, so the two squarers
* see equal swings when P2 = 6.8 P1 and P2 needs 68 units against one per code step.
* Coupling plus shunt capacitance is 8 to 11 times the gate load in both paths, so the
* gate capacitance, which does not follow cscale, moves both attenuations alike. The
* h-path shunt was set in the powcmp bench, with the lpf1 tone's phase averaged, so that
* the flip ratio sits near nominal over codes and corners; it also makes up for the
* lpf1 power lost after each auto-zero (below).
Cclp lp glp {16f*cscale}
Ccln ln gln {16f*cscale}
Calp glp vss {24f*cscale}
Caln gln vss {24f*cscale}
Rblp glp vq {1meg*rscale}
Rbln gln vq {1meg*rscale}
Cchp hp ghp {3.3f*cscale}
Cchn hn ghn {3.3f*cscale}
Cahp ghp vss {18.1f*cscale}
Cahn ghn vss {18.1f*cscale}
Rbhp ghp vq {470k*rscale}
Rbhn ghn vq {470k*rscale}

* auto-zero input short
* During az the filter outputs are shorted at our pins, so the squarers see no signal
* while the coupling nodes keep their charge and their common mode. lpf1 then takes
* about 4 ns of the window to recover. The power lost depends on where its signal
* stands when az falls, so each window reads P1 a few percent low and dithers about
* that by a few percent more; the mean is taken up in the h-path shunt.
xzl lp ln az azb vdd vss powcmp_tg nn=16 np=16
xzh hp hn az azb vdd vss powcmp_tg nn=16 np=16

* squarers
* P2 weight 68 units on node a; P1 weight 1 unit per code step on node b.
xsqh ghp ghn vq a vdd vbt vdd vss powcmp_cell w=68
xsq0 glp gln vq b r0 vbt vdd vss powcmp_cell w=1
xsq1 glp gln vq b r1 vbt vdd vss powcmp_cell w=2
xsq2 glp gln vq b r2 vbt vdd vss powcmp_cell w=4
xsq3 glp gln vq b r3 vbt vdd vss powcmp_cell w=8
xsq4 glp gln vq b r4 vbt vdd vss powcmp_cell w=16
xsq5 glp gln vq b r5 vbt vdd vss powcmp_cell w=32
xsq6 glp gln vq b r6 vbt vdd vss powcmp_cell w=64

* common-mode replicas
* Each node also carries a full squarer cell of the other path, with both its gates on
* that path's common mode, so both nodes carry the same dc at every code. The squarer
* current moves about 0.3 uA per mV of input common mode against 1.3 uA for a 40 mV
* signal, and the filters' outputs drop by up to 20 mV under a large swing, which on
* its own reversed the votes at the highest boost. The replica moves with its own
* path's common mode, so the difference a - b keeps only the squared signal.
xrp0 glc glc vq a r0 vbt vdd vss powcmp_cell w=1
xrp1 glc glc vq a r1 vbt vdd vss powcmp_cell w=2
xrp2 glc glc vq a r2 vbt vdd vss powcmp_cell w=4
xrp3 glc glc vq a r3 vbt vdd vss powcmp_cell w=8
xrp4 glc glc vq a r4 vbt vdd vss powcmp_cell w=16
xrp5 glc glc vq a r5 vbt vdd vss powcmp_cell w=32
xrp6 glc glc vq a r6 vbt vdd vss powcmp_cell w=64
xrqh ghc ghc vq b vdd vbt vdd vss powcmp_cell w=68

* common-mode pickoffs
* Twice the coupling, shunt and gate load of one input node at half its bias
* resistance, so each follows its path's common mode as the inputs do and cancels
* the differential signal.
Cclc1 lp glc {16f*cscale}
Cclc2 ln glc {16f*cscale}
Calc glc vss {48f*cscale}
Rblc glc vq {500k*rscale}
Cchc1 hp ghc {3.3f*cscale}
Cchc2 hn ghc {3.3f*cscale}
Cahc ghc vss {36.2f*cscale}
Rbhc ghc vq {235k*rscale}

* current memories and integration capacitors
* Each pmos stack is a diode during az and then holds that current on its gate, so
* the nodes integrate only what the signal adds.
Nmap1 a ga ma vdd pmos_slvt l=20n nfin=16
Nmap2 ma ga vdd vdd pmos_slvt l=20n nfin=16
Nmbp1 b gb mb vdd pmos_slvt l=20n nfin=16
Nmbp2 mb gb vdd vdd pmos_slvt l=20n nfin=16
Cha ga vdd {100f*cscale}
Chb gb vdd {100f*cscale}
xmsa ga a az azb vdd vss powcmp_tg nn=1 np=1
xmsb gb b az azb vdd vss powcmp_tg nn=1 np=1
Cia a vss {400f*cscale}
Cib b vss {400f*cscale}

* preamplifier, gain about 6
Npa yn a sy vss nmos_slvt l=20n nfin=8
Npb yp b sy vss nmos_slvt l=20n nfin=8
Npt sy vbn vss vss nmos_lvt l=20n nfin=2
Rya yn vdd {40k*rscale}
Ryb yp vdd {40k*rscale}
* The output capacitors keep the ripple of the squared signal away from the latch. With
* three stages the 190 MHz ripple of the lpf1 tone reached +-300 mV at lip - lin at fast
* behind a 2 ns pole here, and lip - lin moved 10 mV in the last 70 ps before a decision.
* 150 fF puts the pole at 6 ns, still short against the window.
Cya yn vss {150f*cscale}
Cyb yp vss {150f*cscale}

* output offset storage
Csp yp kp {50f*cscale}
Csn yn kn {50f*cscale}
xrsp kp vr az azb vdd vss powcmp_tg nn=1 np=1
xrsn kn vr az azb vdd vss powcmp_tg nn=1 np=1

* second preamplifier, gain about 6 (4 at slow)
* Behind the first stage alone, the StrongARM's own offset was 5 % of ratio at tt and
* 14 % at slow for one sigma. This stage stores its own offset on its output capacitors
* like the first, so the latch's offset is divided by its gain. The capacitors to vss
* give lip and lin a real capacitance to ground, without which the StrongARM kickback
* moved lip - lin by several mV before the decision.
Nqa wn kp sw vss nmos_slvt l=20n nfin=8
Nqb wp kn sw vss nmos_slvt l=20n nfin=8
Nqt sw vbn vss vss nmos_lvt l=20n nfin=2
Rwa wn vdd {40k*rscale}
Rwb wp vdd {40k*rscale}
Cwa wn vss {50f*cscale}
Cwb wp vss {50f*cscale}
Cwp wp jp {50f*cscale}
Cwn wn jn {50f*cscale}
xrwp jp vr az azb vdd vss powcmp_tg nn=1 np=1
xrwn jn vr az azb vdd vss powcmp_tg nn=1 np=1

* third preamplifier, a copy of the second
* With two stages the StrongARM's threshold was still 1.5 % of ratio a sigma at slow over
* 20 seeds, which alone took 4.6 % of the 5 % at three sigma. The preamplifiers' gain is
* set by the drop across their loads, which the headroom at slow holds at 0.24 V, so a
* third stage divides it instead.
Nra zn jp sz vss nmos_slvt l=20n nfin=8
Nrb zp jn sz vss nmos_slvt l=20n nfin=8
Nrt sz vbn vss vss nmos_lvt l=20n nfin=2
Rza zn vdd {40k*rscale}
Rzb zp vdd {40k*rscale}
Cza zn vss {50f*cscale}
Czb zp vss {50f*cscale}
Czp zp lip {50f*cscale}
Czn zn lin {50f*cscale}
xrzp lip vr az azb vdd vss powcmp_tg nn=1 np=1
xrzn lin vr az azb vdd vss powcmp_tg nn=1 np=1

* StrongARM decision, evaluated while e is high
* Every device is four times its first size, which halves the offset (1.33 mV at one
* sigma for the input pair alone).
Nlt lt e vss vss nmos_lvt l=20n nfin=32
Nli1 dp lip lt vss nmos_slvt l=20n nfin=64
Nli2 dn lin lt vss nmos_slvt l=20n nfin=64
Nln1 on op dp vss nmos_lvt l=20n nfin=16
Nln2 op on dn vss nmos_lvt l=20n nfin=16
Nlp1 on op vdd vdd pmos_lvt l=20n nfin=16
Nlp2 op on vdd vdd pmos_lvt l=20n nfin=16
Nlr1 on e vdd vdd pmos_lvt l=20n nfin=8
Nlr2 op e vdd vdd pmos_lvt l=20n nfin=8
Nlr3 dp e vdd vdd pmos_lvt l=20n nfin=8
Nlr4 dn e vdd vdd pmos_lvt l=20n nfin=8

* output buffers
* The set-reset latch loads on and op unequally, depending on the state it holds, which
* biased every decision toward the previous one by about 5 mV at lip - lin. The buffers
* present equal loads. The 2 fF on their nodes keeps the transient from stalling when
* az rises right after a decision.
Nbo1 onb on vdd vdd pmos_lvt l=20n nfin=2
Nbo2 onb on vss vss nmos_lvt l=20n nfin=2
Nbo3 ond onb vdd vdd pmos_lvt l=20n nfin=2
Nbo4 ond onb vss vss nmos_lvt l=20n nfin=2
Nbp1 opb op vdd vdd pmos_lvt l=20n nfin=2
Nbp2 opb op vss vss nmos_lvt l=20n nfin=2
Nbp3 opd opb vdd vdd pmos_lvt l=20n nfin=2
Nbp4 opd opb vss vss nmos_lvt l=20n nfin=2
Cbo1 onb vss {2f*cscale}
Cbo2 ond vss {2f*cscale}
Cbp1 opb vss {2f*cscale}
Cbp2 opd vss {2f*cscale}

* set-reset latch, holds up while the StrongARM precharges
Nsq1 q ond vdd vdd pmos_lvt l=20n nfin=2
Nsq2 q qb vdd vdd pmos_lvt l=20n nfin=2
Nsq3 q ond sq vss nmos_lvt l=20n nfin=2
Nsq4 sq qb vss vss nmos_lvt l=20n nfin=2
Nsb1 qb opd vdd vdd pmos_lvt l=20n nfin=2
Nsb2 qb q vdd vdd pmos_lvt l=20n nfin=2
Nsb3 qb opd sb vss nmos_lvt l=20n nfin=2
Nsb4 sb q vss vss nmos_lvt l=20n nfin=2
Nup1 up qb vdd vdd pmos_lvt l=20n nfin=4
Nup2 up qb vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_azb azb vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e e vss {cwire}
Cw_vq vq vss {cwire}
Cw_vr vr vss {cwire}
Cw_pb pb vss {cwire}
Cw_vbt vbt vss {cwire}
Cw_bt1 bt1 vss {cwire}
Cw_bt2 bt2 vss {cwire}
Cw_bt3 bt3 vss {cwire}
Cw_glp glp vss {cwire}
Cw_gln gln vss {cwire}
Cw_ghp ghp vss {cwire}
Cw_ghn ghn vss {cwire}
Cw_glc glc vss {2*cwire}
Cw_ghc ghc vss {2*cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_sy sy vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
Cw_wp wp vss {cwire}
Cw_wn wn vss {cwire}
Cw_sw sw vss {cwire}
Cw_jp jp vss {cwire}
Cw_jn jn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
Cw_sz sz vss {cwire}
Cw_lip lip vss {cwire}
Cw_lin lin vss {cwire}
Cw_lt lt vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_on on vss {cwire}
Cw_op op vss {cwire}
Cw_onb onb vss {cwire}
Cw_ond ond vss {cwire}
Cw_opb opb vss {cwire}
Cw_opd opd vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_sq sq vss {cwire}
Cw_sb sb vss {cwire}
.ends powcmp

* transmission gate
.subckt powcmp_tg x y on onb vdd vss nn=1 np=1
Nn x on y vss nmos_lvt l=20n nfin={nn}
Np x onb y vdd pmos_lvt l=20n nfin={np}
.ends powcmp_tg

* squarer of w units
* M3 is ten times one input device, which cancels the fourth-order term of the
* exponential law: the drain current of M1 and M2 then rises with the square of
* the input to within 1 % up to 80 mV differential.
.subckt powcmp_cell gp gn q d en vbt vdd vss w=1
N1 d gp s vss nmos_lvt l=20n nfin={w}
N2 d gn s vss nmos_lvt l=20n nfin={w}
N3 vdd q s vss nmos_lvt l=20n nfin={10*w}
Nen s en t vss nmos_lvt l=20n nfin={2*w}
Nt1 t vbt t1 vss nmos_lvt l=20n nfin={6*w}
Nt2 t1 vbt t2 vss nmos_lvt l=20n nfin={6*w}
Nt3 t2 vbt t3 vss nmos_lvt l=20n nfin={6*w}
Nt4 t3 vbt vss vss nmos_lvt l=20n nfin={6*w}
Cw_s s vss {cwire}
Cw_t t vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
.ends powcmp_cell
