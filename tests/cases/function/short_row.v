// A row with one input level too few
primitive short_row_and (OUT, P, Q);
    output OUT;
    input P, Q;
    table
       0 0 : 0;
       0 : 1;
       1 ? : 1;
    endtable
endprimitive

module short_row (A, B, X);
    input A, B;
    output X;
    short_row_and gate (X, A, B);
endmodule
