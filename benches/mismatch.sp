* natsym under mismatch: input-referred offset and CMRR at 50 Hz for one sample, CMRR in front mode too
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4

* every node is saved, so that benches/inner_nets.py finds the inner nets of a
* drawn block under their extracted names as well as their schematic ones
.control
op
let vod = v(outp)-v(outn)
set vod_dc = "$&vod"

* the parallel CMFB loops' load shares come from this operating point (post)
set filetype=binary
write load_shift.raw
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

* the same sample in front mode with the choppers static in each phase; the
* worse phase is the unchopped CMRR
set front_cmrr = 1e9
foreach phase 0 1
  destroy all
  alterparam front_mode=1
  alterparam phase=$phase
  alterparam acc=0
  alterparam acd=1
  reset
  ac lin 1 50 50
  let adm = mag(v(outp)-v(outn))
  set adm_front = "$&adm"
  destroy all
  alterparam acd=0
  alterparam acc=1
  reset
  ac lin 1 50 50
  let acm = mag(v(outp)-v(outn))
  let cmrr = 20*log10($adm_front/(acm + 1e-30))
  echo "front_cmrr_50hz_db_phase$phase = $&cmrr"
  if cmrr < $front_cmrr
    set front_cmrr = "$&cmrr"
  end
end
echo "front_cmrr_50hz_db = $front_cmrr"
.endc
.end
