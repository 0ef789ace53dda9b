// 4:1 mux X = A[S1 S0]; the primitive's ports are in another order and
// named apart from the module's, and rows mix spaced and packed entries
`timescale 1ns / 1ps

primitive mux4_x (Y, s1, s0, d0, d1, d2, d3);
    output Y;
    input s1, s0, d0, d1, d2, d3;
    table
    // s1 s0 d0 d1 d2 d3 : Y
       0  0  0  ?  ?  ?  : 0;
       0  0  1  ?  ?  ?  : 1;
       0  1  ?  0  ?  ?  : 0;
       0  1  ?  1  ?  ?  : 1;
       10??0?:0;
       10??1?:1;
       1 1 b b b 0 : 0;
       1 1 ? ? ? 1 : 1;
    endtable
endprimitive

module mux4 (A0, A1, A2, A3,
             S0, S1, X);
    input A0, A1, A2, A3;
    input S0, S1;
    output X;

    mux4_x mux (X, S1, S0, A0, A1, A2, A3);

    specify
        (A0 => X) = (0:0:0, 0:0:0);
        if (S0 == 1'b1) (S1 => X) = 1.5;
    endspecify
endmodule
