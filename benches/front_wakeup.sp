* natsym wake-up in front mode with the sequencer and its chop acting, 10 mV DC input
.include benches/dut.inc
.include benches/sequencer.inc

* ngspice lower-cases the path in sim_args, so the compiled sequencer is named
* relative to the run folder, where the control section links it before the
* first analysis (d_cosim opens it then)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["natsym_wake.vvp"]
* reltol 1e-3 with 5 us steps: at reltol 1e-4 and 1 us steps the run took
* 20 CPU minutes at tt against 8.4, for a wake-up 0.4 us shorter and the same
* final output and power. The ripple is not read here, because these steps
* resolve it poorly; the offset bench measures it
.option method=gear reltol=1e-3
.param tenable=50u
.save i(vdd) v(vdd) v(dvdd) v(outp) v(outn) v(short) v(ready) v(bias_good) v(vcm)
+ v(inp) v(inn) v(xdut.o_p) v(xdut.o_n)

* front mode, chop from the sequencer
.param front_mode=1 chopping=2 vid=0.01

vdvdd dvdd 0 {dvdd}
vclk clk 0 pulse(0 {dvdd} 5u 1n 1n {0.5/32768-1n} {1/32768})
vrst rst_n 0 {dvdd}
venable enable 0 pwl(0 0 {tenable} 0 {tenable+1n} {dvdd})
xseq clk rst_n enable bias_good bias_en short ready chop dvdd 0 sequencer
rlt2 dvdd trim2 1k
rlt1 0 trim1 1k
rlt0 0 trim0 1k

* the final value is averaged over the last three chop periods, so over whole
* periods of the ripple
.control
shell ln -sf $ROOT/build/rtl/natsym_wake.vvp natsym_wake.vvp
tran 5u 1.1m
let t_enable = 50e-6
let period = 1/16384
let final_from = 1.1e-3 - 3*period
let vod = v(outp)-v(outn)
let vcm_out = (v(outp)+v(outn))/2
meas tran vod_final avg vod from=$&final_from to=1.1m
meas tran cm_final avg vcm_out from=$&final_from to=1.1m

* settled once the differential output and the output common mode both stay
* within 1% of the final differential output; the chopping ripple is well
* inside that band
let window = 0.01*abs(vod_final)
let error = abs(vod - vod_final)
let cm_error = abs(vcm_out - cm_final)
let above = cm_error > error
let worst = above*cm_error + (1-above)*error
meas tran settled_at when worst=$&window fall=last
let wake_us = 1e6*(settled_at - t_enable)
echo "wake_us = $&wake_us"

* the front stage's gain at its own output, and the macro's beside it
let vid = v(inp)-v(inn)
let vfront = v(xdut.o_p)-v(xdut.o_n)
meas tran vid_final avg vid from=$&final_from to=1.1m
meas tran vfront_final avg vfront from=$&final_from to=1.1m
let gain_chopped = vfront_final/vid_final
let macro_gain = vod_final/vid_final
echo "gain_chopped = $&gain_chopped"
echo "macro_gain = $&macro_gain"
let settle_vod_mv = 1000*vod_final
let settle_cm_mv = 1000*cm_final
echo "vod_final_mv = $&settle_vod_mv"
echo "vcm_out_final_mv = $&settle_cm_mv"

meas tran idd avg i(vdd) from=$&final_from to=1.1m
let power_uw = -1e6*idd*v(vdd)[0]
echo "power_uw = $&power_uw"

let vod_mv = 1000*vod
wrdata front_wakeup_wave.txt vod_mv v(short) v(ready) v(bias_good)
.endc
.end
