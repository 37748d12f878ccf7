* natsym group delay from DC to 2 kHz at mid code in direct mode
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
alterparam acd=1
reset
ac lin 401 1 2001
let delay = group_delay(v(outp)-v(outn))
let delay_us = 1e6*real(delay)
meas ac gd_dc_us find delay_us at=11
meas ac gd_1khz_us find delay_us at=1001
meas ac gd_2khz_us find delay_us at=2001
meas ac gd_max_us max delay_us from=11 to=2001
meas ac gd_min_us min delay_us from=11 to=2001
let gd_variation = gd_max_us - gd_min_us
echo "group_delay_dc_us = $&gd_dc_us"
echo "group_delay_1khz_us = $&gd_1khz_us"
echo "group_delay_2khz_us = $&gd_2khz_us"
echo "group_delay_max_us = $&gd_max_us"
echo "group_delay_min_us = $&gd_min_us"
echo "group_delay_variation_us = $&gd_variation"
.endc
.end
