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
* four sweeps that meet end to end, so that the integral runs from 1 Hz to
* exactly 5 kHz (a decade sweep ends at its last point at or below its stop).
* ngspice refers each step's output noise to the input with the gain at the
* step's upper end, so the steps shrink where the gain falls: the filter's
* gain is flat to 1 kHz and falls a few percent to 3 kHz, and 10 Hz steps follow it to
* 5 kHz. Each sweep's plots (named noise1 and noise2 again after each
* destroy) are dropped once printed, because every point keeps every device's
* density, about 5 MB a point with both biquads extracted; the square of each
* sweep's input-referred total is kept as a variable
noise v(outp,outn) vsigp dec 20 1 1k 1
setplot noise2
print all > noise_terms.txt
let square = inoise_total^2
set square1 = "$&square"
setplot noise1
wrdata noise_density_1k.txt inoise_spectrum
destroy all

noise v(outp,outn) vsigp lin 41 1k 3k 1
setplot noise2
print all >> noise_terms.txt
let square = inoise_total^2
set square2 = "$&square"
setplot noise1
wrdata noise_density_3k.txt inoise_spectrum
destroy all

noise v(outp,outn) vsigp lin 101 3k 4k 1
setplot noise2
print all >> noise_terms.txt
let square = inoise_total^2
set square3 = "$&square"
setplot noise1
wrdata noise_density_4k.txt inoise_spectrum
destroy all

noise v(outp,outn) vsigp lin 101 4k 5k 1
setplot noise2
print all >> noise_terms.txt
let square = inoise_total^2
set square4 = "$&square"
setplot noise1
wrdata noise_density_5k.txt inoise_spectrum
destroy all

let noise_uvrms = 1e6*sqrt($square1 + $square2 + $square3 + $square4)
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
