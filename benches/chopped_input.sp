* front stage input impedance while chopping, from the fundamental of the input current
.include benches/static_logic.inc
* reltol 1e-6 because the charge that each chopper edge moves is small against
* the stage's own currents: the resistance read 13.9, 13.0 and 12.7 MOhm at
* reltol 1e-4, 1e-5 and 1e-6 at tt (schematic)
.option method=gear reltol=1e-6
.param front_mode=1 phase=0 chopping=0 acd=0 amp=0 fsig=1k
.param period={1/16384}
.save v(inp) v(inn) i(vsigp) i(vsign)

vdd vdd 0 dc {vdd}

xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b front_en chop vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

xdut inp inn outp outn vcm vbp_front vbn_front cha chab chb chbb byp bypb fonb hold vdd 0 front

* mode pins from dvdd through 1 kOhm; chop held at phase, or an ideal
* 16.384 kHz clock with exact 50% duty and 1 ns edges when chopping=1
vlfront lfront 0 {front_mode*dvdd}
rlfront lfront front_en 1k
vlchop lchop 0 pulse({chopping == 1 ? 0 : phase*dvdd} {chopping == 1 ? dvdd : phase*dvdd}
+ 0 1n 1n {period/2 - 1n} {period})
rlchop lchop chop 1k

* differential sine at vcm through 1 kOhm per half (amp is differential peak)
vsigp sigp 0 dc 0.38 ac {acd/2} sin(0.38 {amp/2} {fsig})
vsign sign 0 dc 0.38 ac {-acd/2} sin(0.38 {-amp/2} {fsig})
rsigp sigp inp 1k
rsign sign inn 1k

* vcm from the chip's reference through 10 kOhm and 100 pF
vref vref 0 dc 0.38
rref vref vcm 10k
cref vcm 0 100p

* biquad1's input gates and wiring
cloadp outp 0 2p
cloadn outn 0 2p

.control
* 16 chop periods to a sine period, so a window of whole sine periods holds
* whole chop periods and the chopper's own edge currents drop out
set fsig = 1024
let omega = 2*pi*$fsig
alterparam fsig=$fsig

* choppers static: the differential capacitance alone
alterparam acd=1
reset
ac lin 1 $fsig $fsig
let admittance = -i(vsigp)/(v(inp)-v(inn))
let cin_static = imag(admittance)/omega
let rin_static = 1/(real(admittance) + 1e-30)
set cin_static = "$&cin_static"
set rin_static = "$&rin_static"
destroy all

* chopped, 4 mV peak: the first sine period settles, the next two are measured
alterparam acd=0
alterparam chopping=1
alterparam amp=4m
reset
let t1 = 1/$fsig
let t2 = 3/$fsig
tran 0.1u $&t2 0 0.2u
let current = -i(vsigp)
let vin = v(inp)-v(inn)
let ic = current*cos(omega*time)
let is = current*sin(omega*time)
let vc = vin*cos(omega*time)
let vs = vin*sin(omega*time)
meas tran ic_int integ ic from=$&t1 to=$&t2
meas tran is_int integ is from=$&t1 to=$&t2
meas tran vc_int integ vc from=$&t1 to=$&t2
meas tran vs_int integ vs from=$&t1 to=$&t2
meas tran ip_dc avg current from=$&t1 to=$&t2
meas tran in_dc avg i(vsign) from=$&t1 to=$&t2

* Y = (ic - j is)/(vc - j vs)
let norm = vc_int^2 + vs_int^2
let conductance = (ic_int*vc_int + is_int*vs_int)/norm
let susceptance = (ic_int*vs_int - is_int*vc_int)/norm
let rin_chopped_mohm = 1e-6/conductance
let cin_chopped_pf = 1e12*susceptance/omega
let vin_peak_mv = 1000*sqrt(norm)*$fsig
let rin_estimate_mohm = 1e-6/(4*$cin_static*16384)
let cin_static_pf = 1e12*$cin_static
let rin_static_mohm = 1e-6*$rin_static
let input_bias_pa = 1e12*(ip_dc - in_dc)/2
let input_offset_current_pa = 1e12*(ip_dc + in_dc)
echo "rin_chopped_mohm = $&rin_chopped_mohm"
echo "cin_chopped_pf = $&cin_chopped_pf"
echo "vin_peak_mv = $&vin_peak_mv"
echo "input_bias_pa = $&input_bias_pa"
echo "input_offset_current_pa = $&input_offset_current_pa"
echo "cin_static_pf = $&cin_static_pf"
echo "rin_static_mohm = $&rin_static_mohm"
echo "rin_estimate_mohm = $&rin_estimate_mohm"
.endc
.end
