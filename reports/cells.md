# Cell characterisation

Made by `melt lib` after `melt char` (both run by `make`) at commit cd381ca.
Each table starts from 7 x 7 points and gains a point on an axis where bilinear interpolation misses the simulated geometric midpoint of an interval by more than 2.5 % or 1 ps, up to 12 points an axis.
The worst error is the largest share of that bound left after refinement, over the four tables of the arc and the midpoints of every interval of either axis at the points of the other.
The centres of the grid cells, off the grid in both axes, are simulated as well and their worst error is given apart. They do not steer the refinement.

| cell | arc | slews x loads | top load (fF) | worst error (share of bound) | worst error | worst error at centres | ngspice sessions | points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| melt_inv_1 | A to Y | 11 x 12 | 183 | 0.92 | 12.84 % (0.92 ps) in cell_fall at 1.5 ns, 0.8177 fF | 8.21 % (1.25 ps) in cell_fall at 1.217 ns, 0.8177 fF | 9 | 501 |
| melt_inv_2 | A to Y | 10 x 12 | 366 | 0.98 | 2.44 % (1.08 ps) in cell_fall at 0.08067 ns, 7.808 fF | 3.22 % (1.61 ps) in cell_fall at 0.08067 ns, 10.28 fF | 9 | 455 |
| melt_inv_4 | A to Y | 11 x 12 | 732 | 0.83 | 5.94 % (0.83 ps) in rise_transition at 0.035 ns, 1.685 fF | 2.97 % (1.45 ps) in cell_fall at 1.217 ns, 7.692 fF | 9 | 501 |
| melt_inv_8 | A to Y | 10 x 11 | 1460 | 0.98 | 2.46 % (1.02 ps) in cell_fall at 0.08067 ns, 27.02 fF | 3.60 % (1.73 ps) in cell_fall at 0.08067 ns, 37.67 fF | 8 | 417 |

Every table met the bound, so every cell is in the library.
