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
        (A => COUT) = (0.2128617, 0.4658194);
        (B => COUT) = (0.2178406, 0.4801915);
        (CIN => COUT) = (0.2076829, 0.4248475);
        (A => SUM) = (0.6111699, 0.5150417);
        (B => SUM) = (0.6248215, 0.5146974);
        (CIN => SUM) = (0.574551, 0.5107904);
    endspecify
endmodule
