// melt_ebufn_1: written by `melt lib` (make); each path delay is the entry at the middle grid point of its Liberty table
`timescale 1ns / 1ps

module melt_ebufn_1 (Z, A, TE_B);
    output Z;
    input A;
    input TE_B;

    assign Z = (TE_B) ? 1'bz : (A);

    specify
        (A +=> Z) = (0.1694, 0.1664);
        (TE_B => Z) = (0.1714, 0.1335, 0.0438, 0.1714, 0.0084, 0.1335);
    endspecify
endmodule
