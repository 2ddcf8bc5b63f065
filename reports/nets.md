# Nets and the direct reference

Made by `melt report` at commit da167d0, after `melt nets` and `melt direct` (both run by `make check`).
Each net is a victim wire with a parallel neighbour, drawn and extracted in Magic. Resistances come from extresist, capacitances from extract, spread over the taps by the length each tap stands for. Capacitances are those of the victim, to ground and to the neighbour.

| net | layer | length (um) | width (um) | spacing (um) | use | segments | R (ohm) | ground C (fF) | coupling C (fF) | worst resistance deviation (%) | in segment | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| met1_25 | met1 | 25 | 0.14 | 0.14 | fit | 5 | 22.32 | 1.16 | 2.82 | -0.100 | Rv5 | yes |
| met1_70 | met1 | 70 | 0.14 | 0.14 | verify | 14 | 62.50 | 3.23 | 7.90 | -0.100 | Rv14 | yes |
| met1_100 | met1 | 100 | 0.14 | 0.14 | fit | 20 | 89.28 | 4.62 | 11.28 | -0.100 | Rv20 | yes |
| met1_300 | met1 | 300 | 0.14 | 0.14 | verify | 50 | 267.85 | 13.82 | 33.85 | -0.083 | Rv50 | yes |
| met1_400 | met1 | 400 | 0.14 | 0.14 | fit | 50 | 357.14 | 18.43 | 45.13 | -0.062 | Rv50 | yes |
| met1_1200 | met1 | 1200 | 0.14 | 0.14 | verify | 50 | 1071.43 | 55.26 | 135.38 | -0.021 | Rv50 | yes |
| met1_1600 | met1 | 1600 | 0.14 | 0.14 | fit | 50 | 1428.57 | 73.68 | 180.51 | -0.015 | Rv50 | yes |
| met1_2400 | met1 | 2400 | 0.14 | 0.14 | verify | 50 | 2142.85 | 110.51 | 270.77 | -0.010 | Rv50 | yes |
| met1_3200 | met1 | 3200 | 0.14 | 0.14 | fit | 50 | 2857.14 | 147.34 | 361.03 | -0.008 | Rv50 | yes |
| met2_25 | met2 | 25 | 0.14 | 0.14 | fit | 5 | 22.32 | 1.05 | 2.84 | -0.100 | Rv5 | yes |
| met2_70 | met2 | 70 | 0.14 | 0.14 | verify | 14 | 62.50 | 2.91 | 7.95 | -0.100 | Rv14 | yes |
| met2_100 | met2 | 100 | 0.14 | 0.14 | fit | 20 | 89.28 | 4.15 | 11.36 | -0.100 | Rv20 | yes |
| met2_300 | met2 | 300 | 0.14 | 0.14 | verify | 50 | 267.85 | 12.43 | 34.09 | -0.083 | Rv50 | yes |
| met2_400 | met2 | 400 | 0.14 | 0.14 | fit | 50 | 357.14 | 16.57 | 45.45 | -0.062 | Rv50 | yes |
| met2_1200 | met2 | 1200 | 0.14 | 0.14 | verify | 50 | 1071.43 | 49.67 | 136.36 | -0.021 | Rv50 | yes |
| met2_1600 | met2 | 1600 | 0.14 | 0.14 | fit | 50 | 1428.57 | 66.23 | 181.82 | -0.015 | Rv50 | yes |
| met2_2400 | met2 | 2400 | 0.14 | 0.14 | verify | 50 | 2142.85 | 99.34 | 272.73 | -0.010 | Rv50 | yes |
| met2_3200 | met2 | 3200 | 0.14 | 0.14 | fit | 50 | 2857.14 | 132.45 | 363.64 | -0.008 | Rv50 | yes |
| met1_w028_1600 | met1 | 1600 | 0.28 | 0.14 | fit | 50 | 714.28 | 79.46 | 180.51 | -0.015 | Rv50 | yes |
| met1_w056_1600 | met1 | 1600 | 0.56 | 0.14 | fit | 50 | 357.14 | 91.03 | 180.51 | -0.016 | Rv50 | yes |
| met2_w028_1600 | met2 | 1600 | 0.28 | 0.14 | fit | 50 | 714.28 | 70.16 | 181.82 | -0.015 | Rv50 | yes |
| met2_w056_1600 | met2 | 1600 | 0.56 | 0.14 | fit | 50 | 357.14 | 78.02 | 181.82 | -0.016 | Rv50 | yes |
| met1_w042_300 | met1 | 300 | 0.42 | 0.14 | verify | 50 | 89.28 | 16.01 | 33.85 | -0.083 | Rv50 | yes |
| met1_w042_1200 | met1 | 1200 | 0.42 | 0.14 | verify | 50 | 357.14 | 63.94 | 135.38 | -0.021 | Rv50 | yes |

