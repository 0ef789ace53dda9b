// a missing row, which the reader must refuse
primitive missing_sum (SUM, A, B, CIN);
    output SUM;
    input A, B, CIN;
    table
       0 0 0 : 0;
       0 0 1 : 1;
       0 1 0 : 1;
       0 1 1 : 0;
       1 0 0 : 1;
       1 0 1 : 0;
       1 1 0 : 0;
    endtable
endprimitive

primitive missing_cout (COUT, A, B, CIN);
    output COUT;
    input A, B, CIN;
    table
       1 1 1 : 1; // rows may come in any order
       0 0 0 : 0;
       0 0 1 : 0;
       0 1 0 : 0;
       0 1 1 : 1;
       1 0 0 : 0;
       1 0 1 : 1;
       1 1 0 : 1;
    endtable
endprimitive
