* natsym under mismatch: input-referred offset and CMRR at 50 Hz for one sample
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
op
let vod = v(outp)-v(outn)
set vod_dc = "$&vod"

* share of each half load carried by the CMFB-controlled unit (20% when
* balanced); the three loops on x1 (and on x3) pull against each other
* through their offsets
set load_shift = 0
set nodes = ( xbq1 xbq2 )
set cells = ( xgin xdamp xgfb )
let i = 1
repeat 2
  set share_max = 0
  set share_min = 100
  let j = 1
  repeat 3
    let control = @n.xdut.$nodes[$&i].$cells[$&j].xcore.xmload_p5.nsg13_lv_nmos[ids]
    let fixed = @n.xdut.$nodes[$&i].$cells[$&j].xcore.xmload_p1.nsg13_lv_nmos[ids]
    let share = 100*control/(control + 4*fixed)
    if share > $share_max
      set share_max = "$&share"
    end
    if share < $share_min
      set share_min = "$&share"
    end
    let j = j + 1
  end
  let spread = $share_max - $share_min
  let x = 2*i - 1
  echo "load_share_spread_pct_x$&x = $&spread"
  if spread > $load_shift
    set load_shift = "$&spread"
  end
  let i = i + 1
end
echo "load_shift_pct = $load_shift"
destroy all

alterparam acd=1
reset
ac lin 50 1 50
let adm = mag(v(outp)-v(outn))
let a_dc = adm[0]
let a_50 = adm[49]
set a_dc = "$&a_dc"
set a_50 = "$&a_50"
destroy all

alterparam acd=0
alterparam acc=1
reset
ac lin 1 50 50
let acm = mag(v(outp)-v(outn))
let cmrr = 20*log10($a_50/(acm + 1e-30))
let offset = 1000*$vod_dc/$a_dc
echo "dc_gain = $a_dc"
echo "acm_50hz = $&acm"
echo "cmrr_50hz_db = $&cmrr"
echo "offset_mv = $&offset"
.endc
.end
