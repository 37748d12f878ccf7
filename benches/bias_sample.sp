* natsym bias block alone: enable after a settled power-down, then bias-good and the kick node
.option method=gear reltol=1e-4
.save v(vdd) v(bias_good) v(xbias.start_kick) v(xbias.kick_done) v(xbias.det) i(vdd)

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* enable from dvdd through 1 kOhm with a 1 ns edge at 20 us; the shorts stay
* closed, as the sequencer holds them until bias-good; code 4 is mid code
venable len 0 pwl(0 0 20u 0 20.001u {dvdd})
rlen len bias_en 1k
rlsh dvdd short 1k
rlt2 dvdd trim2 1k
rlt1 0 trim1 1k
rlt0 0 trim0 1k
rlfront 0 front_en 1k
rlchop 0 chop 1k

xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b front_en chop vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

* the cells' gates on the lines, about 1 pF each
cvbp1 vbp_1u26 vdd 1p
cvbn1 vbn_1u26 0 1p
cvbp2 vbp_2u33 vdd 1p
cvbn2 vbn_2u33 0 1p
cvbp0 vbp_0u96 vdd 1p
cvbn0 vbn_0u96 0 1p

.control
tran 0.2u 320u
let t_enable = 20e-6
let half_vdd = v(vdd)[0]/2

* a flag that never rises keeps the run length as its figure
let good_at = 320e-6
meas tran good_at when v(bias_good)=$&half_vdd rise=1
let bias_good_us = 1e6*(good_at - t_enable)
echo "bias_good_us = $&bias_good_us"

* the kick node and the flag's delay node once the core runs
meas tran kick_end avg v(xbias.start_kick) from=300u to=320u
meas tran kick_done_end avg v(xbias.kick_done) from=300u to=320u
meas tran det_end avg v(xbias.det) from=300u to=320u
meas tran idd avg i(vdd) from=300u to=320u
let kick_mv = 1000*kick_end
let idd_ua = -1e6*idd
echo "kick_mv = $&kick_mv"
echo "kick_done_v = $&kick_done_end"
echo "det_v = $&det_end"
echo "idd_ua = $&idd_ua"
.endc
.end
