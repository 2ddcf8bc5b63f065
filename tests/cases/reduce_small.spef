*SPEF "IEEE 1481-1998"
*DESIGN "reduce_small"
*DATE "not recorded"
*VENDOR "MELT"
*PROGRAM "melt nets"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET victim 3.97
*CONN
*I drive:Y O *D melt_inv_1
*I load:A I *D melt_inv_1
*CAP
1 drive:Y 0.2875
2 victim:1 0.575
3 load:A 0.2875
4 drive:Y hold:Y 0.705
5 victim:1 neighbour:1 1.41
6 load:A load_neighbour:A 0.705
*RES
1 drive:Y victim:1 11.1606
2 victim:1 load:A 11.1606
*END

*D_NET neighbour 3.97
*CONN
*I hold:Y O *D melt_inv_1
*I load_neighbour:A I *D melt_inv_1
*CAP
1 hold:Y 0.2875
2 neighbour:1 0.575
3 load_neighbour:A 0.2875
4 hold:Y drive:Y 0.705
5 neighbour:1 victim:1 1.41
6 load_neighbour:A load:A 0.705
*RES
1 hold:Y neighbour:1 11.1606
2 neighbour:1 load_neighbour:A 11.1606
*END
