* natsym -3 dB frequency at mid code in direct mode, for a temperature sweep
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
alterparam acd=1
reset
ac dec 200 10 20k
let gain = db(v(outp)-v(outn))
meas ac g_low find gain at=20
let rel = gain - g_low
meas ac f3db when rel=-3 fall=1
let f3db_khz = f3db/1000
echo "f3db_khz = $&f3db_khz"
.endc
.end
