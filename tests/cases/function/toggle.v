// WE = 1 inverts the state, which neither holds nor takes one level
primitive toggle_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
       ? 0 : ? : -;
       ? 1 : 0 : 1;
       ? 1 : 1 : 0;
    endtable
endprimitive

module toggle (D, WE, Q);
    input D, WE;
    output Q;
    toggle_q latch (Q, D, WE);
endmodule
