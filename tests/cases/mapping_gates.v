module melt_mapping (a, b, c, d, e, y0, y1, y2, y3);
    input a, b, c, d, e;
    output y0, y1, y2, y3;
    wire na, nb, nc, nd, ne, cnd, ab, nab, nor_ab, nde, de, p, q;

    melt_inv_1 i_na (.A(a), .Y(na));
    melt_inv_1 i_nb (.A(b), .Y(nb));
    melt_inv_1 i_nc (.A(c), .Y(nc));
    melt_inv_1 i_nd (.A(d), .Y(nd));
    melt_inv_1 i_ne (.A(e), .Y(ne));

    // y0 = ~(a & b)
    melt_nand2_1 g_y0 (.A(a), .B(b), .Y(y0));
    // y1 = ~(~(a & b) & ~(c & ~d))
    melt_nand2_1 g_cnd (.A(c), .B(nd), .Y(cnd));
    melt_nand2_1 g_y1 (.A(y0), .B(cnd), .Y(y1));
    // y2 = ~(a | b) & ~e
    melt_nand2_1 g_ab (.A(na), .B(nb), .Y(ab));
    melt_inv_1 i_nab (.A(ab), .Y(nor_ab));
    melt_nand2_1 g_nab (.A(nor_ab), .B(ne), .Y(nab));
    melt_inv_1 i_y2 (.A(nab), .Y(y2));
    // y3 = ~(~(a & ~c) & ~(~b & d & e))
    melt_nand2_1 g_p (.A(a), .B(nc), .Y(p));
    melt_nand2_1 g_de (.A(d), .B(e), .Y(nde));
    melt_inv_1 i_de (.A(nde), .Y(de));
    melt_nand2_1 g_q (.A(nb), .B(de), .Y(q));
    melt_nand2_1 g_y3 (.A(p), .B(q), .Y(y3));
endmodule
