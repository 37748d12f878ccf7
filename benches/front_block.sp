* front stage with its bias line: chopped and static gain, output pole, raw offset and power
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.param vid=0 acd=0 front_mode=1 phase=0 chopping=0
.param period={1/16384}
.save v(outp) v(outn) v(vdd) i(vdd) i(vdd_front)

vdd vdd 0 dc {vdd}
vdd_front vdd_front 0 dc {vdd}

xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b front_en chop vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

xdut inp inn outp outn vcm vbp_front vbn_front cha chab chb chbb byp bypb fonb hold vdd_front 0 front

* mode pins from dvdd through 1 kOhm; chop held at phase, or an ideal
* 16.384 kHz clock with exact 50% duty and 1 ns edges when chopping=1
vlfront lfront 0 {front_mode*dvdd}
rlfront lfront front_en 1k
vlchop lchop 0 pulse({chopping == 1 ? 0 : phase*dvdd} {chopping == 1 ? dvdd : phase*dvdd}
+ 0 1n 1n {period/2 - 1n} {period})
rlchop lchop chop 1k

* input at vcm through 1 kOhm per half; vid steps to -vid after two chop periods
vsigp sigp 0 dc {0.38+vid/2} ac {acd/2}
+ pwl(0 {0.38+vid/2} {2*period} {0.38+vid/2} {2*period+1u} {0.38-vid/2})
vsign sign 0 dc {0.38-vid/2} ac {-acd/2}
+ pwl(0 {0.38-vid/2} {2*period} {0.38-vid/2} {2*period+1u} {0.38+vid/2})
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
* choppers static in each phase: raw offset, gain and pole
foreach k 0 1
  alterparam phase=$k
  alterparam acd=0
  reset
  op
  let vod = v(outp)-v(outn)
  set vod_$k = "$&vod"
  if $k = 0
    let idd_front = -i(vdd_front)
    let idd_bias = -i(vdd)
    let vsup = v(vdd)
    set vsup = "$&vsup"
    set idd_front = "$&idd_front"
    set idd_bias = "$&idd_bias"
  end
  destroy all
  alterparam acd=1
  reset
  ac dec 20 100 10meg
  let gain = mag(v(outp)-v(outn))
  let g0 = gain[0]
  let rel = db(gain/g0)
  meas ac f3db when rel=-3 fall=1
  set gain_$k = "$&g0"
  set f3db_$k = "$&f3db"
  destroy all
end

* the bias block with the front line off, for the line's own current; a
* settled transient, because this operating point can fail over to a
* transient one at slow
alterparam acd=0
alterparam phase=0
alterparam front_mode=0
reset
tran 1u 40u
meas tran idd_off avg i(vdd) from=20u to=40u
let idd_off = -idd_off
set idd_off = "$&idd_off"
destroy all

* chopped: +vid for two periods, then -vid for two, each second period averaged
alterparam front_mode=1
alterparam chopping=1
alterparam vid=10m
reset
let t4 = 4/16384
tran 0.1u $&t4 0 0.2u
let vod = v(outp)-v(outn)
let t1 = 1/16384
let t2 = 2/16384
let t3 = 3/16384
meas tran vpos avg vod from=$&t1 to=$&t2
meas tran vneg avg vod from=$&t3 to=$&t4

let gain_chopped = (vpos-vneg)/0.02
let gain_static = ($gain_0 + $gain_1)/2
let edge_loss_pct = 100*(1 - gain_chopped/gain_static)
let raw0 = 1000*$vod_0/$gain_0
let raw1 = 1000*$vod_1/$gain_1
let raw_offset_mv = (raw0 - raw1)/2
let pole_khz = $f3db_0/1000
let pole1_khz = $f3db_1/1000
let power_uw = 1e6*$vsup*($idd_front + $idd_bias - $idd_off)
let front_only_uw = 1e6*$vsup*$idd_front
echo "gain_chopped = $&gain_chopped"
echo "gain_static = $&gain_static"
echo "gain_static_phase0 = $gain_0"
echo "gain_static_phase1 = $gain_1"
echo "edge_loss_pct = $&edge_loss_pct"
echo "pole_khz = $&pole_khz"
echo "pole_phase1_khz = $&pole1_khz"
echo "raw_offset_mv = $&raw_offset_mv"
echo "raw_offset_phase0_mv = $&raw0"
echo "raw_offset_phase1_mv = $&raw1"
echo "power_uw = $&power_uw"
echo "front_power_uw = $&front_only_uw"
.endc
.end
