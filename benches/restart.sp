* natsym bias restart: a core found stopped while enabled, with the kick node discharged
.include benches/dut.inc
.option method=gear reltol=1e-4
.save v(vdd) v(bias_good) v(xdut.vbp_1u26) v(xdut.xbias.start_kick)

* the core's gate lines are held off and the kick node at vss from power-down
* through the enable edge at 10 us, and all three are let go at 50 us: a core
* stopped while enabled with its kick node discharged, the state that a core
* left by a supply dip reaches through leakage
.param trelease=50u
vhold hold 0 pwl(0 1 {trelease} 1 {trelease+100n} 0)
shold_kick xdut.xbias.start_kick 0 hold 0 hold_switch
shold_pcore xdut.xbias.pcore vdd hold 0 hold_switch
shold_ncore xdut.xbias.ncore 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* logic from dvdd through 1 kOhm; code 4 is mid code and the shorts are open
vdvdd dvdd 0 {dvdd}
venable len 0 pwl(0 0 10u 0 10.001u {dvdd})
rlen len bias_en 1k
rlsh 0 short 1k
rlt2 dvdd trim2 1k
rlt1 0 trim1 1k
rlt0 0 trim0 1k

.control
tran 0.2u 350u
let t_release = 50e-6
let half_vdd = v(vdd)[0]/2

* the held core must not run, or the run has no figure
meas tran good_held find v(bias_good) at=$&t_release
if good_held > half_vdd
  echo "Error: bias_good rose while the core was held"
  quit 1
end

* a core that never restarts keeps the run length as its figure
let good_at = 350e-6
meas tran good_at when v(bias_good)=$&half_vdd rise=1 from=$&t_release
let restart_us = 1e6*(good_at - t_release)
echo "bias_good_us = $&restart_us"
.endc
.end
