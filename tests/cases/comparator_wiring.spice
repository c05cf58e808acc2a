* comparator, extracted by Magic (a hand-written case of four node pairs)
* ----------------------------------------------------------------------------
* comparator_wiring.spice: node pairs of a small extracted netlist
* ----------------------------------------------------------------------------
.subckt comparator CLK INP INN CMPP CMPN VDD VSS
X0 outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
Cw0 INP INN 2.0e-15
Cw1 INP VSS 6.0e-15
Cw2 INN VSS 5.0e-15
Cw3 p VSS 4f
Cw4 q VSS 4.5f
Cw5 outn VDD 10a
Cw6 VSS outp 0.02f
Cw7 outn VDD 1e-17
Cw8 CMPP VSS 1e-15
Cw9 CMPN VSS 1e-15
.ends comparator
