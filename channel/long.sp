* Board channel, long: 16 dB at 8 GHz
.subckt channel_long inp inn outp outn

* connector pad and via, each end
.param c_pad=300f
Cpad_inp inp 0 {c_pad}
Cpad_inn inn 0 {c_pad}
Cpad_outp outp 0 {c_pad}
Cpad_outn outn 0 {c_pad}

* 228 sections, 162 mm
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
X11 p10 n10 p11 n11 channel_ten
X12 p11 n11 p12 n12 channel_ten
X13 p12 n12 p13 n13 channel_ten
X14 p13 n13 p14 n14 channel_ten
X15 p14 n14 p15 n15 channel_ten
X16 p15 n15 p16 n16 channel_ten
X17 p16 n16 p17 n17 channel_ten
X18 p17 n17 p18 n18 channel_ten
X19 p18 n18 p19 n19 channel_ten
X20 p19 n19 p20 n20 channel_ten
X21 p20 n20 p21 n21 channel_ten
X22 p21 n21 p22 n22 channel_ten
X23 p22 n22 p23 n23 channel_section
X24 p23 n23 p24 n24 channel_section
X25 p24 n24 p25 n25 channel_section
X26 p25 n25 p26 n26 channel_section
X27 p26 n26 p27 n27 channel_section
X28 p27 n27 p28 n28 channel_section
X29 p28 n28 p29 n29 channel_section
X30 p29 n29 outp outn channel_section
.ends channel_long
