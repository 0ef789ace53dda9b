// tavel_cfglat_1 functional model
`timescale 1ns / 1ps

// Level-sensitive latch: Q follows D while WE = 1 and holds while WE = 0
primitive tavel_cfglat_1_q (Q, D, WE);
    output Q;
    reg Q;
    input D, WE;
    table
    // D WE : Q : Q+
       0  1  : ? : 0;
       1  1  : ? : 1;
       ?  0  : ? : -;
    endtable
endprimitive

module tavel_cfglat_1 (D, WE, Q);
    input D, WE;
    output Q;

    tavel_cfglat_1_q latch (Q, D, WE);
    specify
        // cell_rise and cell_fall of Q from D, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342157 pF) of tavel_tt
        (D => Q) = (0.1767344, 0.2048153);
        // cell_rise and cell_fall of Q from WE (posedge), the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342157 pF) of tavel_tt
        (posedge WE => (Q +: D)) = (0.2157602, 0.2128102);
        // setup and hold rise_constraint of D against WE, the largest entries, at index_1[2] (1.5 ns), index_2[2] (1.5 ns) and index_1[2] (1.5 ns), index_2[0] (0.01 ns) of tavel_tt
        $setuphold(negedge WE, posedge D, 0.278001, 0.178984);
        // setup and hold fall_constraint of D against WE, the largest entries, at index_1[2] (1.5 ns), index_2[2] (1.5 ns) and index_1[0] (0.01 ns), index_2[0] (0.01 ns) of tavel_tt
        $setuphold(negedge WE, negedge D, 1.111985, -0.04267775);
        // min_pulse_width rise_constraint of WE, its largest entry, at index_1[2] (1.5 ns) of tavel_tt
        $width(posedge WE, 2.502);
    endspecify
endmodule
