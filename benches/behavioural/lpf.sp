* Behavioural low-pass filter
.subckt lpf inp inn outp outn t0 t1 t2 t3 vbn vdd vss rload=1k cload=100f cext=0 scale=1
Bg vss o I = 0.5m*(v(inp)-v(inn))
Ro o vss {rload}
Co o vss {cload}
Bop outp vss V = 0.45 + v(o)/2
Bon outn vss V = 0.45 - v(o)/2
.ends
