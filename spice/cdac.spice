* cdac: capacitor array written by gimcap.primitives.caparray.draw (generated; do not edit)
.subckt cdac TOPP TOPN BP_U1 BP_U2 BP_U3 BP_U4 BP_U5 BP_U6 BP_U7 BP_B8 BP_B4 BP_B2 BP_B1 BP_T BN_U1 BN_U2 BN_U3 BN_U4 BN_U5 BN_U6 BN_U7 BN_B8 BN_B4 BN_B2 BN_B1 BN_T VSS
XC0 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC1 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC2 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC3 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC4 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC5 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC6 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC7 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC8 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC9 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC10 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC11 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC12 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC13 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC14 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC15 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC16 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC17 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC18 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC19 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC20 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC21 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC22 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC23 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC24 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC25 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC26 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC27 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC28 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC29 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC30 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC31 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC32 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC33 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC34 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC35 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC36 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC37 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC38 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC39 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC40 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC41 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC42 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC43 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC44 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC45 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC46 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC47 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC48 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC49 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC50 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC51 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC52 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC53 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC54 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC55 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC56 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC57 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC58 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC59 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC60 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC61 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC62 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC63 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC64 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC65 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC66 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC67 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC68 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC69 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC70 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC71 TOPP BP_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC72 TOPP BP_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC73 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC74 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC75 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC76 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC77 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC78 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC79 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC80 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC81 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC82 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC83 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC84 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC85 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC86 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC87 TOPN BN_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC88 TOPN BN_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC89 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC90 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC91 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC92 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC93 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC94 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC95 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC96 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC97 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC98 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC99 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC100 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC101 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC102 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC103 TOPP BP_B2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC104 TOPP BP_T sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC105 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC106 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC107 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC108 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC109 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC110 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC111 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC112 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC113 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC114 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC115 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC116 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC117 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC118 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC119 TOPN BN_T sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC120 TOPN BN_B2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC121 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC122 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC123 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC124 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC125 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC126 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC127 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC128 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC129 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC130 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC131 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC132 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC133 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC134 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC135 TOPP BP_B1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC136 TOPP BP_B2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC137 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC138 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC139 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC140 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC141 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC142 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC143 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC144 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC145 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC146 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC147 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC148 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC149 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC150 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC151 TOPN BN_B2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC152 TOPN BN_B1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC153 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC154 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC155 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC156 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC157 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC158 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC159 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC160 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC161 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC162 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC163 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC164 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC165 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC166 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC167 TOPP BP_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC168 TOPP BP_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC169 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC170 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC171 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC172 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC173 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC174 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC175 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC176 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC177 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC178 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC179 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC180 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC181 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC182 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC183 TOPN BN_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC184 TOPN BN_B4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC185 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC186 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC187 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC188 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC189 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC190 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC191 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC192 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC193 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC194 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC195 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC196 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC197 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC198 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC199 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC200 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC201 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC202 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC203 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC204 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC205 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC206 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC207 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC208 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC209 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC210 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC211 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC212 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC213 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC214 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC215 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC216 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC217 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC218 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC219 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC220 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC221 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC222 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC223 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC224 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC225 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC226 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC227 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC228 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC229 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC230 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC231 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC232 TOPP BP_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC233 TOPP BP_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC234 TOPP BP_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC235 TOPP BP_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC236 TOPP BP_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC237 TOPP BP_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC238 TOPP BP_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC239 TOPP BP_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC240 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC241 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC242 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC243 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC244 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC245 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC246 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC247 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC248 TOPN BN_B8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC249 TOPN BN_U7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC250 TOPN BN_U6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC251 TOPN BN_U5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC252 TOPN BN_U4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC253 TOPN BN_U3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC254 TOPN BN_U2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XC255 TOPN BN_U1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD256 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD257 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD258 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD259 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD260 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD261 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD262 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD263 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD264 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD265 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD266 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD267 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD268 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD269 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD270 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD271 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD272 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD273 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD274 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD275 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD276 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD277 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD278 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD279 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD280 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD281 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD282 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD283 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD284 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD285 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD286 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD287 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD288 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD289 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD290 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD291 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD292 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD293 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD294 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD295 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD296 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD297 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD298 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD299 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD300 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD301 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD302 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD303 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD304 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD305 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD306 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD307 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD308 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD309 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD310 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD311 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD312 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD313 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD314 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD315 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD316 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD317 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD318 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD319 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD320 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD321 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD322 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD323 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD324 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD325 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD326 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD327 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD328 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD329 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD330 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD331 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD332 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD333 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD334 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD335 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD336 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD337 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD338 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XD339 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
.ends cdac
