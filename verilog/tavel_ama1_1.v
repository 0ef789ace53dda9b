// tavel_ama1_1 functional model
`timescale 1ns / 1ps

// SUM of AMA1, rows A B CIN = 000 to 111: 0 1 0 0 0 0 0 1
primitive tavel_ama1_1_sum (SUM, A, B, CIN);
    output SUM;
    input A, B, CIN;
    table
    // A B CIN : SUM
       0 0 0 : 0;
       0 0 1 : 1;
       0 1 0 : 0;
       0 1 1 : 0;
       1 0 0 : 0;
       1 0 1 : 0;
       1 1 0 : 0;
       1 1 1 : 1;
    endtable
endprimitive

// COUT of AMA1, rows A B CIN = 000 to 111: 0 0 1 1 0 1 1 1
primitive tavel_ama1_1_cout (COUT, A, B, CIN);
    output COUT;
    input A, B, CIN;
    table
    // A B CIN : COUT
       0 0 0 : 0;
       0 0 1 : 0;
       0 1 0 : 1;
       0 1 1 : 1;
       1 0 0 : 0;
       1 0 1 : 1;
       1 1 0 : 1;
       1 1 1 : 1;
    endtable
endprimitive

module tavel_ama1_1 (A, B, CIN, COUT, SUM);
    input A, B, CIN;
    output COUT, SUM;

    tavel_ama1_1_sum sum_table (SUM, A, B, CIN);
    tavel_ama1_1_cout cout_table (COUT, A, B, CIN);
    specify
        (A => COUT) = (0.1633019, 0.3565763);
        (B => COUT) = (0.1368804, 0.4293437);
        (CIN => COUT) = (0.1654963, 0.390977);
        (A => SUM) = (0.5109458, 0.4865079);
        (B => SUM) = (0.5505745, 0.4284991);
        (CIN => SUM) = (0.1838858, 0.1749616);
    endspecify
endmodule
