// A reg table that never holds
primitive no_hold_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
       0 ? : ? : 0;
       1 ? : ? : 1;
    endtable
endprimitive

module no_hold (D, WE, Q);
    input D, WE;
    output Q;
    no_hold_q latch (Q, D, WE);
endmodule
