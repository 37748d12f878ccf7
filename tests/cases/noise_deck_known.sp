* noise shares: biquad1 flat as extracted, biquad2 from its schematic
.subckt biquad1 inp inn outp outn vcm vbp_unit vbn_unit vbp_damp vbn_damp
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss
X0 xgin_xcore_sp vbp_unit xgin_xcore_ts_p vdd sg13_lv_pmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=14u pre_layout=0
X1 x1p inn xgin_xcore_sp xgin_xcore_sp sg13_lv_pmos w=23.5u l=19u
X2 vdd net_1_2 vss rppd l=0.11m w=0.5u
X3 net_1_2 xgin_xcore_ts_p vss rppd l=0.11m w=0.5u
X4 x1p vbn_unit xgin_xcore_lf_p vss sg13_lv_nmos w=3u l=80u
X5 xgin_xcore_lf_p net_3_4 vss rppd l=0.1165m w=0.5u
X6 net_3_4 vss vss rppd l=0.1165m w=0.5u
X7 xgin_xcore_sp net_5_6 vss rppd l=53u w=0.5u
X8 net_5_6 xgin_xcore_ds1_p vss rppd l=53u w=0.5u
X9 xgin_xcore_ds1_p tr2 xgin_xcore_ds2_p vdd sg13_lv_pmos w=4u l=0.5u
X10 xgin_xcore_cms x1p xgin_xcore_da xgin_xcore_da sg13_lv_pmos w=4u l=4u
X11 vdd xgin_xcore_tda vss rppd l=0.11m w=0.5u
X12 x1p shorten x1n vss sg13_lv_nmos w=0.5u l=0.5u
X13 vss vss vss rppd l=0.11m w=0.5u
X14 x1p vss cap_cmim l=28.8u w=28.8u
X15 xdamp_xcore_ts_n vbp_damp xdamp_xcore_sn vdd sg13_lv_pmos w=14u l=14u
X16 xdamp_xcore_dc_s vss vss rppd l=0.2330m w=0.5u
X17 xgfb_xcore_lc_n net_7_8 vss rppd l=0.1165m w=0.5u
X18 net_7_8 vss vss rppd l=0.1165m w=0.5u
Cw0 net_9_10 x1p 1f
Rfloat0 net_9_10 0 1e15
.ends biquad1

.subckt gm_cell inp inn outp outn vcm vbp vbn tr0 tr0b tr1 tr1b tr2 tr2b vdd vss rscale=1 iscale=1
XMtail_p sp vbp ts_p vdd sg13_lv_pmos w=14u l=14u
XMpair_p outp inn sp sp sg13_lv_pmos w=23.5u l=19u
XMload_p outp vbn lf_p vss sg13_lv_nmos w=12u l=80u ng=4
XRload_p_1 lf_p vss vss rppd w=0.5e-6 l='2912.5e-6/iscale' m=1 b=0
XRdeg_fix_p_1 sp ds1_p vss rppd w=0.5e-6 l='lfix*rscale' m=1 b=0
.ends

.subckt gm_1u26 inp inn outp outn vcm vbp vbn tr0 tr0b tr1 tr1b tr2 tr2b vdd vss
xcore inp inn outp outn vcm vbp vbn tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_cell rscale=1 iscale=1
.ends

.subckt node_short a b vcm shorten precharge vss
XMshort a shorten b vss sg13_lv_nmos w=0.5u l=0.5u
.ends

.subckt biquad2 inp inn outp outn vcm vbp_unit vbn_unit vbp_damp vbn_damp
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss
xgin inp inn x1p x1n vcm vbp_unit vbn_unit tr0 tr0b tr1 tr1b tr2 tr2b vdd vss gm_1u26
xs1 x1p x1n vcm shorten precharge vss node_short
xw_xgin_sp xgin.xcore.sp vss cparasitic c=5f
.ends biquad2

.subckt natsym vdd vss inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good
xbq1 inp inn mid_p mid_n vcm vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss biquad1
xbq2 mid_p mid_n outp outn vcm vbp_1u26 vbn_1u26 vbp_0u96 vbn_0u96
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss biquad2
.ends natsym

xdut vdd 0 inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good natsym
rsigp sigp inp 1k
.control
let noise_uvrms = 1
.endc
.end
