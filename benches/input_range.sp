* natsym input range in front mode: differential DC input at which the incremental gain falls by 1%
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(inp) v(inn) v(outp) v(outn)

* one current source between the pins drives them apart through the 1 kOhm
* source resistors of dut.inc, so the common mode stays at 0.38 V while a
* single dc sweep sets the differential input (2 kOhm times the current)
idiff inn inp dc 0

.control
* choppers static in each phase; the gain is the slope of the DC transfer,
* taken against its value at zero input
alterparam front_mode=1
foreach k 0 1
  alterparam phase=$k
  reset
  dc idiff -20u 20u 0.2u
  let vin = v(inp)-v(inn)
  let vod = v(outp)-v(outn)
  let gain = deriv(vod)/deriv(vin)
  let g0 = gain[100]
  let ratio = gain/g0
  meas dc low find vin when ratio=0.99 rise=1
  meas dc high find vin when ratio=0.99 fall=1
  let low_mv = 1000*low
  let high_mv = 1000*high
  set g0_$k = "$&g0"
  set low_$k = "$&low_mv"
  set high_$k = "$&high_mv"
  destroy all
end

* compose would read "10.2 -9.8" as a difference, so the ends are set one by one
let ends = vector(4)
let ends[0] = $high_0
let ends[1] = $low_0
let ends[2] = $high_1
let ends[3] = $low_1
let range_mv = vecmin(abs(ends))
echo "gain_small_signal = $g0_0"
echo "gain_small_signal_phase1 = $g0_1"
echo "range_positive_mv = $high_0"
echo "range_negative_mv = $low_0"
echo "range_positive_phase1_mv = $high_1"
echo "range_negative_phase1_mv = $low_1"
echo "input_range_mv = $&range_mv"
.endc
.end
