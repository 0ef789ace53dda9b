// A module that never ends
primitive no_endmodule_buf (OUT, P);
    output OUT;
    input P;
    table
       0 : 0;
       1 : 1;
    endtable
endprimitive

module no_endmodule (A, X);
    input A;
    output X;
    no_endmodule_buf gate (X, A);
