// An output (X) that two instances drive
primitive two_drivers_buf (OUT, P);
    output OUT;
    input P;
    table
       0 : 0;
       1 : 1;
    endtable
endprimitive

module two_drivers (A, B, X);
    input A, B;
    output X;
    two_drivers_buf gate_a (X, A);
    two_drivers_buf gate_b (X, B);
endmodule
