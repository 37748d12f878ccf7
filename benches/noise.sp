* natsym input-referred noise from 1 Hz to 5 kHz at mid code, with each device's share
.include benches/dut.inc
.include benches/static_logic.inc

* the input is referred to one half's source, which carries half of the
* differential signal, so the integrated figure is halved below
.control
noise v(outp,outn) vsigp dec 20 1 5k 1
setplot noise2
let noise_uvrms = 1e6*inoise_total/2
echo "noise_uvrms = $&noise_uvrms"
print all > noise_terms.txt
.endc
.end
