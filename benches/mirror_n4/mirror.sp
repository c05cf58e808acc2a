mirror_n4 current ratio and output resistance
* ----------------------------------------------------------------------------
* mirror.sp: ratio error and output resistance of mirror_n4
* ----------------------------------------------------------------------------

* ---- bias ------------------------------------------------------------------
* 10 uA reference and the output held at VDD/2. The cascode gates sit at 1.1 V,
* the middle of the range that keeps all four devices saturated at the six
* corners. The output resistance takes a second point 0.2 V higher, where the
* output cascode has more headroom, not less.
.param iref_a  = 10u
.param vcas_v  = 1.1
.param vout_v  = {vdd / 2}

* ---- device under test -----------------------------------------------------
xdut iref iout vcas 0 mirror_n4

* ---- supply, reference, cascode gates, output ------------------------------
vsup vdd  0    {vdd}
iref vdd  iref {iref_a}
vcas vcas 0    {vcas_v}
vout iout 0    {vout_v}

.control
let ratio   = 4
let vstep_v = 0.2
let vmid_v  = 0
let imid_a  = 0

* ratio error at VDD/2
op
let vmid_v          = v(iout)
let imid_a          = abs(i(vout))
let ratio_error_pct = (imid_a / (ratio * @iref[dc]) - 1) * 100
let iout_ua         = imid_a * 1e6
print ratio_error_pct iout_ua

* output resistance
let vsecond_v = vmid_v + vstep_v
alter vout dc = $&vsecond_v
op
let rout_mohm = abs(vstep_v / (abs(i(vout)) - imid_a)) * 1e-6
print rout_mohm
.endc
.end
