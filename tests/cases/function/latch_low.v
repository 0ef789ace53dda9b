// Latch enabled at GN = 0; the hold rows give next == cur instead of '-'
primitive latch_low_q (Q, D, GN);
    output Q;
    reg Q;
    input D, GN;
    table
    // D GN : Q : Q+
       0  0  : ? : 0;
       1  0  : ? : 1;
       ?  1  : 0 : 0;
       ?  1  : 1 : 1;
    endtable
endprimitive

module latch_low (GN, D, Q);
    input GN, D;
    output Q;

    latch_low_q latch (Q, D, GN);
endmodule
