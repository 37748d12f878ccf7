* natsym with the source impedances and loads of its place on the chip
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/natsym.spice

.param vid=0 acd=0 acc=0 acref=0 acs=0 ramp=0 amp=0 fsig=1k
.param front_mode=0 phase=0 chopping=0

* ramp=1 brings the supply up from 0 V in 10 us, acs puts AC ripple on it
vdd vdd 0 dc {vdd} ac {acs} pwl(0 {vdd*(1-ramp)} 10u {vdd})

xdut vdd 0 inp inn outp outn vcm bias_en short trim2 trim1 trim0 bias_good front_en chop natsym

* mode pins from dvdd through 1 kOhm: front_mode=1 selects front mode (ngspice
* refuses a parameter named like the front subcircuit); chop is held at phase,
* runs at 16.384 kHz with exact 50% duty when chopping=1, and is left to the
* bench's own source (the sequencer's chop) when chopping=2
vlfront lfront 0 {front_mode*dvdd}
rlfront lfront front_en 1k
vlchop lchop 0 pulse({chopping == 1 ? 0 : phase*dvdd} {chopping == 1 ? dvdd : phase*dvdd}
+ 0 1n 1n {0.5/16384 - 1n} {1/16384})
rlchop lchop chop {chopping == 2 ? 1e12 : 1k}

* input through 1 kOhm per half: DC, AC and sine (amp is differential peak)
vsigp sigp 0 dc {0.38+vid/2} ac {acd/2+acc} sin({0.38+vid/2} {amp/2} {fsig})
vsign sign 0 dc {0.38-vid/2} ac {acc-acd/2} sin({0.38-vid/2} {-amp/2} {fsig})
rsigp sigp inp 1k
rsign sign inn 1k

* vcm from the chip's reference through 10 kOhm and 100 pF
vref vref 0 dc 0.38 ac {acref}
rref vref vcm 10k
cref vcm 0 100p

* next stage
cloadp outp 0 0.5p
cloadn outn 0 0.5p
