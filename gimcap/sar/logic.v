// ----------------------------------------------------------------------------
// logic.v: asynchronous SAR controller of sar8
// ----------------------------------------------------------------------------

`default_nettype none

module sarlogic (
    input  wire       CLK,
    input  wire       CMPP,
    input  wire       CMPN,
    output wire       CKC,
    output wire [7:1] FP,
    output wire [7:1] FN,
    output reg  [7:0] DOUT,
    output wire       DONE
);

    localparam SETTLE_CELLS = 1;
    localparam LIMIT_CELLS  = 5;
    localparam LIMIT_GATES  = 3;     // after the odd cells
    localparam LIMIT_OPEN   = 2;     // the even cells

    // ---- conversion start ---------------------------------------------------

    wire run;
    wire one;
    wire active;

    (* keep *) sky130_fd_sc_hd__clkinv_2 start_inv (.A(CLK), .Y(run));
    (* keep *) sky130_fd_sc_hd__conb_1   tie (.HI(one), .LO());

    // ---- decision flags -----------------------------------------------------

    // arm[k]: decision k may start; dec[k]: decision k has ended; bit[k]: its
    // outcome, 1 when the P top plate was found higher
    wire [9:1] arm;
    reg  [9:2] armed;
    reg  [8:1] dec;
    reg  [8:1] bit_q;

    assign arm[1]   = run;
    assign arm[9:2] = armed;

    // ---- comparator handshake ----------------------------------------------

    wire valid, cmpp_d;
    wire req_valid, req_limit;
    wire mutex_a, mutex_b;
    wire grant_valid, ended, ended_d;

    (* keep *) sky130_fd_sc_hd__xor2_2  valid_xor  (.A(CMPP), .B(CMPN), .X(valid));
    (* keep *) sky130_fd_sc_hd__buf_2   cmpp_buf   (.A(CMPP), .X(cmpp_d));

    // valid counts only while this block's own CKC is high
    (* keep *) sky130_fd_sc_hd__and2_1  valid_gate (.A(valid), .B(CKC), .X(req_valid));

    // Mutual exclusion of valid and the time limit: the bit is clocked only
    // when valid came first.
    (* keep *) sky130_fd_sc_hd__nand2_1 mutex_nand_a (.A(req_valid), .B(mutex_b), .Y(mutex_a));
    (* keep *) sky130_fd_sc_hd__nand2_1 mutex_nand_b (.A(req_limit), .B(mutex_a), .Y(mutex_b));
    (* keep *) sky130_fd_sc_hd__nor2b_2 mutex_grant  (.A(mutex_a), .B_N(mutex_b), .Y(grant_valid));

    // The decision ends on either request, not on the element's outputs,
    // which can pass the grant over when both requests fall together.
    (* keep *) sky130_fd_sc_hd__or2_4   end_or (.A(req_valid), .B(req_limit), .X(ended));

    // the decision flag is clocked after the bit, so FP and FN rise glitch-free
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s15_2 end_delay (.A(ended), .X(ended_d));

    // ---- time limit: CKC high for LIMIT_CELLS delay stages -----------------

    // The first, the last and every second cell between are gated by CKC, so
    // the chain clears within two cells of CKC falling, sooner than CKC can
    // rise again, and no pending edge reaches the next decision.
    wire [LIMIT_CELLS:0] limit;
    wire [LIMIT_CELLS:1] limit_d;
    assign limit[0]  = CKC;
    assign req_limit = limit[LIMIT_CELLS];

    genvar i;
    generate
        for (i = 1; i <= LIMIT_CELLS; i = i + 1) begin : limit_chain
            (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (.A(limit[i-1]), .X(limit_d[i]));
        end
        for (i = 1; i <= LIMIT_GATES; i = i + 1) begin : limit_gate
            (* keep *) sky130_fd_sc_hd__and2_1 gate (.A(limit_d[2*i-1]), .B(CKC), .X(limit[2*i-1]));
        end
        for (i = 1; i <= LIMIT_OPEN; i = i + 1) begin : limit_open
            assign limit[2*i] = limit_d[2*i];
        end
    endgenerate

    // ---- settling delay: SETTLE_CELLS delay stages after the end ---------

    // The wait starts when the end has fallen and only while valid is low,
    // so CKC can't rise before the comparator has reset. The last decision's
    // stage looks open until its flag is in, about 0.8 ns into the wait at
    // ss after extraction; the chain and the gates after it take 1.5 ns.
    wire [SETTLE_CELLS:0] settle;
    wire [SETTLE_CELLS:1] settle_d;
    wire settled;

    (* keep *) sky130_fd_sc_hd__nor4_2 settle_start (.A(CKC), .B(ended), .C(CLK), .D(valid), .Y(settle[0]));
    assign settled = settle[SETTLE_CELLS];

    generate
        for (i = 1; i <= SETTLE_CELLS; i = i + 1) begin : settle_chain
            (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (.A(settle[i-1]), .X(settle_d[i]));
            (* keep *) sky130_fd_sc_hd__and2_1          gate  (.A(settle_d[i]), .B(settle[0]), .X(settle[i]));
        end
    endgenerate

    // ---- comparator clock ---------------------------------------------------

    // CKC rises when a decision is armed and the settling delay has passed,
    // and holds itself high until the decision ends. Falling on the end, not
    // on the requests, keeps the end pulse about three gates wide, enough
    // to clock a register.
    wire [8:1] open_k;
    wire ckc_hold;

    generate
        for (i = 1; i <= 8; i = i + 1) begin : stage_open
            (* keep *) sky130_fd_sc_hd__and2b_1 gate (.A_N(dec[i]), .B(arm[i]), .X(open_k[i]));
        end
    endgenerate

    assign active = |open_k;

    (* keep *) sky130_fd_sc_hd__or2_1    ckc_latch (.A(settled), .B(CKC), .X(ckc_hold));
    (* keep *) sky130_fd_sc_hd__and3b_4  ckc_drive (.A_N(ended), .B(active), .C(ckc_hold), .X(CKC));

    // ---- decision registers, each clocked once a conversion -----------------

    // every register but DOUT is held reset while CLK is high

    wire [8:1] clock_bit, clock_dec;
    wire [9:2] clock_arm;

    generate
        for (i = 1; i <= 8; i = i + 1) begin : stage
            // the bit is set by the valid grant of its own open decision when
            // CMPP answered, so its data input stays still
            (* keep *) sky130_fd_sc_hd__and4b_1 bit_gate (.A_N(dec[i]), .B(arm[i]), .C(grant_valid), .D(cmpp_d),
                                                         .X(clock_bit[i]));
            (* keep *) sky130_fd_sc_hd__and3b_1 dec_gate (.A_N(arm[i+1]), .B(arm[i]), .C(ended_d),
                                                         .X(clock_dec[i]));

            always @(posedge clock_bit[i] or negedge run)
                if (!run) bit_q[i] <= 1'b0;
                else     bit_q[i] <= one;

            always @(posedge clock_dec[i] or negedge run)
                if (!run) dec[i] <= 1'b0;
                else     dec[i] <= one;
        end

        // the next decision is armed once this one's end has fallen
        for (i = 2; i <= 8; i = i + 1) begin : stage_arm
            (* keep *) sky130_fd_sc_hd__nor3b_1 arm_gate (.A(ended), .B(dec[i]), .C_N(dec[i-1]),
                                                         .Y(clock_arm[i]));
        end
    endgenerate

    (* keep *) sky130_fd_sc_hd__and2b_1 last_gate (.A_N(ended), .B(dec[8]), .X(clock_arm[9]));

    generate
        for (i = 2; i <= 9; i = i + 1) begin : arm_reg
            always @(posedge clock_arm[i] or negedge run)
                if (!run) armed[i] <= 1'b0;
                else     armed[i] <= one;
        end
    endgenerate

    // ---- steps: one bit gives both FP[k] and FN[k] -------------------------

    generate
        for (i = 1; i <= 7; i = i + 1) begin : step
            (* keep *) sky130_fd_sc_hd__and2_2  fire_p (.A(dec[i]), .B(bit_q[i]), .X(FP[i]));
            (* keep *) sky130_fd_sc_hd__nor2b_2 fire_n (.A(bit_q[i]), .B_N(dec[i]), .Y(FN[i]));
        end
    endgenerate

    // ---- output code --------------------------------------------------------

    always @(posedge arm[9]) DOUT <= {bit_q[1], bit_q[2], bit_q[3], bit_q[4],
                                      bit_q[5], bit_q[6], bit_q[7], bit_q[8]};

    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 done_delay (.A(arm[9]), .X(DONE));

endmodule

`default_nettype wire
