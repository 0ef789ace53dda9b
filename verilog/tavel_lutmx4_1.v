// tavel_lutmx4_1 functional model
`timescale 1ns / 1ps

// 4:1 LUT stage: X = A[S1 S0], S1 the high bit
primitive tavel_lutmx4_1_x (X, A0, A1, A2, A3, S0, S1);
    output X;
    input A0, A1, A2, A3, S0, S1;
    table
    // A0 A1 A2 A3 S0 S1 : X
       0  ?  ?  ?  0  0  : 0;
       1  ?  ?  ?  0  0  : 1;
       ?  0  ?  ?  1  0  : 0;
       ?  1  ?  ?  1  0  : 1;
       ?  ?  0  ?  0  1  : 0;
       ?  ?  1  ?  0  1  : 1;
       ?  ?  ?  0  1  1  : 0;
       ?  ?  ?  1  1  1  : 1;
    endtable
endprimitive

module tavel_lutmx4_1 (A0, A1, A2, A3, S0, S1, X);
    input A0, A1, A2, A3, S0, S1;
    output X;

    tavel_lutmx4_1_x lut (X, A0, A1, A2, A3, S0, S1);
    specify
        // cell_rise and cell_fall of X from A0, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342807 pF) of tavel_tt
        (A0 => X) = (0.2618161, 0.4963115);
        // cell_rise and cell_fall of X from A1, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342807 pF) of tavel_tt
        (A1 => X) = (0.2586135, 0.5077879);
        // cell_rise and cell_fall of X from A2, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342807 pF) of tavel_tt
        (A2 => X) = (0.2487912, 0.4776633);
        // cell_rise and cell_fall of X from A3, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342807 pF) of tavel_tt
        (A3 => X) = (0.2386917, 0.4721936);
        // cell_rise and cell_fall of X from S0, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342807 pF) of tavel_tt
        (S0 => X) = (0.3568569, 0.5180587);
        // cell_rise and cell_fall of X from S1, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00342807 pF) of tavel_tt
        (S1 => X) = (0.244076, 0.2743314);
    endspecify
endmodule