The worst deviation of a segment resistance from sheet resistance times length over width is -0.100 %, on met1_25, against the bound of 2 %. It comes from the last tap, which sits one grid step inside the end of the wire.

## Per-unit-length figures by width

Each row comes from the vector fit of the longest fit net of its layer and width, in the way the surrogate takes its line: R from the series block at s = 0, and the Maxwell matrix C from the slope of the shunt block there. Ground C of the victim is C11 + C12 and coupling C is -C12, as C12 is negative. Beside them stand hand figures from the kit's Magic technology file, read in the extraction style of the net. R is the sheet resistance (its resist line) over the width. Ground C must lie between the area term, the area capacitance (defaultareacap) times the width, and the area term plus the perimeter capacitance (defaultperimeter) of both edges. It lies well under the upper figure because the neighbour shields much of the fringe on its side (fringeshieldhalo). The sidewall term is the coefficient of defaultsidewall over the spacing plus its offset.

| layer | width (um) | spacing (um) | fit net | R (ohm/um) | sheet / width (ohm/um) | ground C (aF/um) | area term (aF/um) | area and both fringes (aF/um) | coupling C (aF/um) | sidewall term (aF/um) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| met1 | 0.14 | 0.14 | met1_3200 | 0.89285 | 0.89286 | 46.044 | 3.609 | 84.749 | 112.821 | 112.821 |
| met1 | 0.28 | 0.14 | met1_w028_1600 | 0.44643 | 0.44643 | 49.664 | 7.218 | 88.358 | 112.821 | 112.821 |
| met1 | 0.56 | 0.14 | met1_w056_1600 | 0.22321 | 0.22321 | 56.896 | 14.437 | 95.577 | 112.821 | 112.821 |
| met2 | 0.14 | 0.14 | met2_3200 | 0.89285 | 0.89286 | 41.390 | 2.450 | 77.970 | 113.636 | 113.636 |
| met2 | 0.28 | 0.14 | met2_w028_1600 | 0.44643 | 0.44643 | 43.850 | 4.900 | 80.420 | 113.636 | 113.636 |
| met2 | 0.56 | 0.14 | met2_w056_1600 | 0.22321 | 0.22321 | 48.763 | 9.800 | 85.320 | 113.636 | 113.636 |

For met1 in the style ngspice(), the technology file gives a sheet resistance of 0.125 ohm per square, an area capacitance of 25.78 aF/um2, a perimeter capacitance of 40.57 aF/um and a sidewall capacitance of 44 / (spacing + 0.25 um) aF/um. For met2 in the style ngspice(), the technology file gives a sheet resistance of 0.125 ohm per square, an area capacitance of 17.5 aF/um2, a perimeter capacitance of 37.76 aF/um and a sidewall capacitance of 50 / (spacing + 0.3 um) aF/um.
Every ground C lies between its two hand figures.

## Direct reference

