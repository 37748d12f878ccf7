* natsym front-mode -3 dB frequency at the trim code nearest 5 kHz, choppers static
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.param front_mode=1
.save v(outp) v(outn)

* the frequency falls as the code rises, so the search starts at mid code and
* steps towards 5 kHz until the error grows or the code runs out; every AC
* run costs a fresh operating point, which is why all eight codes are not swept
.control
set trim_code = 4
set trim_step = 0
set best_error = 1e9
foreach attempt 1 2 3 4 5 6 7 8
  let c = $trim_code
  let b2 = floor(c/4)
  let b1 = floor(c/2) - 2*b2
  let b0 = c - 2*floor(c/2)
  alterparam acd=1
  alterparam t2=$&b2
  alterparam t1=$&b1
  alterparam t0=$&b0
  reset
  ac dec 50 200 20k
  let gain = db(v(outp)-v(outn))
  meas ac g_dc find gain at=200
  let rel = gain - g_dc
  meas ac f3db when rel=-3 fall=1
  let f_khz = f3db/1000
  echo "f3db_khz_code$trim_code = $&f_khz"
  let error = abs(f_khz - 5)
  if error >= $best_error
    break
  end
  set best_error = "$&error"
  set best_khz = "$&f_khz"
  set best_code = "$trim_code"
  let macro_gain = 10^(g_dc/20)
  set macro_gain = "$&macro_gain"
  if $trim_step = 0
    set trim_step = 1
    if f_khz < 5
      set trim_step = -1
    end
  end
  let next = c + $trim_step
  if next < 0
    break
  end
  if next > 7
    break
  end
  set trim_code = "$&next"
  destroy all
end
echo "best_code = $best_code"
echo "f3db_best_khz = $best_khz"
echo "macro_gain_static = $macro_gain"
.endc
.end
