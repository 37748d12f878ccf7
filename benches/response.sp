* natsym response at mid code, and the pairs' headroom at full scale
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(outn) v(outp) v(xdut.mid_n) v(xdut.mid_p) v(xdut.xbq1.x1n) v(xdut.xbq1.x1p)
+ v(xdut.xbq1.xdamp.xcore.sn) v(xdut.xbq1.xdamp.xcore.sp) v(xdut.xbq1.xgfb.xcore.sn)
+ v(xdut.xbq1.xgfb.xcore.sp) v(xdut.xbq1.xgin.xcore.sn) v(xdut.xbq1.xgin.xcore.sp)
+ v(xdut.xbq1.xgint.xcore.sn) v(xdut.xbq1.xgint.xcore.sp) v(xdut.xbq2.x1n) v(xdut.xbq2.x1p)
+ v(xdut.xbq2.xdamp.xcore.sn) v(xdut.xbq2.xdamp.xcore.sp) v(xdut.xbq2.xgfb.xcore.sn)
+ v(xdut.xbq2.xgfb.xcore.sp) v(xdut.xbq2.xgin.xcore.sn) v(xdut.xbq2.xgin.xcore.sp)
+ v(xdut.xbq2.xgint.xcore.sn) v(xdut.xbq2.xgint.xcore.sp)

.control
alterparam acd=1
reset
ac dec 50 10 100k
let gain = db(v(outp)-v(outn))
meas ac g_dc find gain at=20
let rel = gain - g_dc
meas ac f3db when rel=-3 fall=1
let f_lo = 0.1*f3db
let f_hi = 2*f3db
let ideal = -10*log10(1+(frequency/f3db)^8)
let deviation = abs(rel - ideal)
meas ac shape_max max deviation from=$&f_lo to=$&f_hi
let f3db_mid_khz = f3db/1000
echo "f3db_mid_khz = $&f3db_mid_khz"
echo "shape_error_db = $&shape_max"
echo "dc_gain_db = $&g_dc"
destroy all

* full scale, 160 mVpp differential near the corner: least source-drain
* voltage of any pair device against the 4 kT/q that saturation needs, taken
* at 70 C so that the margin is on the safe side at the colder corners
alterparam acd=0
alterparam amp=0.08
alterparam fsig=3k
reset
tran 2u 2m 1m
set cells = ( xbq1.xgin xbq1.xdamp xbq1.xgint xbq1.xgfb xbq2.xgin xbq2.xdamp xbq2.xgint xbq2.xgfb )
set drain_p = ( xdut.xbq1.x1p xdut.xbq1.x1n xdut.mid_p xdut.xbq1.x1n xdut.xbq2.x1p xdut.xbq2.x1n outp xdut.xbq2.x1n )
set drain_n = ( xdut.xbq1.x1n xdut.xbq1.x1p xdut.mid_n xdut.xbq1.x1p xdut.xbq2.x1n xdut.xbq2.x1p outn xdut.xbq2.x1p )
set vsd_min = 10
let i = 1
repeat 8
  let vsd = vecmin(v(xdut.$cells[$&i].xcore.sp) - v($drain_p[$&i]))
  if vsd < $vsd_min
    set vsd_min = "$&vsd"
  end
  let vsd = vecmin(v(xdut.$cells[$&i].xcore.sn) - v($drain_n[$&i]))
  if vsd < $vsd_min
    set vsd_min = "$&vsd"
  end
  let i = i + 1
end
let kt_q = 8.617e-5*343.15
let margin_mv = 1000*($vsd_min - 4*kt_q)
let vsd_mv = 1000*$vsd_min
echo "pair_vsd_min_mv = $&vsd_mv"
echo "pair_saturation_margin_mv = $&margin_mv"
.endc
.end
