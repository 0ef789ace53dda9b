// tavel_le4 logic element slice

// One bit: LUT stage, both adders and the adder select
module tavel_le4_bit (
    input  wire       A,
    input  wire       X0,
    input  wire       X1,
    input  wire       CIN,
    input  wire       CFG_D,
    input  wire [4:0] CFG_GATE,
    output wire       SUM,
    output wire       COUT
);
    wire [4:0] cfg;
    wire       b;
    wire       cma_sum, cma_cout;
    wire       ama1_sum, ama1_cout;

    // Configuration latches, 0 to 3 truth bits and 4 adder select
    (* keep *) tavel_cfglat_1 cfg0 (.D(CFG_D), .WE(CFG_GATE[0]), .Q(cfg[0]));
    (* keep *) tavel_cfglat_1 cfg1 (.D(CFG_D), .WE(CFG_GATE[1]), .Q(cfg[1]));
    (* keep *) tavel_cfglat_1 cfg2 (.D(CFG_D), .WE(CFG_GATE[2]), .Q(cfg[2]));
    (* keep *) tavel_cfglat_1 cfg3 (.D(CFG_D), .WE(CFG_GATE[3]), .Q(cfg[3]));
    (* keep *) tavel_cfglat_1 cfg4 (.D(CFG_D), .WE(CFG_GATE[4]), .Q(cfg[4]));

    // LUT stage
    (* keep *) tavel_lutmx4_1 lut (
        .A0(cfg[0]), .A1(cfg[1]), .A2(cfg[2]), .A3(cfg[3]),
        .S0(X0), .S1(X1), .X(b)
    );

    // Exact and approximate adders
    (* keep *) tavel_cma_1 cma (.A(A), .B(b), .CIN(CIN), .SUM(cma_sum), .COUT(cma_cout));
    (* keep *) tavel_ama1_1 ama1 (.A(A), .B(b), .CIN(CIN), .SUM(ama1_sum), .COUT(ama1_cout));

    // Adder select, 0 for CMA and 1 for AMA1
    (* keep *) sky130_fd_sc_hd__mux2_1 sel_sum (.A0(cma_sum), .A1(ama1_sum), .S(cfg[4]), .X(SUM));
    (* keep *) sky130_fd_sc_hd__mux2_1 sel_cout (.A0(cma_cout), .A1(ama1_cout), .S(cfg[4]), .X(COUT));
endmodule

module tavel_le4 (
    input  wire [3:0] A,
    input  wire [3:0] X0,
    input  wire [3:0] X1,
    input  wire       CIN,
    input  wire       CFG_D,
    input  wire       CFG_WE,
    input  wire [4:0] CFG_ADDR,
    output wire [3:0] SUM,
    output wire       COUT
);
    wire [19:0] gate;
    wire [4:0]  carry;

    // Decode the latch address
    // Change CFG_ADDR only while CFG_WE is low, because a decoded gate can
    // glitch open on an address change. Addresses 20 to 31 open no latch.
    assign gate = CFG_WE ? (20'd1 << CFG_ADDR) : 20'd0;

    // Chain the bits, with latches 5 i to 5 i + 4 on bit i
    assign carry[0] = CIN;
    assign COUT = carry[4];

    tavel_le4_bit bit0 (.A(A[0]), .X0(X0[0]), .X1(X1[0]), .CIN(carry[0]), .CFG_D(CFG_D),
                        .CFG_GATE(gate[4:0]), .SUM(SUM[0]), .COUT(carry[1]));
    tavel_le4_bit bit1 (.A(A[1]), .X0(X0[1]), .X1(X1[1]), .CIN(carry[1]), .CFG_D(CFG_D),
                        .CFG_GATE(gate[9:5]), .SUM(SUM[1]), .COUT(carry[2]));
    tavel_le4_bit bit2 (.A(A[2]), .X0(X0[2]), .X1(X1[2]), .CIN(carry[2]), .CFG_D(CFG_D),
                        .CFG_GATE(gate[14:10]), .SUM(SUM[2]), .COUT(carry[3]));
    tavel_le4_bit bit3 (.A(A[3]), .X0(X0[3]), .X1(X1[3]), .CIN(carry[3]), .CFG_D(CFG_D),
                        .CFG_GATE(gate[19:15]), .SUM(SUM[3]), .COUT(carry[4]));
endmodule
