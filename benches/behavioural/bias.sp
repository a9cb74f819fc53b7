* Behavioural bias: fixed gate voltage
.subckt bias vbn vdd vss
Vb vbn vss 0.38
.ends
