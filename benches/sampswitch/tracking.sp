sampswitch tracking of a near-Nyquist sine onto the cdac
* ----------------------------------------------------------------------------
* tracking.sp: held top-plate voltages of both sampling switches
* ----------------------------------------------------------------------------

* ---- clock and input -------------------------------------------------------
* 20 MS/s; CLK high for thigh_ns, 50 ps edges measured 10 to 90 % as 40 ps;
* 65 periods, the first discarded; input at 31/64 of the sample rate, full
* scale (each side from VSS to VDD)
.param tper_ns  = 50
.param thigh_ns = 10
.param t0_ns    = 3
.param tedge_ns = 0.05
.param fin_hz   = {31 / 64 / (tper_ns * 1e-9)}
.param vcm_v    = {vdd / 2}
.param amp_v    = {vdd / 2}

* ---- devices under test ----------------------------------------------------
xsp  vinp topp ck vdds 0 sampswitch
xsn  vinn topn ck vdds 0 sampswitch
xdac topp topn bp_u1 bp_u2 bp_u3 bp_u4 bp_u5 bp_u6 bp_u7 bp_b8 bp_b4 bp_b2 bp_b1 bp_t
+    bn_u1 bn_u2 bn_u3 bn_u4 bn_u5 bn_u6 bn_u7 bn_b8 bn_b4 bn_b2 bn_b1 bn_t 0 cdac

* ---- bottom plates held at VSS by both reference banks ---------------------
xbp vddr vddr vddr vddr vddr vddr vddr vddr vddr vddr vddr vddr
+   bp_u1 bp_u2 bp_u3 bp_u4 bp_u5 bp_u6 bp_u7 bp_b8 bp_b4 bp_b2 bp_b1 bp_t vddr 0 refswitch
xbn vddr vddr vddr vddr vddr vddr vddr vddr vddr vddr vddr vddr
+   bn_u1 bn_u2 bn_u3 bn_u4 bn_u5 bn_u6 bn_u7 bn_b8 bn_b4 bn_b2 bn_b1 bn_t vddr 0 refswitch

* ---- sources ---------------------------------------------------------------
vdds vdds 0 {vdd}
vddr vddr 0 {vdd}
vck  ck   0 pulse(0 {vdd} {t0_ns * 1n} {tedge_ns * 1n} {tedge_ns * 1n}
+              {(thigh_ns - tedge_ns) * 1n} {tper_ns * 1n})
vinp vinp 0 sin({vcm_v} {amp_v} {fin_hz})
vinn vinn 0 sin({vcm_v} {-amp_v} {fin_hz})

* power of both switches over the 64 kept periods
.csparam tstart_s = {(t0_ns + tper_ns) * 1e-9}
.csparam tstop_s  = {(t0_ns + 65 * tper_ns) * 1e-9}
.csparam tend_s   = {(t0_ns + 65 * tper_ns + 10) * 1e-9}

.control
* 100 ps steps at most: the sine moves 5.5 mV a step at its fastest, which
* linear interpolation of the input follows within 40 uV
tran 100p $&tend_s
meas tran isw_avg avg i(vdds) from=$&tstart_s to=$&tstop_s
meas tran vsup_v  avg v(vdds) from=$&tstart_s to=$&tstop_s
let power_uw = -isw_avg * vsup_v * 1e6
print power_uw
wrdata tracking.txt v(vinp) v(vinn) v(topp) v(topn) v(ck)
.endc
.end
