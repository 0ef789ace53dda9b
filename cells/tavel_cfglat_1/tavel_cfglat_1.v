// tavel_cfglat_1 functional model
`timescale 1ns / 1ps

// Level-sensitive latch: Q follows D while WE = 1 and holds while WE = 0
primitive tavel_cfglat_1_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
    // D WE : Q : Q+
       0  1  : ? : 0;
       1  1  : ? : 1;
       ?  0  : ? : -;
    endtable
endprimitive

module tavel_cfglat_1 (D, WE, Q);
    input D, WE;
    output Q;

    tavel_cfglat_1_q latch (Q, D, WE);
endmodule
