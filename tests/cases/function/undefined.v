// An instance of a primitive that is not defined
primitive undefined_buf (OUT, P);
    output OUT;
    input P;
    table
       0 : 0;
       1 : 1;
    endtable
endprimitive

module undefined (A, X);
    input A;
    output X;
    undefined_inv gate (X, A);
endmodule
