* natsym common-mode loop gain in place on x1 to x4, every loop closed
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(vcm) v(xdut.xbq1.x1p) v(xdut.xbq1.x1n) v(xdut.mid_p) v(xdut.mid_n)
+ v(xdut.xbq2.x1p) v(xdut.xbq2.x1n) v(outp) v(outn) v(xdut.o_p) v(xdut.o_n)

* vcm enters each DDA exactly as the sensed output common mode does, so with
* v the node's common mode T = v/(v(vcm) - v) is the loop gain of all the
* loops on that node together
.control
alterparam acref=1
reset
ac dec 40 1 100meg
let cm1 = (v(xdut.xbq1.x1p)+v(xdut.xbq1.x1n))/2
let cm2 = (v(xdut.mid_p)+v(xdut.mid_n))/2
let cm3 = (v(xdut.xbq2.x1p)+v(xdut.xbq2.x1n))/2
let cm4 = (v(outp)+v(outn))/2
set worst = 1e9
foreach node 1 2 3 4
  let loop = cm$node/(v(vcm)-cm$node)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac fu$node when loop_db=0 fall=1
  meas ac ph$node find loop_phase when loop_db=0 fall=1
  let margin = 180 + ph$node
  let dc_db = loop_db[0]
  echo "loop_dc_db_x$node = $&dc_db"
  let unity_khz = fu$node/1000
  echo "unity_khz_x$node = $&unity_khz"
  echo "phase_margin_deg_x$node = $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end

* front stage loop on o_p and o_n, front mode only, choppers static at phase 0;
* in direct mode the stage is off and o_p, o_n follow the input through the
* bypass, so nothing is printed for it. The mode is read from the front_en
* source rather than from an added element, which moved the direct-mode
* figures in their fifth digit.
let front_on = @vlfront[dc]
if front_on > 0
  let cm0 = (v(xdut.o_p)+v(xdut.o_n))/2
  let loop = cm0/(v(vcm)-cm0)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac fu0 when loop_db=0 fall=1
  meas ac ph0 find loop_phase when loop_db=0 fall=1
  let margin = 180 + ph0
  let dc_db = loop_db[0]
  echo "front_cmfb_loop_dc_db = $&dc_db"
  let unity_khz = fu0/1000
  echo "front_cmfb_unity_khz = $&unity_khz"
  echo "front_cmfb_phase_margin_deg = $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
