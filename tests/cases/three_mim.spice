* three cap_mim_m3_1 of 2 x 2 um to TOP, for tests/test_weights.py:
*------------------------------------------------------------------------------
* three_mim.spice: three MIM units, extra caps
*------------------------------------------------------------------------------
* G alone, H with 1 fF more to VSS, K with 1 fF more to TOP.
.subckt three_mim TOP G H
+ K VSS
XC0 TOP G sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1 TOP H sky130_fd_pr__cap_mim_m3_1 w=2 l=2
CH H VSS 1f
XC2 TOP K sky130_fd_pr__cap_mim_m3_1 w=2 l=2
CK K TOP 1f
.ends three_mim
