* natsym -3 dB frequency at every trim code, the code nearest 5 kHz, and the range left around it
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
set best_error = 1e9
set f_codes = ( )
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  alterparam acd=1
  alterparam t2=$&b2
  alterparam t1=$&b1
  alterparam t0=$&b0
  reset
  ac dec 50 100 100k
  let gain = db(v(outp)-v(outn))
  meas ac g_dc find gain at=200
  let rel = gain - g_dc
  meas ac f3db when rel=-3 fall=1
  let f_khz = f3db/1000
  echo "f3db_khz_code$code = $&f_khz"
  set f_codes = ( $f_codes "$&f_khz" )
  let error = abs(f_khz - 5)
  if error < $best_error
    set best_error = "$&error"
    set best_khz = "$&f_khz"
    set best_code = "$code"
  end
end
echo "best_code = $best_code"
echo "f3db_best_khz = $best_khz"

* the frequency falls as the code rises; the list is indexed from 1, so code
* c sits at c + 1. Range left: the smaller of the shifts that code 0 and
* code 7 still give beyond the best code. Steps: the ratio of the codes on
* either side of the best code, in percent
let best = $best_code + 1
let shift_up = 0
let shift_down = 0
let step_max = 0
if $best_code > 0
  let lower = best - 1
  let shift_up = 100*($f_codes[1]/$best_khz - 1)
  let step = 100*($f_codes[$&lower]/$best_khz - 1)
  if step > step_max
    let step_max = step
  end
end
if $best_code < 7
  let upper = best + 1
  let shift_down = 100*(1 - $f_codes[8]/$best_khz)
  let step = 100*($best_khz/$f_codes[$&upper] - 1)
  if step > step_max
    let step_max = step
  end
end
let range_left = shift_up
if shift_down < shift_up
  let range_left = shift_down
end
echo "trim_range_left_pct = $&range_left"
echo "trim_step_max_pct = $&step_max"
.endc
.end
