// An instance pin (W) that is not a module port
primitive not_a_port_buf (OUT, P);
    output OUT;
    input P;
    table
       0 : 0;
       1 : 1;
    endtable
endprimitive

module not_a_port (A, X);
    input A;
    output X;
    wire W;
    not_a_port_buf gate (X, W);
endmodule
