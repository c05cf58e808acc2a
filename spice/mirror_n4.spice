* mirror_n4: written by gimcap.primitives.mirror.draw (generated; do not edit)
.subckt mirror_n4 IREF IOUT VCAS VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO1 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO2 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO3 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO4 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XR1 X1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XR2 X1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO5 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO6 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO7 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO8 X2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO1 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO2 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO3 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO4 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCR1 IREF VCAS X1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCR2 IREF VCAS X1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO5 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO6 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO7 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCO8 IOUT VCAS X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends mirror_n4
