// melt_inv_4: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table
`timescale 1ns / 1ps

module melt_inv_4 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A -=> Y) = (0.1274, 0.0922);
    endspecify
endmodule
