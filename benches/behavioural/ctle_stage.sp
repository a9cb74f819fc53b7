* Behavioural CTLE stage: unity DC gain plus a code-weighted high-pass path
.subckt ctle_stage inp inn outp outn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vbn vdd vss
Bcode code vss V = (v(b0)+v(b1)+v(b2)+v(b3)+v(b4)+v(b5)+v(b6)+v(b7)+v(b8)+v(b9)+v(b10)+v(b11)+v(b12)+v(b13)+v(b14))/v(vdd)
Bd d vss V = v(inp)-v(inn)
Chp d h 80f
Rhp h vss 1k
By y vss V = v(d) + 0.12*v(code)*v(h)
Rf y yf 1k
Cf yf vss 8f
Bop outp vss V = 0.45 + 0.3*tanh(v(yf)/0.6)
Bon outn vss V = 0.45 - 0.3*tanh(v(yf)/0.6)
.ends
