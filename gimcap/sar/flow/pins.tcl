# ----------------------------------------------------------------------------
# pins.tcl: port sides of sarlogic
# ----------------------------------------------------------------------------

# comparator on the west, steps on the north, code and clocks on the south
set_io_pin_constraint -region left:*   -group -order -pin_names {CMPP CMPN CKC}
set_io_pin_constraint -region top:*    -group -order -pin_names {FP[1] FP[2] FP[3] FP[4] FP[5] FP[6] FP[7] FN[1] FN[2] FN[3] FN[4] FN[5] FN[6] FN[7]}
set_io_pin_constraint -region bottom:* -group -order -pin_names {CLK DOUT[0] DOUT[1] DOUT[2] DOUT[3] DOUT[4] DOUT[5] DOUT[6] DOUT[7] DONE}
