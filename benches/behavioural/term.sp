* Behavioural termination: ideal 50 ohm legs and pad capacitance
.subckt term padp padn cm t0 t1 t2 t3 vdd vss
Rp padp cm 50
Rn padn cm 50
Cp padp vss 200f
Cn padn vss 200f
Rtop vdd cm 2.5k
Rbot cm vss 4.5k
Ccm cm vss 2p
.ends
