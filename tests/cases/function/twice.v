// Row 11 given with outputs 1 and 0
primitive twice_and (OUT, P, Q);
    output OUT;
    input P, Q;
    table
       0 ? : 0;
       1 ? : 1;
       ? 1 : 0;
    endtable
endprimitive

module twice (A, B, X);
    input A, B;
    output X;
    twice_and gate (X, A, B);
endmodule
