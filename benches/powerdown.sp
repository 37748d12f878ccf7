* natsym power-down supply current: sequencer held in reset, clock stopped
.include benches/dut.inc
.include benches/sequencer.inc

* ngspice lower-cases the path in sim_args, so the compiled sequencer is named
* relative to the run folder, where the control section links it before the
* first analysis (d_cosim opens it then)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["natsym_wake.vvp"]
.option method=gear reltol=1e-4
.save i(vdd) v(bias_en) v(short) v(dvdd)

vdvdd dvdd 0 {dvdd}
vclk clk 0 0
vrst rst_n 0 0
venable enable 0 0
xseq clk rst_n enable bias_good bias_en short ready chop dvdd 0 sequencer

* the sequencer's chop drives the macro's chop pin, as on the chip
.param chopping=2
rlt2 dvdd trim2 1k
rlt1 0 trim1 1k
rlt0 0 trim0 1k

.control
shell ln -sf $ROOT/build/rtl/natsym_wake.vvp natsym_wake.vvp
tran 1u 300u
meas tran idd avg i(vdd) from=200u to=300u
meas tran bias_en_v find v(bias_en) at=300u
meas tran short_v find v(short) at=300u
let ipd_na = -1e9*idd
* a sequencer that did not load leaves short low and bias_en low, which is
* not the power-down state: stop with an error rather than print a figure
let half = v(dvdd)[0]/2
if short_v < half
  echo "Error: short is not high, so the sequencer is not in reset"
  quit 1
end
echo "ipd_na = $&ipd_na"
echo "bias_en_v = $&bias_en_v"
echo "short_v = $&short_v"
.endc
.end
