// melt_inv_1: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table
`timescale 1ns / 1ps

module melt_inv_1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A -=> Y) = (0.1680, 0.1239);
    endspecify
endmodule
