v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sar8.sch: the 8-bit SAR ADC, three blocks
------------------------------------------------------------} -560 -520 0 0 0.4 0.4 {}
C {comparator.sym} 0 -360 0 0 {name=XCMP}
N -100 -360 -160 -360 {lab=CKC}
C {lab_pin.sym} -160 -360 0 0 {name=l1 sig_type=std_logic lab=CKC}
N -100 -340 -160 -340 {lab=TOPP}
C {lab_pin.sym} -160 -340 0 0 {name=l2 sig_type=std_logic lab=TOPP}
N -100 -320 -160 -320 {lab=TOPN}
C {lab_pin.sym} -160 -320 0 0 {name=l3 sig_type=std_logic lab=TOPN}
N 100 -360 160 -360 {lab=CMPP}
C {lab_pin.sym} 160 -360 0 1 {name=l4 sig_type=std_logic lab=CMPP}
N 100 -340 160 -340 {lab=CMPN}
C {lab_pin.sym} 160 -340 0 1 {name=l5 sig_type=std_logic lab=CMPN}
N -100 -300 -160 -300 {lab=VDD}
C {lab_pin.sym} -160 -300 0 0 {name=l6 sig_type=std_logic lab=VDD}
N -100 -280 -160 -280 {lab=VSS}
C {lab_pin.sym} -160 -280 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {dac.sym} 0 -120 0 0 {name=XDAC}
N -100 -120 -160 -120 {lab=VINP}
C {lab_pin.sym} -160 -120 0 0 {name=l8 sig_type=std_logic lab=VINP}
N -100 -100 -160 -100 {lab=VINN}
C {lab_pin.sym} -160 -100 0 0 {name=l9 sig_type=std_logic lab=VINN}
N -100 -80 -160 -80 {lab=CLK}
C {lab_pin.sym} -160 -80 0 0 {name=l10 sig_type=std_logic lab=CLK}
N -100 -60 -160 -60 {lab=FP1}
C {lab_pin.sym} -160 -60 0 0 {name=l11 sig_type=std_logic lab=FP1}
N -100 -40 -160 -40 {lab=FP2}
C {lab_pin.sym} -160 -40 0 0 {name=l12 sig_type=std_logic lab=FP2}
N -100 -20 -160 -20 {lab=FP3}
C {lab_pin.sym} -160 -20 0 0 {name=l13 sig_type=std_logic lab=FP3}
N -100 0 -160 0 {lab=FP4}
C {lab_pin.sym} -160 0 0 0 {name=l14 sig_type=std_logic lab=FP4}
N -100 20 -160 20 {lab=FP5}
C {lab_pin.sym} -160 20 0 0 {name=l15 sig_type=std_logic lab=FP5}
N -100 40 -160 40 {lab=FP6}
C {lab_pin.sym} -160 40 0 0 {name=l16 sig_type=std_logic lab=FP6}
N -100 60 -160 60 {lab=FP7}
C {lab_pin.sym} -160 60 0 0 {name=l17 sig_type=std_logic lab=FP7}
N -100 80 -160 80 {lab=FN1}
C {lab_pin.sym} -160 80 0 0 {name=l18 sig_type=std_logic lab=FN1}
N -100 100 -160 100 {lab=FN2}
C {lab_pin.sym} -160 100 0 0 {name=l19 sig_type=std_logic lab=FN2}
N -100 120 -160 120 {lab=FN3}
C {lab_pin.sym} -160 120 0 0 {name=l20 sig_type=std_logic lab=FN3}
N -100 140 -160 140 {lab=FN4}
C {lab_pin.sym} -160 140 0 0 {name=l21 sig_type=std_logic lab=FN4}
N -100 160 -160 160 {lab=FN5}
C {lab_pin.sym} -160 160 0 0 {name=l22 sig_type=std_logic lab=FN5}
N -100 180 -160 180 {lab=FN6}
C {lab_pin.sym} -160 180 0 0 {name=l23 sig_type=std_logic lab=FN6}
N -100 200 -160 200 {lab=FN7}
C {lab_pin.sym} -160 200 0 0 {name=l24 sig_type=std_logic lab=FN7}
N 100 -120 160 -120 {lab=TOPP}
C {lab_pin.sym} 160 -120 0 1 {name=l25 sig_type=std_logic lab=TOPP}
N 100 -100 160 -100 {lab=TOPN}
C {lab_pin.sym} 160 -100 0 1 {name=l26 sig_type=std_logic lab=TOPN}
N 100 -80 160 -80 {lab=VDD}
C {lab_pin.sym} 160 -80 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 100 -60 160 -60 {lab=VSS}
C {lab_pin.sym} 160 -60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sarlogic.sym} 480 -120 0 0 {name=XLOGIC}
N 380 -120 320 -120 {lab=CLK}
C {lab_pin.sym} 320 -120 0 0 {name=l29 sig_type=std_logic lab=CLK}
N 380 -100 320 -100 {lab=CMPP}
C {lab_pin.sym} 320 -100 0 0 {name=l30 sig_type=std_logic lab=CMPP}
N 380 -80 320 -80 {lab=CMPN}
C {lab_pin.sym} 320 -80 0 0 {name=l31 sig_type=std_logic lab=CMPN}
N 380 -60 320 -60 {lab=CKC}
C {lab_pin.sym} 320 -60 0 0 {name=l32 sig_type=std_logic lab=CKC}
N 580 -120 640 -120 {lab=FP1}
C {lab_pin.sym} 640 -120 0 1 {name=l33 sig_type=std_logic lab=FP1}
N 580 -100 640 -100 {lab=FP2}
C {lab_pin.sym} 640 -100 0 1 {name=l34 sig_type=std_logic lab=FP2}
N 580 -80 640 -80 {lab=FP3}
C {lab_pin.sym} 640 -80 0 1 {name=l35 sig_type=std_logic lab=FP3}
N 580 -60 640 -60 {lab=FP4}
C {lab_pin.sym} 640 -60 0 1 {name=l36 sig_type=std_logic lab=FP4}
N 580 -40 640 -40 {lab=FP5}
C {lab_pin.sym} 640 -40 0 1 {name=l37 sig_type=std_logic lab=FP5}
N 580 -20 640 -20 {lab=FP6}
C {lab_pin.sym} 640 -20 0 1 {name=l38 sig_type=std_logic lab=FP6}
N 580 0 640 0 {lab=FP7}
C {lab_pin.sym} 640 0 0 1 {name=l39 sig_type=std_logic lab=FP7}
N 580 20 640 20 {lab=FN1}
C {lab_pin.sym} 640 20 0 1 {name=l40 sig_type=std_logic lab=FN1}
N 580 40 640 40 {lab=FN2}
C {lab_pin.sym} 640 40 0 1 {name=l41 sig_type=std_logic lab=FN2}
N 580 60 640 60 {lab=FN3}
C {lab_pin.sym} 640 60 0 1 {name=l42 sig_type=std_logic lab=FN3}
N 580 80 640 80 {lab=FN4}
C {lab_pin.sym} 640 80 0 1 {name=l43 sig_type=std_logic lab=FN4}
N 580 100 640 100 {lab=FN5}
C {lab_pin.sym} 640 100 0 1 {name=l44 sig_type=std_logic lab=FN5}
N 580 120 640 120 {lab=FN6}
C {lab_pin.sym} 640 120 0 1 {name=l45 sig_type=std_logic lab=FN6}
N 580 140 640 140 {lab=FN7}
C {lab_pin.sym} 640 140 0 1 {name=l46 sig_type=std_logic lab=FN7}
N 580 160 640 160 {lab=DOUT[0]}
C {lab_pin.sym} 640 160 0 1 {name=l47 sig_type=std_logic lab=DOUT[0]}
N 580 180 640 180 {lab=DOUT[1]}
C {lab_pin.sym} 640 180 0 1 {name=l48 sig_type=std_logic lab=DOUT[1]}
N 580 200 640 200 {lab=DOUT[2]}
C {lab_pin.sym} 640 200 0 1 {name=l49 sig_type=std_logic lab=DOUT[2]}
N 580 220 640 220 {lab=DOUT[3]}
C {lab_pin.sym} 640 220 0 1 {name=l50 sig_type=std_logic lab=DOUT[3]}
N 580 240 640 240 {lab=DOUT[4]}
C {lab_pin.sym} 640 240 0 1 {name=l51 sig_type=std_logic lab=DOUT[4]}
N 580 260 640 260 {lab=DOUT[5]}
C {lab_pin.sym} 640 260 0 1 {name=l52 sig_type=std_logic lab=DOUT[5]}
N 580 280 640 280 {lab=DOUT[6]}
C {lab_pin.sym} 640 280 0 1 {name=l53 sig_type=std_logic lab=DOUT[6]}
N 580 300 640 300 {lab=DOUT[7]}
C {lab_pin.sym} 640 300 0 1 {name=l54 sig_type=std_logic lab=DOUT[7]}
N 580 320 640 320 {lab=DONE}
C {lab_pin.sym} 640 320 0 1 {name=l55 sig_type=std_logic lab=DONE}
N 580 340 640 340 {lab=VDD}
C {lab_pin.sym} 640 340 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 580 360 640 360 {lab=VSS}
C {lab_pin.sym} 640 360 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {iopin.sym} -480 -360 0 0 {name=p1 lab=VINP}
C {iopin.sym} -480 -340 0 0 {name=p2 lab=VINN}
C {iopin.sym} -480 -320 0 0 {name=p3 lab=CLK}
C {iopin.sym} -480 -300 0 0 {name=p4 lab=DOUT[0]}
C {iopin.sym} -480 -280 0 0 {name=p5 lab=DOUT[1]}
C {iopin.sym} -480 -260 0 0 {name=p6 lab=DOUT[2]}
C {iopin.sym} -480 -240 0 0 {name=p7 lab=DOUT[3]}
C {iopin.sym} -480 -220 0 0 {name=p8 lab=DOUT[4]}
C {iopin.sym} -480 -200 0 0 {name=p9 lab=DOUT[5]}
C {iopin.sym} -480 -180 0 0 {name=p10 lab=DOUT[6]}
C {iopin.sym} -480 -160 0 0 {name=p11 lab=DOUT[7]}
C {iopin.sym} -480 -140 0 0 {name=p12 lab=DONE}
C {iopin.sym} -480 -120 0 0 {name=p13 lab=VDD}
C {iopin.sym} -480 -100 0 0 {name=p14 lab=VSS}
