* Behavioural phase interpolator: 16 cells weighting the four phases
.subckt bpi_cell ip in qp qn sl sh od vdd vss
* Gray select: 00 I, 01 Q, 11 Ib, 10 Qb
Bc vss od I = 0.1m*(((1-v(sh)/v(vdd))*(1-v(sl)/v(vdd)) - v(sh)*v(sl)/v(vdd)/v(vdd))*(v(ip)-v(in)) + ((1-v(sh)/v(vdd))*v(sl)/v(vdd) - v(sh)/v(vdd)*(1-v(sl)/v(vdd)))*(v(qp)-v(qn)))
.ends
.subckt pi ip in qp qn outp outn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vbn vdd vss
x0 ip in qp qn s0 s1 od vdd vss bpi_cell
x1 ip in qp qn s2 s3 od vdd vss bpi_cell
x2 ip in qp qn s4 s5 od vdd vss bpi_cell
x3 ip in qp qn s6 s7 od vdd vss bpi_cell
x4 ip in qp qn s8 s9 od vdd vss bpi_cell
x5 ip in qp qn s10 s11 od vdd vss bpi_cell
x6 ip in qp qn s12 s13 od vdd vss bpi_cell
x7 ip in qp qn s14 s15 od vdd vss bpi_cell
x8 ip in qp qn s16 s17 od vdd vss bpi_cell
x9 ip in qp qn s18 s19 od vdd vss bpi_cell
x10 ip in qp qn s20 s21 od vdd vss bpi_cell
x11 ip in qp qn s22 s23 od vdd vss bpi_cell
x12 ip in qp qn s24 s25 od vdd vss bpi_cell
x13 ip in qp qn s26 s27 od vdd vss bpi_cell
x14 ip in qp qn s28 s29 od vdd vss bpi_cell
x15 ip in qp qn s30 s31 od vdd vss bpi_cell
Ro od vss 1k
Co od vss 20f
Bop outp vss V = 0.55 + 0.15*tanh(v(od)/0.3)
Bon outn vss V = 0.55 - 0.15*tanh(v(od)/0.3)
.ends
