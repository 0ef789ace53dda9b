// Latch whose output takes the inverse of D, which follows no pin
primitive latch_inverted_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
       0  1  : ? : 1;
       1  1  : ? : 0;
       ?  0  : ? : -;
    endtable
endprimitive

module latch_inverted (D, WE, Q);
    input D, WE;
    output Q;

    latch_inverted_q latch (Q, D, WE);
endmodule