The cell drives the victim's near end, a melt_inv_1 holds the neighbour's near end low, and both far ends are loaded by the pin capacitance of melt_inv_1. The input is one cycle, the first edge at 0.1 ns and the reverse edge half a period later, in every way of switching the output (an enable is released again). The figures of each victim segment are ngspice's own meas over the period. The table gives the first segment, the worst over the ways of switching.

| cell | net | slew (ns) | toggle rate (MHz) | ways | peak (uA) | peak way | RMS (uA) | RMS way | average (uA) | average way |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| melt_inv_1 | met1_300 | 0.1 | 100 | 1 | 277.05 | A rise | 52.37 | A rise | 8.96 | A rise |
| melt_inv_1 | met2_70 | 0.1 | 100 | 1 | 242.42 | A rise | 24.22 | A rise | 2.32 | A rise |
| melt_inv_2 | met1_300 | 0.1 | 100 | 1 | 522.18 | A rise | 68.49 | A rise | 9.00 | A rise |
| melt_inv_2 | met2_70 | 0.1 | 100 | 1 | 343.97 | A rise | 29.47 | A rise | 2.34 | A rise |
| melt_inv_2 | met2_1200 | 0.1 | 100 | 1 | 548.44 | A rise | 132.92 | A rise | 33.68 | A rise |
| melt_inv_4 | met1_300 | 0.1 | 100 | 1 | 852.75 | A rise | 83.64 | A rise | 9.05 | A rise |
| melt_inv_4 | met2_70 | 0.1 | 100 | 1 | 455.73 | A rise | 33.85 | A rise | 2.35 | A rise |
| melt_inv_4 | met2_1200 | 0.1 | 100 | 1 | 1029.94 | A rise | 165.19 | A rise | 33.77 | A rise |
| melt_inv_8 | met1_300 | 0.1 | 100 | 1 | 1129.03 | A rise | 95.40 | A rise | 9.09 | A rise |
| melt_inv_8 | met2_70 | 0.1 | 100 | 1 | 580.54 | A rise | 37.74 | A rise | 2.35 | A rise |
| melt_inv_8 | met2_1200 | 0.1 | 100 | 1 | 1640.46 | A rise | 193.90 | A rise | 33.86 | A rise |
| melt_inv_8 | met1_2400 | 0.1 | 100 | 1 | 1770.00 | A rise | 263.59 | A rise | 68.22 | A rise |
| melt_buf_1 | met1_300 | 0.1 | 100 | 1 | 269.51 | A rise | 53.09 | A rise | 8.98 | A rise |
| melt_buf_1 | met2_70 | 0.1 | 100 | 1 | 233.26 | A rise | 25.59 | A rise | 2.35 | A rise |
| melt_nand2_1 | met1_300 | 0.1 | 100 | 3 | 322.74 | A+B rise | 53.56 | A+B rise | 9.05 | A+B rise |
| melt_nand2_1 | met2_70 | 0.1 | 100 | 3 | 242.82 | A+B rise | 24.58 | A+B rise | 2.38 | A+B rise |
| melt_ebufn_1 | met1_300 | 0.1 | 100 | 5 | 166.06 | A rise with TE_B=0 | 40.55 | A rise with TE_B=0 | 9.13 | A rise+TE_B fall |
| melt_ebufn_1 | met2_70 | 0.1 | 100 | 5 | 150.47 | A rise with TE_B=0 | 19.86 | A rise with TE_B=0 | 2.50 | A rise+TE_B fall |

### Hand check

melt_inv_1 on met1_300 at 0.1 ns and 100 MHz: the average current of the first segment is 8.957 uA. The estimate C V f is 49.33 fF x 1.80 V x 100 MHz = 8.880 uA, where C is every victim capacitance past the near end, to ground and to the neighbour, and the receiver's pin capacitance (2.142 fF). The ratio is 1.0086. It lies above 1 because the input edges push charge through the gate-drain capacitance of the cell into the net and back, which adds to the charge in each direction.
