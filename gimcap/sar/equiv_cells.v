// ----------------------------------------------------------------------------
// equiv_cells.v: flip-flop and tie models for the equivalence proof
// ----------------------------------------------------------------------------

// The Liberty's own flip-flop functions are replaced by these, so that the
// netlist's registers are not read through the description that mapped them.

module sky130_fd_sc_hd__dfrtp_1 (input CLK, input D, input RESET_B, output reg Q);
    wire reset = ~RESET_B;
    always @(posedge CLK or posedge reset)
        if (reset) Q <= 1'b0;
        else       Q <= D;
endmodule

module sky130_fd_sc_hd__dfrtp_2 (input CLK, input D, input RESET_B, output reg Q);
    wire reset = ~RESET_B;
    always @(posedge CLK or posedge reset)
        if (reset) Q <= 1'b0;
        else       Q <= D;
endmodule

module sky130_fd_sc_hd__dfrtp_4 (input CLK, input D, input RESET_B, output reg Q);
    wire reset = ~RESET_B;
    always @(posedge CLK or posedge reset)
        if (reset) Q <= 1'b0;
        else       Q <= D;
endmodule

module sky130_fd_sc_hd__dfxtp_1 (input CLK, input D, output reg Q);
    always @(posedge CLK) Q <= D;
endmodule

module sky130_fd_sc_hd__dfxtp_2 (input CLK, input D, output reg Q);
    always @(posedge CLK) Q <= D;
endmodule

module sky130_fd_sc_hd__dfxtp_4 (input CLK, input D, output reg Q);
    always @(posedge CLK) Q <= D;
endmodule

module sky130_fd_sc_hd__conb_1 (output HI, output LO);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

// ---- register cuts ----------------------------------------------------------

// Every register of both sides becomes one of these black boxes before the
// proof, so SAT never models a clock. Yosys's sequential proofs (equiv_simple
// -seq, equiv_induct) took two flip-flops on different clocks as equal.

(* blackbox *)
module gimcap_cut_dff_p (input C, input D, output Q);
endmodule

(* blackbox *)
module gimcap_cut_dff_pp0 (input C, input D, input R, output Q);
endmodule
