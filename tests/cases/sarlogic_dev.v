// ----------------------------------------------------------------------------
// sarlogic_dev.v: stand-in final netlist, written by make_sarlogic_dev.py
// ----------------------------------------------------------------------------


module sarlogic(VDD, VSS, CLK, CMPP, CMPN, CKC, FP, FN, DOUT, DONE);
  input CLK;
  inout VDD;
  inout VSS;
  wire CLK;
  wire net_cmpp;
  wire net_dec3;
  input CMPP;
  wire CMPP;
  input CMPN;
  wire CMPN;
  output CKC;
  wire CKC;
  output [7:1] FP;
  wire [7:1] FP;
  output [7:1] FN;
  wire [7:1] FN;
  output [7:0] DOUT;
  wire [7:0] DOUT;
  output DONE;
  wire DONE;
  wire _00_;
  wire _01_;
  wire active;
  wire \arm[1] ;
  wire \arm[2] ;
  wire \arm[3] ;
  wire \arm[4] ;
  wire \arm[5] ;
  wire \arm[6] ;
  wire \arm[7] ;
  wire \arm[8] ;
  wire \arm[9] ;
  wire \bit_q[1] ;
  wire \bit_q[2] ;
  wire \bit_q[3] ;
  wire \bit_q[4] ;
  wire \bit_q[5] ;
  wire \bit_q[6] ;
  wire \bit_q[7] ;
  wire \bit_q[8] ;
  wire ckc_hold;
  wire \clock_arm[2] ;
  wire \clock_arm[3] ;
  wire \clock_arm[4] ;
  wire \clock_arm[5] ;
  wire \clock_arm[6] ;
  wire \clock_arm[7] ;
  wire \clock_arm[8] ;
  wire \clock_arm[9] ;
  wire \clock_bit[1] ;
  wire \clock_bit[2] ;
  wire \clock_bit[3] ;
  wire \clock_bit[4] ;
  wire \clock_bit[5] ;
  wire \clock_bit[6] ;
  wire \clock_bit[7] ;
  wire \clock_bit[8] ;
  wire \clock_dec[1] ;
  wire \clock_dec[2] ;
  wire \clock_dec[3] ;
  wire \clock_dec[4] ;
  wire \clock_dec[5] ;
  wire \clock_dec[6] ;
  wire \clock_dec[7] ;
  wire \clock_dec[8] ;
  wire cmpp_d;
  wire \dec[1] ;
  wire \dec[2] ;
  wire \dec[3] ;
  wire \dec[4] ;
  wire \dec[5] ;
  wire \dec[6] ;
  wire \dec[7] ;
  wire \dec[8] ;
  wire ended;
  wire ended_d;
  wire grant_valid;
  wire \limit[1] ;
  wire \limit[2] ;
  wire \limit[3] ;
  wire \limit[4] ;
  wire \limit[5] ;
  wire \limit_d[1] ;
  wire \limit_d[3] ;
  wire \limit_d[5] ;
  wire mutex_a;
  wire mutex_b;
  wire one;
  wire \open_k[1] ;
  wire \open_k[2] ;
  wire \open_k[3] ;
  wire \open_k[4] ;
  wire \open_k[5] ;
  wire \open_k[6] ;
  wire \open_k[7] ;
  wire \open_k[8] ;
  wire req_valid;
  wire \settle[0] ;
  wire \settle[1] ;
  wire \settle_d[1] ;
  wire valid;
  sky130_fd_sc_hd__nor4_1 _02_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\open_k[5] ),
    .B(\open_k[6] ),
    .C(\open_k[3] ),
    .D(\open_k[4] ),
    .Y(_00_)
  );
  sky130_fd_sc_hd__nor4_1 _03_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\open_k[1] ),
    .B(\open_k[2] ),
    .C(\open_k[7] ),
    .D(\open_k[8] ),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_1 _04_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(_00_),
    .B(_01_),
    .Y(active)
  );
  sky130_fd_sc_hd__dfrtp_1 _05_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[9] ),
    .D(one),
    .Q(\arm[9] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _06_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[8] ),
    .D(one),
    .Q(\arm[8] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _07_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[7] ),
    .D(one),
    .Q(\arm[7] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _08_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[6] ),
    .D(one),
    .Q(\arm[6] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _09_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[5] ),
    .D(one),
    .Q(\arm[5] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _10_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[4] ),
    .D(one),
    .Q(\arm[4] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _11_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[3] ),
    .D(one),
    .Q(\arm[3] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _12_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_arm[2] ),
    .D(one),
    .Q(\arm[2] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _13_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[8] ),
    .D(one),
    .Q(\dec[8] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _14_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[8] ),
    .D(one),
    .Q(\bit_q[8] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _15_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[7] ),
    .D(one),
    .Q(\dec[7] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _16_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[7] ),
    .D(one),
    .Q(\bit_q[7] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _17_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[6] ),
    .D(one),
    .Q(\dec[6] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _18_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[6] ),
    .D(one),
    .Q(\bit_q[6] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _19_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[5] ),
    .D(one),
    .Q(\dec[5] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_2 _20_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[5] ),
    .D(one),
    .Q(\bit_q[5] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _21_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[4] ),
    .D(one),
    .Q(\dec[4] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _22_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[4] ),
    .D(one),
    .Q(\bit_q[4] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _23_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[3] ),
    .D(one),
    .Q(\dec[3] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _24_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[3] ),
    .D(one),
    .Q(\bit_q[3] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _25_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[2] ),
    .D(one),
    .Q(\dec[2] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _26_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[2] ),
    .D(one),
    .Q(\bit_q[2] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _27_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_dec[1] ),
    .D(one),
    .Q(\dec[1] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _28_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\clock_bit[1] ),
    .D(one),
    .Q(\bit_q[1] ),
    .RESET_B(\arm[1] )
  );
  sky130_fd_sc_hd__dfxtp_1 _29_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[8] ),
    .Q(DOUT[0])
  );
  sky130_fd_sc_hd__dfxtp_1 _30_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[7] ),
    .Q(DOUT[1])
  );
  sky130_fd_sc_hd__dfxtp_1 _31_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[6] ),
    .Q(DOUT[2])
  );
  sky130_fd_sc_hd__dfxtp_1 _32_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[5] ),
    .Q(DOUT[3])
  );
  sky130_fd_sc_hd__dfxtp_1 _33_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[4] ),
    .Q(DOUT[4])
  );
  sky130_fd_sc_hd__dfxtp_1 _34_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[3] ),
    .Q(DOUT[5])
  );
  sky130_fd_sc_hd__dfxtp_1 _35_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[2] ),
    .Q(DOUT[6])
  );
  sky130_fd_sc_hd__dfxtp_1 _36_ (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .CLK(\arm[9] ),
    .D(\bit_q[1] ),
    .Q(DOUT[7])
  );
  sky130_fd_sc_hd__and3b_4 ckc_drive (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(ended),
    .B(active),
    .C(ckc_hold),
    .X(CKC)
  );
  sky130_fd_sc_hd__or2_1 ckc_latch (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\settle[1] ),
    .B(CKC),
    .X(ckc_hold)
  );
  sky130_fd_sc_hd__buf_2 cmpp_buf (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(net_cmpp),
    .X(cmpp_d)
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 done_delay (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\arm[9] ),
    .X(DONE)
  );
  sky130_fd_sc_hd__clkdlybuf4s15_2 end_delay (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .X(ended_d)
  );
  sky130_fd_sc_hd__or2_4 end_or (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(req_valid),
    .B(\limit[5] ),
    .X(ended)
  );
  sky130_fd_sc_hd__and2b_1 last_gate (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(ended),
    .B(\dec[8] ),
    .X(\clock_arm[9] )
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 \limit_chain[1].delay  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(CKC),
    .X(\limit_d[1] )
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 \limit_chain[2].delay  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit[1] ),
    .X(\limit[2] )
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 \limit_chain[3].delay  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit[2] ),
    .X(\limit_d[3] )
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 \limit_chain[4].delay  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit[3] ),
    .X(\limit[4] )
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 \limit_chain[5].delay  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit[4] ),
    .X(\limit_d[5] )
  );
  sky130_fd_sc_hd__and2_1 \limit_gate[1].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit_d[1] ),
    .B(CKC),
    .X(\limit[1] )
  );
  sky130_fd_sc_hd__and2_1 \limit_gate[2].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit_d[3] ),
    .B(CKC),
    .X(\limit[3] )
  );
  sky130_fd_sc_hd__and2_1 \limit_gate[3].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit_d[5] ),
    .B(CKC),
    .X(\limit[5] )
  );
  sky130_fd_sc_hd__nor2b_2 mutex_grant (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(mutex_a),
    .B_N(mutex_b),
    .Y(grant_valid)
  );
  sky130_fd_sc_hd__nand2_1 mutex_nand_a (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(req_valid),
    .B(mutex_b),
    .Y(mutex_a)
  );
  sky130_fd_sc_hd__nand2_1 mutex_nand_b (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\limit[5] ),
    .B(mutex_a),
    .Y(mutex_b)
  );
  sky130_fd_sc_hd__clkdlybuf4s50_1 \settle_chain[1].delay  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\settle[0] ),
    .X(\settle_d[1] )
  );
  sky130_fd_sc_hd__and2_1 \settle_chain[1].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\settle_d[1] ),
    .B(\settle[0] ),
    .X(\settle[1] )
  );
  sky130_fd_sc_hd__nor4_2 settle_start (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(CKC),
    .B(ended),
    .C(CLK),
    .D(valid),
    .Y(\settle[0] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[1].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[1] ),
    .B(\arm[1] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[1] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[1].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[2] ),
    .B(\arm[1] ),
    .C(ended_d),
    .X(\clock_dec[1] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[2].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[2] ),
    .B(\arm[2] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[2] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[2].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[3] ),
    .B(\arm[2] ),
    .C(ended_d),
    .X(\clock_dec[2] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[3].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[3] ),
    .B(\arm[3] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[3] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[3].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[4] ),
    .B(\arm[3] ),
    .C(ended_d),
    .X(\clock_dec[3] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[4].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[4] ),
    .B(\arm[4] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[4] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[4].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[5] ),
    .B(\arm[4] ),
    .C(ended_d),
    .X(\clock_dec[4] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[5].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[5] ),
    .B(\arm[5] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[5] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[5].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[6] ),
    .B(\arm[5] ),
    .C(ended_d),
    .X(\clock_dec[5] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[6].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[6] ),
    .B(\arm[6] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[6] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[6].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[7] ),
    .B(\arm[6] ),
    .C(ended_d),
    .X(\clock_dec[6] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[7].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[7] ),
    .B(\arm[7] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[7] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[7].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[8] ),
    .B(\arm[7] ),
    .C(ended_d),
    .X(\clock_dec[7] )
  );
  sky130_fd_sc_hd__and4b_1 \stage[8].bit_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[8] ),
    .B(\arm[8] ),
    .C(grant_valid),
    .D(cmpp_d),
    .X(\clock_bit[8] )
  );
  sky130_fd_sc_hd__and3b_1 \stage[8].dec_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\arm[9] ),
    .B(\arm[8] ),
    .C(ended_d),
    .X(\clock_dec[8] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[2].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[2] ),
    .C_N(\dec[1] ),
    .Y(\clock_arm[2] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[3].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[3] ),
    .C_N(\dec[2] ),
    .Y(\clock_arm[3] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[4].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[4] ),
    .C_N(\dec[3] ),
    .Y(\clock_arm[4] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[5].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[5] ),
    .C_N(\dec[4] ),
    .Y(\clock_arm[5] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[6].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[6] ),
    .C_N(\dec[5] ),
    .Y(\clock_arm[6] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[7].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[7] ),
    .C_N(\dec[6] ),
    .Y(\clock_arm[7] )
  );
  sky130_fd_sc_hd__nor3b_1 \stage_arm[8].arm_gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(ended),
    .B(\dec[8] ),
    .C_N(\dec[7] ),
    .Y(\clock_arm[8] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[1].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[1] ),
    .B(\arm[1] ),
    .X(\open_k[1] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[2].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[2] ),
    .B(\arm[2] ),
    .X(\open_k[2] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[3].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[3] ),
    .B(\arm[3] ),
    .X(\open_k[3] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[4].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[4] ),
    .B(\arm[4] ),
    .X(\open_k[4] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[5].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[5] ),
    .B(\arm[5] ),
    .X(\open_k[5] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[6].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[6] ),
    .B(\arm[6] ),
    .X(\open_k[6] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[7].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[7] ),
    .B(\arm[7] ),
    .X(\open_k[7] )
  );
  sky130_fd_sc_hd__and2b_1 \stage_open[8].gate  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A_N(\dec[8] ),
    .B(\arm[8] ),
    .X(\open_k[8] )
  );
  sky130_fd_sc_hd__clkinv_2 start_inv (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(CLK),
    .Y(\arm[1] )
  );
  sky130_fd_sc_hd__nor2b_2 \step[1].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[1] ),
    .B_N(\dec[1] ),
    .Y(FN[1])
  );
  sky130_fd_sc_hd__and2_2 \step[1].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[1] ),
    .B(\bit_q[1] ),
    .X(FP[1])
  );
  sky130_fd_sc_hd__nor2b_2 \step[2].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[2] ),
    .B_N(\dec[2] ),
    .Y(FN[2])
  );
  sky130_fd_sc_hd__and2_2 \step[2].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[2] ),
    .B(\bit_q[2] ),
    .X(FP[2])
  );
  sky130_fd_sc_hd__nor2b_2 \step[3].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[3] ),
    .B_N(\dec[3] ),
    .Y(FN[3])
  );
  sky130_fd_sc_hd__and2_2 \step[3].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(net_dec3),
    .B(\bit_q[3] ),
    .X(FP[3])
  );
  sky130_fd_sc_hd__nor2b_2 \step[4].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[4] ),
    .B_N(\dec[4] ),
    .Y(FN[4])
  );
  sky130_fd_sc_hd__and2_2 \step[4].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[4] ),
    .B(\bit_q[4] ),
    .X(FP[4])
  );
  sky130_fd_sc_hd__nor2b_2 \step[5].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[5] ),
    .B_N(\dec[5] ),
    .Y(FN[5])
  );
  sky130_fd_sc_hd__and2_2 \step[5].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[5] ),
    .B(\bit_q[5] ),
    .X(FP[5])
  );
  sky130_fd_sc_hd__nor2b_2 \step[6].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[6] ),
    .B_N(\dec[6] ),
    .Y(FN[6])
  );
  sky130_fd_sc_hd__and2_2 \step[6].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[6] ),
    .B(\bit_q[6] ),
    .X(FP[6])
  );
  sky130_fd_sc_hd__nor2b_2 \step[7].fire_n  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\bit_q[7] ),
    .B_N(\dec[7] ),
    .Y(FN[7])
  );
  sky130_fd_sc_hd__and2_2 \step[7].fire_p  (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[7] ),
    .B(\bit_q[7] ),
    .X(FP[7])
  );
  sky130_fd_sc_hd__conb_1 tie (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .HI(one)
  );
  sky130_fd_sc_hd__and2_2 valid_gate (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(valid),
    .B(CKC),
    .X(req_valid)
  );
  sky130_fd_sc_hd__xor2_2 valid_xor (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(net_cmpp),
    .B(CMPN),
    .X(valid)
  );
  sky130_fd_sc_hd__buf_2 input1 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(CMPP),
    .X(net_cmpp)
  );
  sky130_fd_sc_hd__clkbuf_2 rebuffer1 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .A(\dec[3] ),
    .X(net_dec3)
  );
  sky130_fd_sc_hd__fill_1 FILLER_0_1 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD)
  );
  sky130_fd_sc_hd__fill_8 FILLER_0_2 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD)
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD)
  );
  sky130_fd_sc_hd__decap_4 FILLER_1_0 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD)
  );
  sky130_fd_sc_hd__diode_2 ANTENNA_1 (
    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),
    .DIODE(CMPN)
  );
endmodule
