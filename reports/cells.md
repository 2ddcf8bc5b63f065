# Cell characterisation

Made by `melt report` at commit 2a6012c, after `melt char`, `melt lib`, `melt kit` and the sign-off run of signoff/kit.toml (all run by `make check`).
Each table starts from 7 x 7 points. Every interval of an axis where bilinear interpolation misses its simulated geometric midpoint by more than 2.5 % or 1 ps gains that midpoint, the worst first, up to 16 points an axis.
The worst error is the largest share of that bound left after refinement, over the tables of the arc and the midpoints of every interval of either axis at the points of the other.
The centres of the grid cells, off the grid in both axes, are simulated as well and their worst error is given apart. They do not steer the refinement.

## MELT cells

| cell | arc | slews x loads | top load (fF) | worst error (share of bound) | worst error | worst error at centres | ngspice sessions | points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| melt_inv_1 | A to Y | 11 x 12 | 183 | 0.92 | 12.84 % (0.92 ps) in cell_fall at 1.5 ns, 0.8177 fF | 8.21 % (1.25 ps) in cell_fall at 1.217 ns, 0.8177 fF | 5 | 501 |
| melt_inv_2 | A to Y | 10 x 12 | 366 | 0.98 | 2.44 % (1.08 ps) in cell_fall at 0.08067 ns, 7.808 fF | 3.22 % (1.61 ps) in cell_fall at 0.08067 ns, 10.28 fF | 5 | 455 |
| melt_inv_4 | A to Y | 11 x 12 | 732 | 0.83 | 5.94 % (0.83 ps) in rise_transition at 0.035 ns, 1.685 fF | 2.97 % (1.45 ps) in cell_fall at 1.217 ns, 7.692 fF | 6 | 501 |
| melt_inv_8 | A to Y | 10 x 11 | 1460 | 0.98 | 2.46 % (1.02 ps) in cell_fall at 0.08067 ns, 27.02 fF | 3.60 % (1.73 ps) in cell_fall at 0.08067 ns, 37.67 fF | 5 | 417 |
| melt_buf_1 | A to X | 8 x 7 | 183 | 0.97 | 2.44 % (2.38 ps) in cell_rise at 0.4286 ns, 0.5 fF | 2.83 % (3.20 ps) in cell_rise at 0.4286 ns, 2.187 fF | 5 | 213 |
| melt_nand2_1 | A to Y | 9 x 12 | 183 | 0.97 | 2.43 % (1.86 ps) in cell_fall at 0.1859 ns, 3.577 fF | 3.25 % (1.36 ps) in cell_fall at 0.1859 ns, 0.8177 fF | 5 | 409 |
| melt_nand2_1 | B to Y | 10 x 11 | 182 | 0.98 | 2.45 % (25.59 ps) in rise_transition at 1.5 ns, 111.3 fF | 2.82 % (27.95 ps) in rise_transition at 1.217 ns, 111.3 fF | 5 | 417 |
| melt_ebufn_1 | A to Z | 8 x 7 | 90.4 | 0.94 | 2.35 % (2.47 ps) in cell_rise at 0.4286 ns, 0.5 fF | 2.49 % (2.72 ps) in cell_rise at 0.4286 ns, 0.771 fF | 5 | 213 |
| melt_ebufn_1 | TE_B to Z (three_state_enable) | 12 x 11 | 90.4 | 0.92 | 2.31 % (15.95 ps) in cell_rise at 1.5 ns, 24.65 fF | 3.44 % (1.30 ps) in cell_rise at 1.351 ns, 0.9575 fF | 6 | 501 |
| melt_ebufn_1 | TE_B to Z (three_state_disable) | 10 x 7 | 90.4 | 0.74 | 2.45 % (0.74 ps) in cell_rise at 0.08067 ns, 0.5 fF | 2.45 % (0.74 ps) in cell_rise at 0.08067 ns, 0.771 fF | 2 | 247 |

Each edge of three_state_enable starts from the disabled steady state: the operating point with the enable pin released, the data at the level that the output goes to and the output held at the rail that it leaves, let go before the edge.

The three_state_disable delay runs from the enable pin's threshold until the drain current of the device that joins the driving stack to its supply falls below 10 % of its driving current, into 1 kohm to the opposite rail. Its transitions are scalar zeros, because a released output moves only as the rest of its net drives it, and its load axis is the least top load of the cell's other arcs.

## Released outputs

The capacitance of a three-state output is its charge over swing with the driver off, under a straight ramp of the given slew.

| cell | pin | rise capacitance (fF) | fall capacitance (fF) | slew (ns) |
| --- | --- | --- | --- | --- |
| melt_ebufn_1 | Z | 1.25 | 1.25 | 0.1225 |
| sky130_fd_sc_hd__ebufn_1 | Z | 1.276 | 1.276 | 0.1225 |

## Ways of switching the output

Current figures of a cell are taken as the worst over these ways. Inputs that switch together switch at the same time and slew, and an enabled output starts at the other rail.

