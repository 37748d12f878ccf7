* natsym -3 dB frequency at every trim code, and the code nearest 5 kHz
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
set best_error = 1e9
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
  let error = abs(f_khz - 5)
  if error < $best_error
    set best_error = "$&error"
    set best_khz = "$&f_khz"
    set best_code = "$code"
  end
end
echo "best_code = $best_code"
echo "f3db_best_khz = $best_khz"
.endc
.end
