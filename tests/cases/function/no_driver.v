// An output (Y) that no instance drives
primitive no_driver_buf (OUT, P);
    output OUT;
    input P;
    table
       0 : 0;
       1 : 1;
    endtable
endprimitive

module no_driver (A, X, Y);
    input A;
    output X;
    output Y;
    no_driver_buf gate (X, A);
endmodule
