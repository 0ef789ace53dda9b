// Wildcards, rows that overlap with the same output, and an input (C) that
// the primitive of X does not read
primitive wildcard_and (OUT, P, Q);
    output OUT;
    input P, Q;
    table
       1 1 : 1;
       0 ? : 0;
       ? 0 : 0;
       b 0 : 0;  // overlaps the rows above with the same output
    endtable
endprimitive

primitive wildcard_buf (OUT, P);
    output OUT;
    input P;
    table
       0:0;
       1:1;
    endtable
endprimitive

module wildcard (A, B, C, X, Y);
    input A, B, C;
    output X, Y;

    wildcard_and x_gate (X, B, A);
    wildcard_buf y_gate (Y, C);
endmodule
