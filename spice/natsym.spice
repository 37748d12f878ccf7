* natsym: fourth-order Butterworth gm-C low-pass, two biquads and their bias
.subckt natsym vdd vss inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good

xbias vdd vss bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b bias

xbq1 inp inn mid_p mid_n vcm vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss biquad1
xbq2 mid_p mid_n outp outn vcm vbp_1u26 vbn_1u26 vbp_0u96 vbn_0u96
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss biquad2

* estimated top-level wiring: bias lines and vcm run across both sections
xwvcm vcm vss cparasitic c=150f
xwp1 vbp_1u26 vdd cparasitic c=100f
xwn1 vbn_1u26 vss cparasitic c=100f
.ends natsym
