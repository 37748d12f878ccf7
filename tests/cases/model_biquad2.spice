* biquad2 for the model bench's tests: two integrator_cap arrays per node pair
* and wire loads of known size, unequal between the halves
.subckt biquad2 inp inn outp outn vcm vbp_unit vbn_unit vbp_damp vbn_damp
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss
xgin inp inn x1p x1n vcm vbp_unit vbn_unit tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_1u26
xdamp outp outn outn outp vcm vbp_damp vbn_damp tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_0u96
xc1p x1p vss integrator_cap
xc1n x1n vss integrator_cap
xc2p outp vss integrator_cap
xc2n outn vss integrator_cap
xs1 x1p x1n vcm shorten precharge vss node_short
xw_a x1p vss cparasitic c=10f
xw_b x1p vss cparasitic c=5f
xw_c x1n vss cparasitic c=20f
xw_d outn vss cparasitic c=1p
xw_e inp vss cparasitic c=5f
xw_f xgin.xcore.sp vss cparasitic c=5f
.ends biquad2
.subckt integrator_cap node vss
XC1 node vss cap_cmim w=20e-6 l=20e-6 m=1
XC2 node vss cap_cmim w=20e-6 l=20e-6 m=1
.ends
