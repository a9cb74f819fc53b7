* Board channel, short: 8 dB at 8 GHz
.subckt channel_short inp inn outp outn

* connector pad and via, each end
.param c_pad=300f
Cpad_inp inp 0 {c_pad}
Cpad_inn inn 0 {c_pad}
Cpad_outp outp 0 {c_pad}
Cpad_outn outn 0 {c_pad}

* 108 sections, 77 mm
X1 inp inn p1 n1 channel_ten
X2 p1 n1 p2 n2 channel_ten
X3 p2 n2 p3 n3 channel_ten
X4 p3 n3 p4 n4 channel_ten
X5 p4 n4 p5 n5 channel_ten
X6 p5 n5 p6 n6 channel_ten
X7 p6 n6 p7 n7 channel_ten
X8 p7 n7 p8 n8 channel_ten
X9 p8 n8 p9 n9 channel_ten
X10 p9 n9 p10 n10 channel_ten
X11 p10 n10 p11 n11 channel_section
X12 p11 n11 p12 n12 channel_section
X13 p12 n12 p13 n13 channel_section
X14 p13 n13 p14 n14 channel_section
X15 p14 n14 p15 n15 channel_section
X16 p15 n15 p16 n16 channel_section
X17 p16 n16 p17 n17 channel_section
X18 p17 n17 outp outn channel_section
.ends channel_short
