module melt_mapping (a, b, c, d, e, y0, y1, y2, y3);
    input a, b, c, d, e;
    output y0, y1, y2, y3;

    assign y0 = ~(a & b);
    assign y1 = (a & b) | (c & ~d);
    assign y2 = ~(a | b | e);
    assign y3 = (a & ~c) | (~b & d & e);
endmodule
