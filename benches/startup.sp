* natsym bias start-up: supply ramp, enable, and 1 us and 10 us enable pulses
.include benches/dut.inc
.option method=gear reltol=1e-4
.param ten=1u twidth=1
.save v(vdd) v(bias_good) v(xdut.vbp_1u26) v(xdut.vbn_1u26) i(vdd)

* logic from dvdd through 1 kOhm with 1 ns edges; dvdd follows the supply ramp
vdvdd dvdd 0 dc {dvdd} pwl(0 {dvdd*(1-ramp)} 10u {dvdd})
vshape enshape 0 pwl(0 0 {ten} 0 {ten+1n} 1 {ten+twidth} 1 {ten+twidth+1n} 0)
blen len 0 v = v(dvdd)*v(enshape)
rlen len bias_en 1k
rlsh dvdd short 1k
vlt2 lt2 0 dc 0 pwl(0 0 10u {dvdd})
rlt2 lt2 trim2 1k
rlt1 0 trim1 1k
rlt0 0 trim0 1k

.control
* supply ramp with enable high: time from the start of the ramp
alterparam ramp=1
alterparam ten=1n
reset
tran 0.2u 400u
let half_vdd = v(vdd)[length(v(vdd))-1]/2
meas tran good_at when v(bias_good)=$&half_vdd rise=1
meas tran line_end find v(xdut.vbp_1u26) at=400u
let line_error = abs(v(xdut.vbp_1u26) - line_end)
meas tran line_at when line_error=0.005 fall=last
let ramp_at = good_at
if line_at > good_at
  let ramp_at = line_at
end
let ramp_us = 1e6*ramp_at
echo "ramp_bias_good_us = $&ramp_us"
meas tran ramp_idd avg i(vdd) from=350u to=400u
let ramp_active_ua = -1e6*ramp_idd
echo "ramp_active_ua = $&ramp_active_ua"
set ramp_us = "$&ramp_us"
destroy all

* enable rising 20 us after a settled power-down
alterparam ramp=0
alterparam ten=20u
reset
tran 0.2u 420u
let half_vdd = v(vdd)[length(v(vdd))-1]/2
meas tran good_at when v(bias_good)=$&half_vdd rise=1
meas tran line_end find v(xdut.vbp_1u26) at=420u
let line_error = abs(v(xdut.vbp_1u26) - line_end)
meas tran line_at when line_error=0.005 fall=last
let enable_at = good_at
if line_at > good_at
  let enable_at = line_at
end
let enable_us = 1e6*(enable_at - 20u)
echo "enable_bias_good_us = $&enable_us"
let worst = enable_us
if $ramp_us > enable_us
  let worst = $ramp_us
end
echo "bias_good_us = $&worst"
destroy all

* enable pulses, then 150 us of power-down
foreach width 1u 10u
  alterparam ten=20u
  alterparam twidth=$width
  reset
  tran 0.2u 200u
  meas tran good_end find v(bias_good) at=200u
  meas tran line_p_end find v(xdut.vbp_1u26) at=200u
  meas tran line_n_end find v(xdut.vbn_1u26) at=200u
  meas tran idd_end avg i(vdd) from=180u to=200u
  let idd_na = -1e9*idd_end
  let vbp_off_mv = 1000*(v(vdd)[0] - line_p_end)
  let vbn_off_mv = 1000*line_n_end
  echo "pulse_bias_good_v_$width = $&good_end"
  echo "pulse_idd_na_$width = $&idd_na"
  echo "pulse_vbp_below_vdd_mv_$width = $&vbp_off_mv"
  echo "pulse_vbn_above_vss_mv_$width = $&vbn_off_mv"
  destroy all
end
.endc
.end
