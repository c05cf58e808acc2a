* diffpair_p6: written by gimcap.primitives.diffpair.draw (generated; do not edit)
.subckt diffpair_p6 DA DB GA GB S VDD
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XA1 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XA2 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XB1 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XB2 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XB3 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XB4 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XA3 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XA4 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
XD28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
.ends diffpair_p6
