// sky130_fd_sc_hd__dlxtp_1 function for tavel's characteriser
`timescale 1ns / 1ps

// Written from the kit's Liberty (latch with enable GATE, data_in D), so
// that the kit's latch is characterised by the same runs as tavel_cfglat_1
primitive sky130_fd_sc_hd__dlxtp_1_q (Q, D, GATE);
    output Q;
    reg Q;
    input D, GATE;
    table
    // D GATE : Q : Q+
       0  1    : ? : 0;
       1  1    : ? : 1;
       ?  0    : ? : -;
    endtable
endprimitive

module sky130_fd_sc_hd__dlxtp_1 (D, GATE, Q);
    input D, GATE;
    output Q;

    sky130_fd_sc_hd__dlxtp_1_q latch (Q, D, GATE);
endmodule
