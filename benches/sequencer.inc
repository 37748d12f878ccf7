* natsym_wake sequencer in d_cosim (Icarus), with bridges to the bench

.subckt sequencer clk rst_n enable bias_good bias_en short ready chop dvdd vss

* inputs, threshold at half of dvdd
ain [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(bias_good vss)]
+ [clk_d rst_n_d enable_d bias_good_d] sequencer_in
.model sequencer_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* logic; the deck defines the sequencer_rtl model, because only the deck's
* own text has $ROOT replaced by the project folder
awake [clk_d rst_n_d enable_d bias_good_d] [bias_en_d short_d ready_d chop_d] sequencer_rtl

* outputs, dvdd levels through 1 kOhm
aout [bias_en_d short_d ready_d chop_d]
+ [%vd(bias_en_int vss) %vd(short_int vss) %vd(ready_int vss) %vd(chop_int vss)]
+ sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=1n t_fall=1n)
rbias_en bias_en_int bias_en 1k
rshort short_int short 1k
rready ready_int ready 1k
rchop chop_int chop 1k

.ends sequencer
