diffpair_n16 input-referred offset
* ----------------------------------------------------------------------------
* offset.sp: input-referred DC offset of diffpair_n16
* ----------------------------------------------------------------------------

* ---- bias ------------------------------------------------------------------
* 20 uA a side from an ideal 40 uA tail, inputs at 0.9 V common mode, drains
* held at VDD - 0.45 V as by a diode-connected pfet_01v8 load
.param vcm_v    = 0.9
.param itail_a  = 40u
.param vdrain_v = {vdd - 0.45}

* ---- device under test -----------------------------------------------------
xdut da db ga gb s 0 diffpair_n16

* ---- drains, inputs and tail -----------------------------------------------
vda   da 0 {vdrain_v}
vdb   db 0 {vdrain_v}
vcm   cm 0 {vcm_v}
vdiff vd 0 0
ega   ga cm vd 0 0.5
egb   gb cm vd 0 -0.5
itail s  0 {itail_a}

.control
* bisection for equal drain currents over +-200 mV, 24 steps (24 nV), then
* the balance point by linear interpolation in the last bracket
* Every vector is made before the first op: one made later belongs to that
* analysis's plot and is lost at the next op.
let lo_v        = -0.2
let hi_v        = 0.2
let mid_v       = 0
let di_lo       = 0
let di_hi       = 0
let di_mid      = 0
let gm_s        = 0
let vd_v        = 0
let residual_uv = 0
let share       = 0
let offset_mv   = 0
let ibias_ua    = 0
let gm_us       = 0
alter vdiff dc = $&lo_v
op
let di_lo = i(vdb) - i(vda)
alter vdiff dc = $&hi_v
op
let di_hi = i(vdb) - i(vda)
if di_lo * di_hi > 0
  echo "Error: the drain currents do not balance within +-200 mV"
else
  repeat 24
    let mid_v = (lo_v + hi_v) / 2
    alter vdiff dc = $&mid_v
    op
    let di_mid = i(vdb) - i(vda)
    if di_mid * di_lo > 0
      let lo_v  = mid_v
      let di_lo = di_mid
    else
      let hi_v  = mid_v
      let di_hi = di_mid
    end
  end
  let vd_v = lo_v - di_lo * (hi_v - lo_v) / (di_hi - di_lo)

  * gm over +-0.5 mV: the last bracket is too narrow for a slope
  let mid_v = vd_v - 0.5m
  alter vdiff dc = $&mid_v
  op
  let di_lo = i(vdb) - i(vda)
  let mid_v = vd_v + 0.5m
  alter vdiff dc = $&mid_v
  op
  let di_hi = i(vdb) - i(vda)
  let gm_s  = (di_hi - di_lo) / 1m

  * figures at the balance point, with the tail shared by both sides
  alter vdiff dc = $&vd_v
  op
  let residual_uv = abs((i(vdb) - i(vda)) / gm_s) * 1e6
  let share       = abs(i(vda)) / @itail[dc]
  if abs(share - 0.5) > 0.01
    echo "Error: the balance leaves side A carrying $&share of the tail"
  else
    if residual_uv < 1
      let offset_mv = vd_v * 1e3
      let ibias_ua  = abs(i(vda) + i(vdb)) / 2 * 1e6
      let gm_us     = abs(gm_s) * 1e6
      print offset_mv ibias_ua gm_us
    else
      echo "Error: the balance point lies $&residual_uv uV from balance"
    end
  end
end
.endc
.end