| cell | ways | with inputs switching together |
| --- | --- | --- |
| melt_inv_1 | 2 | none |
| melt_inv_2 | 2 | none |
| melt_inv_4 | 2 | none |
| melt_inv_8 | 2 | none |
| melt_buf_1 | 2 | none |
| melt_nand2_1 | 6 | A rise and B rise: output falls; A fall and B fall: output rises |
| melt_ebufn_1 | 6 | A rise and TE_B fall, output enabled from the other rail: output rises; A fall and TE_B fall, output enabled from the other rail: output falls |

## Validation library

The kit's own sky130_fd_sc_hd netlists of six kinds of cell, characterised by the same code into melt_kit_tt_025C_1v80, which is never shipped. The sign-off compares its delay and slew tables with the kit's shipped tables and holds the median error of all entries to at most 25 %, because these netlists carry no parasitics.

| cell | arc | slews x loads | top load (fF) | worst error (share of bound) | worst error | worst error at centres | ngspice sessions | points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | A to Y | 11 x 13 | 142 | 0.97 | 4.64 % (0.97 ps) in cell_fall at 1.5 ns, 2.597 fF | 5.33 % (1.88 ps) in cell_fall at 1.217 ns, 2.597 fF | 5 | 543 |
| sky130_fd_sc_hd__inv_2 | A to Y | 12 x 13 | 285 | 0.98 | 2.46 % (1.83 ps) in cell_fall at 1.5 ns, 9.164 fF | 4.81 % (1.28 ps) in cell_fall at 0.8018 ns, 3.182 fF | 7 | 593 |
| sky130_fd_sc_hd__inv_4 | A to Y | 11 x 15 | 570 | 0.97 | 3.46 % (0.97 ps) in cell_fall at 1.217 ns, 9.39 fF | 3.60 % (1.39 ps) in cell_fall at 1.217 ns, 10.87 fF | 7 | 627 |
| sky130_fd_sc_hd__inv_8 | A to Y | 11 x 14 | 1140 | 0.94 | 4.17 % (0.94 ps) in cell_fall at 1.217 ns, 17.3 fF | 12.37 % (1.51 ps) in cell_fall at 1.217 ns, 9.082 fF | 6 | 585 |
| sky130_fd_sc_hd__nand2_1 | A to Y | 10 x 13 | 142 | 0.98 | 2.44 % (1.13 ps) in rise_transition at 0.08067 ns, 3.287 fF | 3.77 % (1.48 ps) in cell_fall at 1.217 ns, 1.622 fF | 5 | 493 |
| sky130_fd_sc_hd__nand2_1 | B to Y | 11 x 12 | 141 | 0.90 | 2.26 % (22.64 ps) in rise_transition at 1.5 ns, 88.11 fF | 2.88 % (1.51 ps) in cell_fall at 1.217 ns, 1.62 fF | 6 | 501 |
| sky130_fd_sc_hd__ebufn_1 | A to Z | 9 x 7 | 71.4 | 0.74 | 1.86 % (1.66 ps) in cell_rise at 0.1859 ns, 0.5 fF | 1.88 % (2.52 ps) in cell_fall at 0.1859 ns, 0.756 fF | 5 | 239 |
| sky130_fd_sc_hd__ebufn_1 | TE_B to Z (three_state_enable) | 8 x 7 | 71.4 | 0.99 | 2.47 % (3.62 ps) in cell_rise at 0.4286 ns, 0.5 fF | 2.81 % (5.23 ps) in cell_rise at 0.4286 ns, 1.728 fF | 5 | 213 |
| sky130_fd_sc_hd__ebufn_1 | TE_B to Z (three_state_disable) | 10 x 7 | 71.4 | 0.81 | 2.70 % (0.81 ps) in cell_rise at 0.08067 ns, 0.5 fF | 2.70 % (0.81 ps) in cell_rise at 0.08067 ns, 0.756 fF | 2 | 247 |

| entries | median error | delays | median error | slews | median error |
| --- | --- | --- | --- | --- | --- |
| 3704 | 8.01 % | 1852 | 8.63 % | 1852 | 7.26 % |

The largest relative error is 2265.8 %, in cell_fall of sky130_fd_sc_hd__inv_2 (A-Y) at index 9 0, -34.31 ps against the kit's -1.45 ps. The largest difference is 342.2 ps, in rise_transition of sky130_fd_sc_hd__inv_1 (A-Y) at index 0 12, 1495.62 ps against the kit's 1153.46 ps.
The entries and the kit's values are read from models/reference.tt.csv of the sign-off run, and each error is the difference over the kit's value.

Errors of every delay and slew entry:

```
  0 to 2.5 %       667 ##################################################
2.5 to   5 %       612 ##############################################
  5 to 7.5 %       488 #####################################
7.5 to  10 %       439 #################################
 10 to 12.5 %      354 ###########################
12.5 to  15 %      289 ######################
 15 to 17.5 %      246 ##################
17.5 to  20 %      190 ##############
 20 to 22.5 %       93 #######
22.5 to  25 %       69 #####
 25 to 27.5 %       58 ####
27.5 % and over    199 ###############
```

Every table met the bound, so every cell is in its library.
