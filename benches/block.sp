* biquad1 alone: systematic CMRR at 5 kHz, mid code, fed from the bias block
.include spice/biquad1.spice
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.param acd=0 acc=0
.save v(midp) v(midn)

vdd vdd 0 dc {vdd}

xbias vdd 0 bias_en short trim2 trim1 trim0 bias_good
+ vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33 vbp_0u96 vbn_0u96 shorten precharge
+ tr0 tr0b tr1 tr1b tr2 tr2b 0 0 vbp_front vbn_front
+ cha chab chb chbb byp bypb fonb hold bias

xdut inp inn midp midn vcm vbp_1u26 vbn_1u26 vbp_2u33 vbn_2u33
+ tr0 tr0b tr1 tr1b tr2 tr2b shorten precharge vdd 0 biquad1

* input through 1 kOhm per half
vsigp sigp 0 dc 0.38 ac {acd/2+acc}
vsign sign 0 dc 0.38 ac {acc-acd/2}
rsigp sigp inp 1k
rsign sign inn 1k

* vcm from the chip's reference through 10 kOhm and 100 pF
vref vref 0 dc 0.38
rref vref vcm 10k
cref vcm 0 100p

* load: biquad2's input cell with its integrating node and node short, and
* that cell's estimated input wiring
xnext midp midn x3p x3n vcm vbp_1u26 vbn_1u26 tr0 tr0b tr1 tr1b tr2 tr2b vdd 0 gm_1u26
xc3p x3p 0 integrator_cap
xc3n x3n 0 integrator_cap
xs3 x3p x3n vcm shorten precharge 0 node_short
xw_next_inp midp 0 cparasitic c=5f
xw_next_inn midn 0 cparasitic c=5f

.control
alterparam acd=1
reset
ac lin 1 5k 5k
let adm = mag(v(midp)-v(midn))
echo "adm_5khz = $&adm"
set adm_5khz = "$&adm"
destroy all

alterparam acd=0
alterparam acc=1
reset
ac lin 1 5k 5k
let acm = mag(v(midp)-v(midn))
echo "acm_5khz = $&acm"

* an exactly symmetric netlist gives no differential output, so the
* common-mode gain is floored at 1e-30 to keep the ratio finite
let cmrr = 20*log10($adm_5khz/(acm + 1e-30))
echo "cmrr_5khz_db = $&cmrr"
.endc
.end
