// tavel_cma_1 functional model
`timescale 1ns / 1ps

// SUM of the exact adder, rows A B CIN = 000 to 111: 0 1 1 0 1 0 0 1
primitive tavel_cma_1_sum (SUM, A, B, CIN);
    output SUM;
    input A, B, CIN;
    table
    // A B CIN : SUM
       0 0 0 : 0;
       0 0 1 : 1;
       0 1 0 : 1;
       0 1 1 : 0;
       1 0 0 : 1;
       1 0 1 : 0;
       1 1 0 : 0;
       1 1 1 : 1;
    endtable
endprimitive

// COUT of the exact adder, rows A B CIN = 000 to 111: 0 0 0 1 0 1 1 1
primitive tavel_cma_1_cout (COUT, A, B, CIN);
    output COUT;
    input A, B, CIN;
    table
    // A B CIN : COUT
       0 0 0 : 0;
       0 0 1 : 0;
       0 1 0 : 0;
       0 1 1 : 1;
       1 0 0 : 0;
       1 0 1 : 1;
       1 1 0 : 1;
       1 1 1 : 1;
    endtable
endprimitive

module tavel_cma_1 (A, B, CIN, COUT, SUM);
    input A, B, CIN;
    output COUT, SUM;

    tavel_cma_1_sum sum_table (SUM, A, B, CIN);
    tavel_cma_1_cout cout_table (COUT, A, B, CIN);
    specify
        // cell_rise and cell_fall of COUT from A, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.0033953 pF) of tavel_tt
        (A => COUT) = (0.1925776, 0.4889458);
        // cell_rise and cell_fall of COUT from B, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.0033953 pF) of tavel_tt
        (B => COUT) = (0.1895064, 0.467422);
        // cell_rise and cell_fall of COUT from CIN, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.0033953 pF) of tavel_tt
        (CIN => COUT) = (0.1777705, 0.4130879);
        // cell_rise and cell_fall of SUM from A, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00338867 pF) of tavel_tt
        (A => SUM) = (0.6666411, 0.5903797);
        // cell_rise and cell_fall of SUM from B, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00338867 pF) of tavel_tt
        (B => SUM) = (0.6444861, 0.5674089);
        // cell_rise and cell_fall of SUM from CIN, the largest over its timing groups at index_1[2] (0.0531329 ns), index_2[2] (0.00338867 pF) of tavel_tt
        (CIN => SUM) = (0.5932391, 0.5612431);
    endspecify
endmodule
