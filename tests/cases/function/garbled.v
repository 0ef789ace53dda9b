// An output that is not a level
primitive garbled_and (OUT, P, Q);
    output OUT;
    input P, Q;
    table
       0 0 : 0;
       0 1 : 2;
       1 ? : 1;
    endtable
endprimitive

module garbled (A, B, X);
    input A, B;
    output X;
    garbled_and gate (X, A, B);
endmodule
