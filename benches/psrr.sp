* natsym supply rejection at 50 Hz and 1 kHz in direct mode, referred to the input
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
alterparam acd=1
reset
ac lin 20 50 1k
let adm = mag(v(outp)-v(outn))
meas ac adm_50hz find adm at=50
meas ac adm_1khz find adm at=1k
set adm_50hz = "$&adm_50hz"
set adm_1khz = "$&adm_1khz"
destroy all

alterparam acd=0
alterparam acs=1
reset
ac lin 20 50 1k
let asup = mag(v(outp)-v(outn))
meas ac asup_50hz find asup at=50
meas ac asup_1khz find asup at=1k

* a symmetric netlist gives no differential output, so the supply gain is
* floored at 1e-30 to keep the ratio finite
let psrr_50 = 20*log10($adm_50hz/(asup_50hz + 1e-30))
let psrr_1k = 20*log10($adm_1khz/(asup_1khz + 1e-30))
let sup_50 = 20*log10(asup_50hz + 1e-30)
let sup_1k = 20*log10(asup_1khz + 1e-30)
echo "supply_gain_50hz_db = $&sup_50"
echo "supply_gain_1khz_db = $&sup_1k"
echo "psrr_50hz_db = $&psrr_50"
echo "psrr_1khz_db = $&psrr_1k"
.endc
.end
