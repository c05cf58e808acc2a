* cdac4: capacitor array written by gimcap.primitives.caparray.draw (generated; do not edit)
.subckt cdac4 TOP B_U1 B_B4 B_B2 B_B1 B_T VSS
XC0 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC1 TOP B_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC2 TOP B_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC3 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC4 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC5 TOP B_B2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC6 TOP B_T sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC7 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC8 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC9 TOP B_B1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC10 TOP B_B2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC11 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC12 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC13 TOP B_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC14 TOP B_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC15 TOP B_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
.ends cdac4
