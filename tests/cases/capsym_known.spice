* biquad1 reduced to two cap_cmim units per half, in the extracted netlist's own format
* x1p carries 2 fF more than x1n, outp and outn are equal
.subckt biquad1 inp inn outp outn vcm vbp_unit vbn_unit
+ vbp_damp vbn_damp
X0 x1p vss cap_cmim l=28.8u w=28.8u
X1 x1p vss cap_cmim l=28.8u w=28.8u
XC2 x1n vss cap_cmim w=28.8e-6 l=28.8e-6
C3 x1n vss cap_cmim w = 28.8u l = 28.8u
X4 outp vss cap_cmim l=28.8u w=28.8u m=2
X5 outn vss cap_cmim
+ l=28.8u w=28.8u m=2
X6 x1p inp vtail vdd sg13_lv_pmos w=2u l=1u ng=1
X7 vtail vdd vss rppd w=0.5u l=10u
Cw0 x1p vss 10f
Cw1 x1n vss 8fF
Cw2 x1p x1n 5e-15
Cw3 untied_substrate x1p 3.0e-15
Cw4 x1n untied_substrate 0.003p
Cw5 outp vss 1.2f $ wiring over the array
Cw6 OUTN vss 1.2f
Cw7 outp x1p -0.5f
Cw8 outn x1n -0.5f
Cw9 x1p x1p 7f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends biquad1
