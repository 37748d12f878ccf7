* natsym model: a front stage and two Tow-Thomas biquads of gm_model cells, pin for pin with natsym
* the .model cards gm_1u26_model, gm_2u33_model, gm_0u96_model and front_model and the
* parameters c_x1p to c_x4n, c_inp, c_inn, cc1_* and cc2_* come from a model_parameters.spice written by
* model/model_bench.py; vos_* are the cells' own offsets, zero unless drawn, and vos_front
* is the front stage's residue after chopping, also zero unless drawn

.subckt biquad1_model inp inn outp outn vcm vss vos_in=0 vos_damp=0 vos_int=0 vos_fb=0
nin inp inn x1p x1n vcm gm_1u26_model voffset={vos_in}
ndamp x1p x1n x1n x1p vcm gm_2u33_model voffset={vos_damp}
nint x1p x1n outp outn vcm gm_1u26_model voffset={vos_int}
nfb outp outn x1n x1p vcm gm_1u26_model voffset={vos_fb}

* integrating nodes: capacitor array and extracted wiring to ground
c1p x1p vss {c_x1p}
c1n x1n vss {c_x1n}
c2p outp vss {c_x2p}
c2n outn vss {c_x2n}

* extracted wiring between the signal nets; the inputs' own wiring to ground
* is left out, since the source impedance drives it
cc1 inp inn {cc1_inp_inn}
cc2 inp x1p {cc1_inp_x1p}
cc3 inp x1n {cc1_inp_x1n}
cc4 inp outp {cc1_inp_x2p}
cc5 inp outn {cc1_inp_x2n}
cc6 inn x1p {cc1_inn_x1p}
cc7 inn x1n {cc1_inn_x1n}
cc8 inn outp {cc1_inn_x2p}
cc9 inn outn {cc1_inn_x2n}
cc10 x1p x1n {cc1_x1p_x1n}
cc11 x1p outp {cc1_x1p_x2p}
cc12 x1p outn {cc1_x1p_x2n}
cc13 x1n outp {cc1_x1n_x2p}
cc14 x1n outn {cc1_x1n_x2n}
cc15 outp outn {cc1_x2p_x2n}
.ends biquad1_model

.subckt biquad2_model inp inn outp outn vcm vss vos_in=0 vos_damp=0 vos_int=0 vos_fb=0
nin inp inn x1p x1n vcm gm_1u26_model voffset={vos_in}
nint x1p x1n outp outn vcm gm_1u26_model voffset={vos_int}
ndamp outp outn outn outp vcm gm_0u96_model voffset={vos_damp}
nfb outp outn x1n x1p vcm gm_1u26_model voffset={vos_fb}

* integrating nodes: capacitor array and extracted wiring to ground; the
* wiring of the inputs to ground is part of c_x2p and c_x2n
c1p x1p vss {c_x3p}
c1n x1n vss {c_x3n}
c2p outp vss {c_x4p}
c2n outn vss {c_x4n}

* extracted wiring between the signal nets
cc1 inp inn {cc2_x2p_x2n}
cc2 inp x1p {cc2_x2p_x3p}
cc3 inp x1n {cc2_x2p_x3n}
cc4 inp outp {cc2_x2p_x4p}
cc5 inp outn {cc2_x2p_x4n}
cc6 inn x1p {cc2_x2n_x3p}
cc7 inn x1n {cc2_x2n_x3n}
cc8 inn outp {cc2_x2n_x4p}
cc9 inn outn {cc2_x2n_x4n}
cc10 x1p x1n {cc2_x3p_x3n}
cc11 x1p outp {cc2_x3p_x4p}
cc12 x1p outn {cc2_x3p_x4n}
cc13 x1n outp {cc2_x3n_x4p}
cc14 x1n outn {cc2_x3n_x4n}
cc15 outp outn {cc2_x4p_x4n}
.ends biquad2_model

.subckt natsym vdd vss inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good
+ front_en chop
+ vos1_in=0 vos1_damp=0 vos1_int=0 vos1_fb=0 vos2_in=0 vos2_damp=0 vos2_int=0 vos2_fb=0 vos_front=0
nfront inp inn o_p o_n vcm front_en vdd vss front_model voffset={vos_front}

* biquad1's input wiring to ground, driven by the front stage or through the bypass
cinp o_p vss {c_inp}
cinn o_n vss {c_inn}

xbq1 o_p o_n mid_p mid_n vcm vss biquad1_model
+ vos_in={vos1_in} vos_damp={vos1_damp} vos_int={vos1_int} vos_fb={vos1_fb}
xbq2 mid_p mid_n outp outn vcm vss biquad2_model
+ vos_in={vos2_in} vos_damp={vos2_damp} vos_int={vos2_int} vos_fb={vos2_fb}

* the model is biased and trimmed to mid code by its parameters, so bias_en,
* short and the trim pins are not used and bias_good is held high; the front
* stage is not chopped, so chop is not used either
rgood bias_good vdd 1meg
.ends natsym
