* biquad2: Tow-Thomas gm-C section, Q 1.307, damping on the second integrator
.subckt biquad2 inp inn outp outn vcm vbp_unit vbn_unit vbp_damp vbn_damp
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss

* input, integrator and feedback cells; the feedback cell returns to x1 and
* the damping cell to the output node, each with its outputs crossed, so both
* subtract. Damping the output node keeps its noise out of the passband.
xgin inp inn x1p x1n vcm vbp_unit vbn_unit tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_1u26
xgint x1p x1n outp outn vcm vbp_unit vbn_unit tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_1u26
xdamp outp outn outn outp vcm vbp_damp vbn_damp tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_0u96
xgfb outp outn x1n x1p vcm vbp_unit vbn_unit tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_1u26

* integrating capacitors, one array per half
xc1p x1p vss integrator_cap
xc1n x1n vss integrator_cap
xc2p outp vss integrator_cap
xc2n outn vss integrator_cap

xs1 x1p x1n vcm shorten precharge vss node_short
xs2 outp outn vcm shorten precharge vss node_short
.ends biquad2
