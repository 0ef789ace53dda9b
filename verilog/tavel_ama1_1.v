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
        (A => COUT) = (0.1648502, 0.3590398);
        (B => COUT) = (0.135793, 0.4180185);
        (CIN => COUT) = (0.1684184, 0.4148217);
        (A => SUM) = (0.5290571, 0.5152417);
        (B => SUM) = (0.5564245, 0.4450305);
        (CIN => SUM) = (0.1885192, 0.1822108);
    endspecify
endmodule
