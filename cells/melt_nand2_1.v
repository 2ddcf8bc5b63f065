// melt_nand2_1: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table
`timescale 1ns / 1ps

module melt_nand2_1 (Y, A, B);
    output Y;
    input A;
    input B;

    assign Y = ~(A&B);

    specify
        (A -=> Y) = (0.2064, 0.1910);
        (B -=> Y) = (0.1719, 0.1391);
    endspecify
endmodule
