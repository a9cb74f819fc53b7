* Behavioural power comparator: decision held low
.subckt powcmp lp ln hp hn strobe az r0 r1 r2 r3 r4 r5 r6 up vbn vdd vss
Rup up vss 1k
.ends
