* natsym wake-up from power-down with the sequencer acting, 80 mV DC input
.include benches/dut.inc
.include benches/sequencer.inc

* ngspice lower-cases the path in sim_args, so the compiled sequencer is named
* relative to the run folder, where the control section links it before the
* first analysis (d_cosim opens it then)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["natsym_wake.vvp"]
.option method=gear reltol=1e-4
* enable rises at 50 us; the control section below uses the same time
.param tenable=50u
.save i(vdd) v(vdd) v(dvdd) v(outp) v(outn) v(short) v(ready) v(bias_good) v(vcm)
+ v(xdut.xbq1.x1p) v(xdut.xbq1.x1n) v(xdut.mid_p) v(xdut.mid_n) v(xdut.xbq2.x1p) v(xdut.xbq2.x1n)

* 32.768 kHz clock and enable from dvdd with 1 ns edges
vdvdd dvdd 0 {dvdd}
vclk clk 0 pulse(0 {dvdd} 5u 1n 1n {0.5/32768-1n} {1/32768})
vrst rst_n 0 {dvdd}
venable enable 0 pwl(0 0 {tenable} 0 {tenable+1n} {dvdd})
xseq clk rst_n enable bias_good bias_en short ready chop dvdd 0 sequencer

* the sequencer's chop drives the macro's chop pin, as on the chip
.param chopping=2
rlt2 dvdd trim2 1k
rlt1 0 trim1 1k
rlt0 0 trim0 1k

.control
shell ln -sf $ROOT/build/rtl/natsym_wake.vvp natsym_wake.vvp
alterparam vid=0.08
reset
tran 1u 2.5m
let t_enable = 50e-6
let half_dvdd = v(dvdd)[0]/2
let half_vdd = v(vdd)[0]/2
let vod = v(outp)-v(outn)
let vcm_out = (v(outp)+v(outn))/2
meas tran vod_final avg vod from=2.3m to=2.5m
meas tran cm_final avg vcm_out from=2.3m to=2.5m

* settled once the differential output and the output common mode both stay
* within 1% of the final differential output
let window = 0.01*abs(vod_final)
let error = abs(vod - vod_final)
let cm_error = abs(vcm_out - cm_final)
let above = cm_error > error
let worst = above*cm_error + (1-above)*error
meas tran settled_at when worst=$&window fall=last
let wake_us = 1e6*(settled_at - t_enable)
echo "wake_us = $&wake_us"

* common-mode error of each node when the shorts open
meas tran open_at when v(short)=$&half_dvdd fall=1
meas tran ready_at when v(ready)=$&half_dvdd rise=1
meas tran good_at when v(bias_good)=$&half_vdd rise=1
let open_us = 1e6*(open_at - t_enable)
let ready_us = 1e6*(ready_at - t_enable)
let good_us = 1e6*(good_at - t_enable)
echo "bias_good_after_enable_us = $&good_us"
echo "shorts_open_after_enable_us = $&open_us"
echo "ready_after_enable_us = $&ready_us"
meas tran vcm_at_open find v(vcm) at=open_at
meas tran x1_at_open find v(xdut.xbq1.x1p) at=open_at
meas tran x2_at_open find v(xdut.mid_p) at=open_at
meas tran x3_at_open find v(xdut.xbq2.x1p) at=open_at
meas tran x4_at_open find v(outp) at=open_at
let x1_mv = 1000*(x1_at_open - vcm_at_open)
let x2_mv = 1000*(x2_at_open - vcm_at_open)
let x3_mv = 1000*(x3_at_open - vcm_at_open)
let x4_mv = 1000*(x4_at_open - vcm_at_open)
echo "cm_error_at_open_x1_mv = $&x1_mv"
echo "cm_error_at_open_x2_mv = $&x2_mv"
echo "cm_error_at_open_x3_mv = $&x3_mv"
echo "cm_error_at_open_x4_mv = $&x4_mv"
let cm_errors = vector(4)
let cm_errors[0] = x1_mv
let cm_errors[1] = x2_mv
let cm_errors[2] = x3_mv
let cm_errors[3] = x4_mv
let largest = vecmax(abs(cm_errors))
let signed = vecmin(cm_errors)
if abs(signed) < largest
  let signed = vecmax(cm_errors)
end
echo "cm_error_at_open_mv = $&signed"
let settle_vod_mv = 1000*vod_final
let settle_cm_mv = 1000*cm_final
echo "vod_final_mv = $&settle_vod_mv"
echo "vcm_out_final_mv = $&settle_cm_mv"

meas tran idd avg i(vdd) from=2.3m to=2.5m
let power_uw = -1e6*idd*v(vdd)[0]
echo "power_uw = $&power_uw"

* waveforms for the datasheet
let vod_mv = 1000*vod
wrdata wakeup_wave.txt vod_mv v(short) v(ready) v(bias_good)
.endc
.end
