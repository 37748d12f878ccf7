* natsym response at mid code, and the pairs' headroom at full scale
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
alterparam acd=1
reset
ac dec 50 10 100k
let gain = db(v(outp)-v(outn))
meas ac g_dc find gain at=20
let rel = gain - g_dc
meas ac f3db when rel=-3 fall=1
let f_lo = 0.1*f3db
let f_hi = 2*f3db
let ideal = -10*log10(1+(frequency/f3db)^8)
let deviation = abs(rel - ideal)
meas ac shape_max max deviation from=$&f_lo to=$&f_hi
let f3db_mid_khz = f3db/1000
echo "f3db_mid_khz = $&f3db_mid_khz"
echo "shape_error_db = $&shape_max"
echo "dc_gain_db = $&g_dc"
.endc
.end
