// melt_buf_1: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table
`timescale 1ns / 1ps

module melt_buf_1 (X, A);
    output X;
    input A;

    assign X = A;

    specify
        (A +=> X) = (0.1427, 0.1609);
    endspecify
endmodule
