* ----------------------------------------------------------------------------
* standin_stub.spice: ideal dac block and comparator for the stand-in's tests
* ----------------------------------------------------------------------------

* ---- dac: ideal track and hold, 128 units a side, scheme updown -------------
* An LSB is VDD * 10 fF / 1400 fF = 12.857 mV at 1.8 V.
.subckt dac VINP VINN CLK FP1 FP2 FP3 FP4 FP5 FP6 FP7 FN1 FN2 FN3 FN4 FN5 FN6 FN7 TOPP TOPN VDD VSS
sp   VINP TOPP CLK VSS track
sn   VINN TOPN CLK VSS track
.model track sw vt=0.9 vh=0.01 ron=50 roff=1e15
cpp  TOPP VSS 120f
cpn  TOPN VSS 120f
ctp  TOPP VSS 10f
ctn  TOPN VSS 10f
* decision 1 lifts the other side's 64 units
c1p  TOPN FP1 640f
c1n  TOPP FN1 640f
* decisions 2 to 7 lower their own side: the bottom plate is VDD less the pin
e2p  b2p 0 VDD FP2 1
e3p  b3p 0 VDD FP3 1
e4p  b4p 0 VDD FP4 1
e5p  b5p 0 VDD FP5 1
e6p  b6p 0 VDD FP6 1
e7p  b7p 0 VDD FP7 1
e2n  b2n 0 VDD FN2 1
e3n  b3n 0 VDD FN3 1
e4n  b4n 0 VDD FN4 1
e5n  b5n 0 VDD FN5 1
e6n  b6n 0 VDD FN6 1
e7n  b7n 0 VDD FN7 1
c2p  TOPP b2p 320f
c3p  TOPP b3p 160f
c4p  TOPP b4p 80f
c5p  TOPP b5p 40f
c6p  TOPP b6p 20f
c7p  TOPP b7p 10f
c2n  TOPN b2n 320f
c3n  TOPN b3n 160f
c4n  TOPN b4n 80f
c5n  TOPN b5n 40f
c6n  TOPN b6n 20f
c7n  TOPN b7n 10f
.ends dac

* ---- comparator: decides 0.5 ns after CLK rises on inputs 0.3 mV apart ------
* An input nearer than 0.3 mV gives no decision, both outputs staying low.
.subckt comparator CLK INP INN CMPP CMPN VDD VSS
bdp  dp VSS v = v(INP) - v(INN)
bdn  dn VSS v = v(INN) - v(INP)
.model stub_clk  adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model stub_side adc_bridge(in_low=0.2999m in_high=0.3m rise_delay=1p fall_delay=1p)
.model stub_late d_buffer(rise_delay=0.5n fall_delay=1p)
.model stub_inv  d_inverter(rise_delay=1p fall_delay=1p)
.model stub_ff   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model stub_out  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
aclk [CLK] [dclk] stub_clk
aside [dp dn] [sp sn] stub_side
alate dclk dlate stub_late
aclkn dclk dclkn stub_inv
afp sp dlate NULL dclkn qp NULL stub_ff
afn sn dlate NULL dclkn qn NULL stub_ff
aout [qp qn] [CMPP CMPN] stub_out
.ends comparator
