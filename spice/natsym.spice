* natsym: fourth-order Butterworth gm-C low-pass, two biquads and their bias
.subckt natsym vdd vss inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good
+ front_en chop

xbias vdd vss bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b front_en chop vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

* chopped gain-8 front stage, bypassed in direct mode
xfront inp inn o_p o_n vcm vbp_front vbn_front cha chab chb chbb byp bypb fonb hold vdd vss front

xbq1 o_p o_n mid_p mid_n vcm vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss biquad1
xbq2 mid_p mid_n outp outn vcm vbp_1u26 vbn_1u26 vbp_0u96 vbn_0u96
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd vss biquad2

* estimated top-level wiring: bias lines and vcm run across both sections
xwvcm vcm vss cparasitic c=150f
xwp1 vbp_1u26 vdd cparasitic c=100f
xwn1 vbn_1u26 vss cparasitic c=100f

* estimated wiring from the front stage to biquad1's input
xwop o_p vss cparasitic c=30f
xwon o_n vss cparasitic c=30f
.ends natsym
