// A rising edge of WE, which the reader refuses
primitive edge_row_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
       ? 0 : ? : -;
       0 (01) : ? : 0;
       ? 1 : ? : -;
    endtable
endprimitive

module edge_row (D, WE, Q);
    input D, WE;
    output Q;
    edge_row_q latch (Q, D, WE);
endmodule
