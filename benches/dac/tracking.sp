dac tracking of a near-Nyquist sine
* ----------------------------------------------------------------------------
* tracking.sp: held top-plate voltages of the dac block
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

* ---- device under test -----------------------------------------------------
* every decision input low: the reference banks hold the bottom plates at
* their starting levels
xdac vinp vinn ck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topp topn vdd 0 dac

* ---- sources ---------------------------------------------------------------
vdd  vdd  0 {vdd}
vck  ck   0 pulse(0 {vdd} {t0_ns * 1n} {tedge_ns * 1n} {tedge_ns * 1n}
+              {(thigh_ns - tedge_ns) * 1n} {tper_ns * 1n})
vinp vinp 0 sin({vcm_v} {amp_v} {fin_hz})
vinn vinn 0 sin({vcm_v} {-amp_v} {fin_hz})

* 64 kept periods, 31 input periods: the top plates' charge through the
* banks' held groups returns within the window
.csparam tstart_s = {(t0_ns + tper_ns) * 1e-9}
.csparam tstop_s  = {(t0_ns + 65 * tper_ns) * 1e-9}
.csparam tend_s   = {(t0_ns + 65 * tper_ns + 10) * 1e-9}

* At the default reltol of 1e-3 the held values wander by about 1 mV (SNDR
* 62 to 65 dB with the time step); at 1e-4 they agree within 0.2 mV with a
* run at 1e-5, for any largest step from 50 ps to 1 ns.
.option reltol=1e-4

.control
tran 1n $&tend_s
* The block has one VDD pin: this is both sampling switches' power plus the
* static current of both reference banks.
meas tran idd_avg avg i(vdd) from=$&tstart_s to=$&tstop_s
meas tran vsup_v  avg v(vdd) from=$&tstart_s to=$&tstop_s
let power_uw = -idd_avg * vsup_v * 1e6
print power_uw
wrdata tracking.txt v(vinp) v(vinn) v(topp) v(topn) v(ck)
.endc
.end
