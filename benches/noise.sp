* natsym input-referred noise from 1 Hz to 5 kHz at mid code, with each device's share
.include benches/dut.inc
.include benches/static_logic.inc

* the input is referred to one half's source: the other half's source is
* quiet, so that source alone is the differential input

* benches/noise_shares.py splits the output noise by device role, by instance
* name in a block simulated from its schematic and by model and nets in an
* extracted one, whose devices are renumbered; it prints which view each block
* came from and fails on a device that no rule claims
.control
noise v(outp,outn) vsigp dec 20 1 5k 1
setplot noise2
let noise_uvrms = 1e6*inoise_total
echo "noise_uvrms = $&noise_uvrms"
print all > noise_terms.txt

* input-referred density for the datasheet
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
