// An x input level, which the reader refuses
primitive x_entry_and (OUT, P, Q);
    output OUT;
    input P, Q;
    table
       0 ? : 0;
       x 0 : 0;
       1 ? : 1;
    endtable
endprimitive

module x_entry (A, B, X);
    input A, B;
    output X;
    x_entry_and gate (X, A, B);
endmodule
