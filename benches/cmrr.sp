* natsym systematic CMRR at 5 kHz: differential gain over common-mode to differential gain
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
alterparam acd=1
reset
ac lin 1 5k 5k
let adm = mag(v(outp)-v(outn))
echo "adm_5khz = $&adm"
set adm_5khz = "$&adm"
destroy all

alterparam acd=0
alterparam acc=1
reset
ac lin 1 5k 5k
let acm = mag(v(outp)-v(outn))
echo "acm_5khz = $&acm"

* an exactly symmetric netlist gives no differential output at all, so the
* common-mode gain is floored at 1e-30 to keep the ratio finite
let cmrr = 20*log10($adm_5khz/(acm + 1e-30))
echo "cmrr_5khz_db = $&cmrr"
.endc
.end
