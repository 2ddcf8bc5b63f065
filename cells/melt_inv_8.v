// melt_inv_8: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table
`timescale 1ns / 1ps

module melt_inv_8 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A -=> Y) = (0.1342, 0.0930);
    endspecify
endmodule
