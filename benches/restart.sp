* natsym bias restart: a core found stopped while enabled, with the kick node discharged
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(vdd) v(bias_good) v(xdut.vbp_1u26) v(xdut.xbias.start_kick)

* supply up and enable high from the start, so no edge arms the kick; the
* operating point is solved with the core off and the kick node at 0 V, the
* state that a core left by a supply dip reaches through leakage
.ic v(xdut.xbias.pcore)={vdd} v(xdut.xbias.ncore)=0 v(xdut.xbias.start_kick)=0

.control
tran 0.2u 300u
let half_vdd = v(vdd)[0]/2

* a core that never restarts keeps the run length as its figure
let good_at = 300e-6
meas tran good_at when v(bias_good)=$&half_vdd rise=1
let restart_us = 1e6*good_at
echo "bias_good_us = $&restart_us"
.endc
.end
