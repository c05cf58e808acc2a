* diffpair_n16: written by gimcap.primitives.diffpair.draw (generated; do not edit)
.subckt diffpair_n16 DA DB GA GB S VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB5 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB6 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA5 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA6 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA7 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA8 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB7 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB8 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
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
.ends diffpair_n16
