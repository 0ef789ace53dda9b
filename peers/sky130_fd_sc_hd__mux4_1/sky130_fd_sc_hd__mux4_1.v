// sky130_fd_sc_hd__mux4_1 function for tavel's characteriser
`timescale 1ns / 1ps

// Written from the kit's Liberty (X = A[S1 S0], S1 the high bit), so that
// the kit's mux is characterised by the same runs as tavel_lutmx4_1
primitive sky130_fd_sc_hd__mux4_1_x (X, A0, A1, A2, A3, S0, S1);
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

module sky130_fd_sc_hd__mux4_1 (A0, A1, A2, A3, S0, S1, X);
    input A0, A1, A2, A3, S0, S1;
    output X;

    sky130_fd_sc_hd__mux4_1_x lut (X, A0, A1, A2, A3, S0, S1);
endmodule
