diffpair_p6 input-referred offset
* ----------------------------------------------------------------------------
* offset.sp: input-referred DC offset of diffpair_p6
* ----------------------------------------------------------------------------

* ---- bias ------------------------------------------------------------------
* 10 uA a side from an ideal 20 uA tail, inputs at 0.3 V common mode, drains
* held at 0.45 V as by a diode-connected nfet_01v8 load
.param vcm_v    = 0.3
.param itail_a  = 20u
.param vdrain_v = 0.45

* ---- device under test -----------------------------------------------------
xdut da db ga gb s vdd diffpair_p6

* ---- supply, drains, inputs and tail ---------------------------------------
vsup  vdd 0 {vdd}
vda   da 0 {vdrain_v}
vdb   db 0 {vdrain_v}
vcm   cm 0 {vcm_v}
vdiff vd 0 0
ega   ga cm vd 0 0.5
egb   gb cm vd 0 -0.5
itail vdd s {itail_a}

.control
* secant search for equal drain currents
* The slope is kept once a step falls under 1 uV, where the current
* difference is at the solver's floor (about 0.1 pA) and a new slope is noise.
let vd_v    = 0
let vd_prev = 0
let di_prev = 0
let di_a    = 0
let gm_s    = 0
op
let di_prev = i(vdb) - i(vda)
let vd_v    = 1m
repeat 8
  alter vdiff dc = $&vd_v
  op
  let di_a = i(vdb) - i(vda)
  if abs(vd_v - vd_prev) > 1u
    let gm_s = (di_a - di_prev) / (vd_v - vd_prev)
  end
  let vd_prev = vd_v
  let di_prev = di_a
  let vd_v    = vd_v - di_a / gm_s
end

* figures at the balance point
alter vdiff dc = $&vd_v
op
let residual_uv = abs(i(vdb) - i(vda)) / gm_s * 1e6
if residual_uv < 1
  let offset_mv = vd_v * 1e3
  let ibias_ua  = abs(i(vda) + i(vdb)) / 2 * 1e6
  let gm_us     = gm_s * 1e6
  print offset_mv ibias_ua gm_us
else
  echo "Error: offset search ended $&residual_uv uV from balance"
end
.endc
.end
