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

* estimated wire loads of each cell, as in the leaf before it was drawn; a
* name like xgin.xcore.sp reaches the cell's internal node of that name
xw_xgin_sp xgin.xcore.sp vss cparasitic c=5f
xw_xgin_sn xgin.xcore.sn vss cparasitic c=5f
xw_xgin_cmc xgin.xcore.cmc vss cparasitic c=5f
xw_xgin_inp inp vss cparasitic c=5f
xw_xgin_inn inn vss cparasitic c=5f
xw_xgin_outp x1p vss cparasitic c=10f
xw_xgin_outn x1n vss cparasitic c=10f
xw_xdamp_sp xdamp.xcore.sp vss cparasitic c=5f
xw_xdamp_sn xdamp.xcore.sn vss cparasitic c=5f
xw_xdamp_cmc xdamp.xcore.cmc vss cparasitic c=5f
xw_xdamp_inp outp vss cparasitic c=5f
xw_xdamp_inn outn vss cparasitic c=5f
xw_xdamp_outp outn vss cparasitic c=10f
xw_xdamp_outn outp vss cparasitic c=10f
xw_xgint_sp xgint.xcore.sp vss cparasitic c=5f
xw_xgint_sn xgint.xcore.sn vss cparasitic c=5f
xw_xgint_cmc xgint.xcore.cmc vss cparasitic c=5f
xw_xgint_inp x1p vss cparasitic c=5f
xw_xgint_inn x1n vss cparasitic c=5f
xw_xgint_outp outp vss cparasitic c=10f
xw_xgint_outn outn vss cparasitic c=10f
xw_xgfb_sp xgfb.xcore.sp vss cparasitic c=5f
xw_xgfb_sn xgfb.xcore.sn vss cparasitic c=5f
xw_xgfb_cmc xgfb.xcore.cmc vss cparasitic c=5f
xw_xgfb_inp outp vss cparasitic c=5f
xw_xgfb_inn outn vss cparasitic c=5f
xw_xgfb_outp x1n vss cparasitic c=10f
xw_xgfb_outn x1p vss cparasitic c=10f
.ends biquad2
