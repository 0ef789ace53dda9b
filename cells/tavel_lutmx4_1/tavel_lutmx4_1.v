// tavel_lutmx4_1 functional model
`timescale 1ns / 1ps

// 4:1 LUT stage: X = A[S1 S0], S1 the high bit
primitive tavel_lutmx4_1_x (X, A0, A1, A2, A3, S0, S1);
    output X;
    input A0, A1, A2, A3, S0, S1;
    table
    // A0 A1 A2 A3 S0 S1 : X
       0  ?  ?  ?  0  0  : 0;
       1  ?  ?  ?  0  0  : 1;
       ?  0  ?  ?  1  0  : 0;
       ?  1  ?  ?  1  0  : 1;
       ?  ?  0  ?  0  1  : 0;
       ?  ?  1  ?  0  1  : 1;
       ?  ?  ?  0  1  1  : 0;
       ?  ?  ?  1  1  1  : 1;
    endtable
endprimitive

module tavel_lutmx4_1 (A0, A1, A2, A3, S0, S1, X);
    input A0, A1, A2, A3, S0, S1;
    output X;

    tavel_lutmx4_1_x lut (X, A0, A1, A2, A3, S0, S1);
endmodule
