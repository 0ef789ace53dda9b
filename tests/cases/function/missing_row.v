// No row gives 10
primitive missing_row_and (OUT, P, Q);
    output OUT;
    input P, Q;
    table
       0 ? : 0;
       1 1 : 1;
    endtable
endprimitive

module missing_row (A, B, X);
    input A, B;
    output X;
    missing_row_and gate (X, A, B);
endmodule
