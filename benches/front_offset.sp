* natsym front-mode offset residue and output ripple for one mismatch sample, chopping at 16.384 kHz
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-3
.save v(outp) v(outn)

* reltol 1e-3 runs the chopped transient in 60% of the time at reltol 1e-4;
* on the first sample the residue moved by 0.04 uV and the ripple by 1%. The
* ripple needs steps of 1 us: at 5 us it read 12% low

* the chopped transient starts from the front-mode operating point in one
* phase, where the output holds eight times the raw offset; the filter's
* slowest pole decays with about 83 us, so the average is taken over the
* last three chop periods after 500 us
.control
op
let vod = v(outp)-v(outn)
set vod_direct = "$&vod"
destroy all

* static gain in front mode, which refers the difference to the input
alterparam front_mode=1
alterparam acd=1
reset
ac lin 1 200 200
let gain = mag(v(outp)-v(outn))
set gain_front = "$&gain"
destroy all

alterparam acd=0
alterparam chopping=1
reset
tran 1u 700u
let vod = v(outp)-v(outn)
let period = 1/16384
let start = 700e-6 - 3*period
meas tran vod_front avg vod from=$&start to=700u
meas tran vod_max max vod from=$&start to=700u
meas tran vod_min min vod from=$&start to=700u
let previous = start - period
meas tran vod_before avg vod from=$&previous to=$&start

* residue: front mode less direct mode on the same sample, at the input;
* the macro's whole front-mode offset is printed beside it
let residue_uv = 1e6*(vod_front - $vod_direct)/$gain_front
let offset_front_mv = 1000*vod_front/$gain_front
let ripple_uvpp = 1e6*(vod_max - vod_min)
let drift_uv = 1e6*(vod_front - vod_before)/$gain_front
echo "gain_static = $gain_front"
echo "residue_uv = $&residue_uv"
echo "offset_front_mv = $&offset_front_mv"
echo "ripple_uvpp = $&ripple_uvpp"
echo "settling_drift_uv = $&drift_uv"
.endc
.end
