// A rising edge written r with no spaces
primitive edge_packed_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
       ?0:?:-;
       1r:?:1;
       ?1:?:-;
    endtable
endprimitive

module edge_packed (D, WE, Q);
    input D, WE;
    output Q;
    edge_packed_q latch (Q, D, WE);
endmodule
