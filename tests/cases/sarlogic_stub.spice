* ----------------------------------------------------------------------------
* sarlogic_stub.spice: fixed CKC, FP[1] and time limit, for the stand-in
* ----------------------------------------------------------------------------
.subckt sarlogic CLK CMPP CMPN CKC FP1 FP2 FP3 FP4 FP5 FP6 FP7 FN1 FN2 FN3 FN4 FN5 FN6 FN7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DONE VDD VSS
vckc CKC VSS pwl(
+ 0 0 11.975n 0 12.025n 1.8 12.975n 1.8 13.025n 0 14.975n 0 15.025n 1.8 18.975n 1.8
+ 19.025n 0 61.975n 0 62.025n 1.8 62.975n 1.8 63.025n 0 64.975n 0 65.025n 1.8 68.975n 1.8
+ 69.025n 0 111.975n 0 112.025n 1.8 112.975n 1.8 113.025n 0 114.975n 0 115.025n 1.8 118.975n 1.8
+ 119.025n 0)
vfp1 FP1 VSS pwl(
+ 0 0 13.775n 0 13.825n 1.8 49.975n 1.8 50.025n 0 63.775n 0 63.825n 1.8 99.975n 1.8
+ 100.025n 0 113.775n 0 113.825n 1.8 149.975n 1.8 150.025n 0)
vreq limit[5] VSS pwl(
+ 0 0 17.975n 0 18.025n 1.8 18.975n 1.8 19.025n 0 67.975n 0 68.025n 1.8 68.975n 1.8
+ 69.025n 0 117.975n 0 118.025n 1.8 118.975n 1.8 119.025n 0)
rfp2 FP2 VSS 1k
rfp3 FP3 VSS 1k
rfp4 FP4 VSS 1k
rfp5 FP5 VSS 1k
rfp6 FP6 VSS 1k
rfp7 FP7 VSS 1k
rfn1 FN1 VSS 1k
rfn2 FN2 VSS 1k
rfn3 FN3 VSS 1k
rfn4 FN4 VSS 1k
rfn5 FN5 VSS 1k
rfn6 FN6 VSS 1k
rfn7 FN7 VSS 1k
rdout0 DOUT0 VSS 1k
rdout1 DOUT1 VSS 1k
rdout2 DOUT2 VSS 1k
rdout3 DOUT3 VSS 1k
rdout4 DOUT4 VSS 1k
rdout5 DOUT5 VSS 1k
rdout6 DOUT6 VSS 1k
rdout7 DOUT7 VSS 1k
rdone DONE VSS 1k
.ends sarlogic
