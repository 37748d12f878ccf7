* natsym response at mid code, and the headroom of the pairs, loads and tails at full scale
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4

* every node is saved: the inner nets of a drawn block carry their extracted
* names in the sign-off and their schematic names in a schematic run, and
* benches/inner_nets.py finds either in the raw file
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
destroy all

* full scale, 160 mVpp differential near the corner: the least source-drain
* or drain-source voltage of the pairs, the loads (fixed and CMFB parts) and
* the tails over 4 kT/q at 70 C, from net voltages only (post script)
alterparam acd=0
alterparam amp=0.08
alterparam fsig=3k
reset
tran 2u 2m 1m
set filetype=binary
write headroom.raw
.endc
.end
