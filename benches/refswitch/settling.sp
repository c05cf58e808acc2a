refswitch settling of each bottom-plate group on the cdac
* ----------------------------------------------------------------------------
* settling.sp: top-plate settling after each reference switch fires
* ----------------------------------------------------------------------------

* ---- sequence --------------------------------------------------------------
* Both top plates sampled at VDD/2 while CLK is high (1 to 11 ns). From 15 ns
* each group of the P side in turn is switched from VSS to VDD for 5 ns and
* back, 10 ns apart: U1 to U7, B8, B4, B2, B1, T. The group inputs switch at
* 15.013 ns and every 10 ns after.
.param vcm_v = {vdd / 2}

* ---- devices under test ----------------------------------------------------
xsp  vcm topp ck vdds 0 sampswitch
xsn  vcm topn ck vdds 0 sampswitch
xdac topp topn bp_u1 bp_u2 bp_u3 bp_u4 bp_u5 bp_u6 bp_u7 bp_b8 bp_b4 bp_b2 bp_b1 bp_t
+    bn_u1 bn_u2 bn_u3 bn_u4 bn_u5 bn_u6 bn_u7 bn_b8 bn_b4 bn_b2 bn_b1 bn_t 0 cdac
xbp  d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_b8 d_b4 d_b2 d_b1 d_t
+    bp_u1 bp_u2 bp_u3 bp_u4 bp_u5 bp_u6 bp_u7 bp_b8 bp_b4 bp_b2 bp_b1 bp_t vddp 0 refswitch
xbn  vddn vddn vddn vddn vddn vddn vddn vddn vddn vddn vddn vddn
+    bn_u1 bn_u2 bn_u3 bn_u4 bn_u5 bn_u6 bn_u7 bn_b8 bn_b4 bn_b2 bn_b1 bn_t vddn 0 refswitch

* ---- sources ---------------------------------------------------------------
vdds vdds 0 {vdd}
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vcm  vcm  0 {vcm_v}
vck  ck   0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
* group inputs: falling edge fires the group, 50 ps edges
vd_u1  d_u1  0 pwl(0 {vdd} 15.013n {vdd} 15.063n 0 20.013n 0 20.063n {vdd})
vd_u2  d_u2  0 pwl(0 {vdd} 25.013n {vdd} 25.063n 0 30.013n 0 30.063n {vdd})
vd_u3  d_u3  0 pwl(0 {vdd} 35.013n {vdd} 35.063n 0 40.013n 0 40.063n {vdd})
vd_u4  d_u4  0 pwl(0 {vdd} 45.013n {vdd} 45.063n 0 50.013n 0 50.063n {vdd})
vd_u5  d_u5  0 pwl(0 {vdd} 55.013n {vdd} 55.063n 0 60.013n 0 60.063n {vdd})
vd_u6  d_u6  0 pwl(0 {vdd} 65.013n {vdd} 65.063n 0 70.013n 0 70.063n {vdd})
vd_u7  d_u7  0 pwl(0 {vdd} 75.013n {vdd} 75.063n 0 80.013n 0 80.063n {vdd})
vd_b8  d_b8  0 pwl(0 {vdd} 85.013n {vdd} 85.063n 0 90.013n 0 90.063n {vdd})
vd_b4  d_b4  0 pwl(0 {vdd} 95.013n {vdd} 95.063n 0 100.013n 0 100.063n {vdd})
vd_b2  d_b2  0 pwl(0 {vdd} 105.013n {vdd} 105.063n 0 110.013n 0 110.063n {vdd})
vd_b1  d_b1  0 pwl(0 {vdd} 115.013n {vdd} 115.063n 0 120.013n 0 120.063n {vdd})
vd_t   d_t   0 pwl(0 {vdd} 125.013n {vdd} 125.063n 0 130.013n 0 130.063n {vdd})

.control
* 10 ps steps at most: with 20 ps ngspice stopped on a too small time step
* at the T group's edge
tran 10p 140n
meas tran ebank_j integ i(vddp) from=14n to=135n
meas tran vsup_v avg v(vddp) from=14n to=135n
* Each decision moves one group of one side, so a conversion moves one side's
* worth of groups (127 of 128 Cu): this sequence, once a conversion at 20 MS/s.
let energy_pj = -ebank_j * vsup_v * 1e12
let power_uw  = energy_pj * 20
print energy_pj power_uw
wrdata settling.txt v(topp) v(d_u1) v(d_u2) v(d_u3) v(d_u4) v(d_u5) v(d_u6) v(d_u7) v(d_b8) v(d_b4) v(d_b2) v(d_b1) v(d_t)
.endc
.end
