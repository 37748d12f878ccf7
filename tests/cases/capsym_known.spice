* biquad1 reduced to two cap_cmim units per half, in the extracted netlist's own format
* x1p carries 2 fF more than x1n, outp and outn are equal
* net pairs: xgin sp 0.675 fF over sn, xgfb tdb 0.2 fF over tda, inn 0.05 fF
* over inp, xdamp lc_p and lf_n 0.1 fF over their partners, every other pair equal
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
Cb_xgin_sp xgin_xcore_sp xgin_xcore_sn 2f
Cb_xgin_ts_p xgin_xcore_ts_p xgin_xcore_ts_n 2f
Cb_xgin_ds1_p xgin_xcore_ds1_p xgin_xcore_ds1_n 2f
Cb_xgin_ds2_p xgin_xcore_ds2_p xgin_xcore_ds2_n 2f
Cb_xgin_ds3_p xgin_xcore_ds3_p xgin_xcore_ds3_n 2f
Cb_xgin_lc_p xgin_xcore_lc_p xgin_xcore_lc_n 2f
Cb_xgin_lf_p xgin_xcore_lf_p xgin_xcore_lf_n 2f
Cb_xgin_da xgin_xcore_da xgin_xcore_db 2f
Cb_xgin_tda xgin_xcore_tda xgin_xcore_tdb 2f
Cb_xdamp_sp xdamp_xcore_sp xdamp_xcore_sn 2f
Cb_xdamp_ts_p xdamp_xcore_ts_p xdamp_xcore_ts_n 2f
Cb_xdamp_ds1_p xdamp_xcore_ds1_p xdamp_xcore_ds1_n 2f
Cb_xdamp_ds2_p xdamp_xcore_ds2_p xdamp_xcore_ds2_n 2f
Cb_xdamp_ds3_p xdamp_xcore_ds3_p xdamp_xcore_ds3_n 2f
Cb_xdamp_lc_p xdamp_xcore_lc_p xdamp_xcore_lc_n 2f
Cb_xdamp_lf_p xdamp_xcore_lf_p xdamp_xcore_lf_n 2f
Cb_xdamp_da xdamp_xcore_da xdamp_xcore_db 2f
Cb_xdamp_tda xdamp_xcore_tda xdamp_xcore_tdb 2f
Cb_xgint_sp xgint_xcore_sp xgint_xcore_sn 2f
Cb_xgint_ts_p xgint_xcore_ts_p xgint_xcore_ts_n 2f
Cb_xgint_ds1_p xgint_xcore_ds1_p xgint_xcore_ds1_n 2f
Cb_xgint_ds2_p xgint_xcore_ds2_p xgint_xcore_ds2_n 2f
Cb_xgint_ds3_p xgint_xcore_ds3_p xgint_xcore_ds3_n 2f
Cb_xgint_lc_p xgint_xcore_lc_p xgint_xcore_lc_n 2f
Cb_xgint_lf_p xgint_xcore_lf_p xgint_xcore_lf_n 2f
Cb_xgint_da xgint_xcore_da xgint_xcore_db 2f
Cb_xgint_tda xgint_xcore_tda xgint_xcore_tdb 2f
Cb_xgfb_sp xgfb_xcore_sp xgfb_xcore_sn 2f
Cb_xgfb_ts_p xgfb_xcore_ts_p xgfb_xcore_ts_n 2f
Cb_xgfb_ds1_p xgfb_xcore_ds1_p xgfb_xcore_ds1_n 2f
Cb_xgfb_ds2_p xgfb_xcore_ds2_p xgfb_xcore_ds2_n 2f
Cb_xgfb_ds3_p xgfb_xcore_ds3_p xgfb_xcore_ds3_n 2f
Cb_xgfb_lc_p xgfb_xcore_lc_p xgfb_xcore_lc_n 2f
Cb_xgfb_lf_p xgfb_xcore_lf_p xgfb_xcore_lf_n 2f
Cb_xgfb_da xgfb_xcore_da xgfb_xcore_db 2f
Cb_xgfb_tda xgfb_xcore_tda xgfb_xcore_tdb 2f
Cp0 xgin_xcore_sp vss 1.2f
Cp1 xgin_xcore_sn vss 0.525f
Cp2 xgin_xcore_sp__1 vtail 0.4f
Cp3 xgin_xcore_sn__2 vtail 0.4f
Cp4 vss xgfb_xcore_tdb 0.2f
Cp5 inn vss 0.05f
Cp6 xdamp_xcore_lc_p xdamp_xcore_lf_n 0.1f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends biquad1
