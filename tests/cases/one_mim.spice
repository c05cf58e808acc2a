* one cap_mim_m3_1 of 2 x 2 um between TOP and G, for tests/test_weights.py
*------------------------------------------------------------------------------
* one_mim.spice: one MIM unit between TOP and G
*------------------------------------------------------------------------------
.subckt one_mim TOP G VSS
XC0 TOP G sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends one_mim
