* mirror_p16: written by gimcap.primitives.mirror.draw (generated; do not edit)
.subckt mirror_p16 IREF IOUT VCAS VDD
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR1 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR2 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO1 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO2 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR3 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR4 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO3 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO4 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO5 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO6 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR5 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR6 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO7 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XO8 X2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR7 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XR8 X1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR1 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR2 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO1 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO2 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR3 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR4 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO3 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO4 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO5 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO6 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR5 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR6 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO7 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCO8 IOUT VCAS X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR7 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XCR8 IREF VCAS X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends mirror_p16
