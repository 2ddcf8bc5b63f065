# Segment currents: surrogate against direct transistor runs

Made by `melt report` at commit e8b0aa6, from build/em/ as `melt drivers`, `melt em direct` and `melt em` left it (run by `make check`).

Each cell drives its net through a driver model built from a few transistor runs. The inverters take the DC output current over gate and output voltage and, on the same grid, two capacitance tables from one AC analysis at each grid point: the current out of the output for each volt a second of the gate (c_gate) and of the output (c_node). melt_buf_1, melt_nand2_1 and melt_ebufn_1 carry their internal nodes as states: the cell is cut into stages of devices joined through internal nodes, each stage's currents into its nodes are tabulated over its pins and nodes by nested DC sweeps, and its capacitance tables, of each node through each axis, by one AC analysis at each point of a coarser grid. Two transients at 2 fF and 100 fF check every model. The net is the line of its layer and width: at each fit width the per-unit-length R and C of the longest fit net of that width, and between fit widths the conductance and capacitances per um interpolated linearly in width, with each far end loaded by melt_inv_1's pin, as the near-end admittance of victim and neighbour and the current of every victim segment, fitted with common poles from 1 MHz to 1 THz within 0.1 %. The neighbour is held low by melt_inv_1's model or switches the other way at the same slew. meltcore integrates both drivers into the near ends by BDF2 on 2000 time points a half cycle, which hold every corner of the input ramps and take backward Euler on the step after each, and takes peak, RMS and average over one cycle at 100 MHz.

The direct runs (config/em_points.csv) use lengths and slews that the fit never sees: 70, 300 and 1200 um and 0.07 and 0.35 ns against fit lengths of 25 to 3200 um and table slews of 10 ps to 1.5 ns, and the lumped case on the 25 um nets at 20, 50 and 150 fF. Beside them stand entries of the tables where the driver's first picoseconds set the peak: every cell on met1_25 and with 10 fF lumped there, at 10 ps with the neighbour quiet and opposite, and melt_inv_8 on met1_25 at 23 ps. The line models never read met1_25, whose own extraction carries these runs. Their figures come from ngspice's own `meas`. The error of each figure is |surrogate - direct| over max(5 % of direct, 2 uA); the em rows of signoff/melt.toml bound the worst over every kept cell at 1. The same points were used while the surrogate was built: the driver table's range past the rails, the BDF2 rule, the capacitance tables, the stage model of melt_buf_1 and the time points at the ramp corners each came from a miss here, so these points check the surrogate but are not untouched by its design.

## Worst error of each cell

| cell | figure | worst | case | surrogate (uA) | direct (uA) | tables |
| --- | --- | --- | --- | --- | --- | --- |
| melt_buf_1 | average | 0.002 | A rise on met1_300 at 0.07 ns, opposite, segment 1 | 14.98 | 14.99 | written |
| melt_buf_1 | peak | 0.048 | A rise on met2_70 at 0.35 ns, opposite, segment 1 | 218 | 218.5 | written |
| melt_buf_1 | rms | 0.017 | A rise on met2_70 at 0.35 ns, quiet, segment 1 | 24.35 | 24.38 | written |
| melt_ebufn_1 | average | 0.010 | A rise+TE_B fall on met2_70 at 0.35 ns, quiet, segment 1 | 2.444 | 2.463 | written |
| melt_ebufn_1 | peak | 0.192 | A rise with TE_B=0 on met1_300 at 0.07 ns, opposite, segment 49 | 10.35 | 10.74 | written |
| melt_ebufn_1 | rms | 0.076 | A+TE_B fall on met1_300 at 0.07 ns, quiet, segment 1 | 33.39 | 33.54 | written |
| melt_inv_1 | average | 0.003 | A rise on met1_w042_300 at 0.35 ns, opposite, segment 1 | 15.36 | 15.37 | written |
| melt_inv_1 | peak | 0.227 | A rise on met1_25 at 0.01 ns, quiet, segment 5 | 127.2 | 125.8 | written |
| melt_inv_1 | rms | 0.016 | A rise on met1_w042_300 at 0.35 ns, quiet, segment 1 | 49.93 | 49.97 | written |
| melt_inv_2 | average | 0.002 | A rise on met1_300 at 0.07 ns, quiet, segment 1 | 9.016 | 9.02 | written |
| melt_inv_2 | peak | 0.161 | A rise on met1_25 at 0.01 ns, quiet, segment 5 | 230.9 | 229 | written |
| melt_inv_2 | rms | 0.021 | A rise on met2_70 at 0.35 ns, quiet, segment 1 | 21.66 | 21.7 | written |
| melt_inv_4 | average | 0.003 | A rise on met1_300 at 0.07 ns, quiet, segment 1 | 9.079 | 9.084 | written |
| melt_inv_4 | peak | 0.147 | A rise on met1_25 at 0.01 ns, quiet, segment 5 | 392 | 389.1 | written |
| melt_inv_4 | rms | 0.029 | A rise on met1_70 at 0.35 ns, quiet, segment 1 | 25.01 | 25.07 | written |
| melt_inv_8 | average | 0.005 | A rise on met1_w042_300 at 0.07 ns, opposite, segment 1 | 15.61 | 15.62 | written |
| melt_inv_8 | peak | 0.151 | A rise on met1_25 at 0.01 ns, quiet, segment 5 | 605.1 | 600.6 | written |
| melt_inv_8 | rms | 0.038 | A rise on met1_25 at 0.02305 ns, quiet, segment 1 | 31.46 | 31.53 | written |
| melt_nand2_1 | average | 0.004 | A+B rise on met2_25 at 0.35 ns, opposite, 150 fF lumped, segment 1 | 27.93 | 27.93 | written |
| melt_nand2_1 | peak | 0.744 | A+B rise on met1_25 at 0.01 ns, quiet, segment 5 | 159.3 | 153.6 | written |
| melt_nand2_1 | rms | 0.072 | A rise with B=1 on met2_300 at 0.35 ns, quiet, segment 2 | 41.45 | 41.61 | written |

Cells left out of the tables stand in signoff/pending with their measured error.

## Driver models

Times are the elapsed ngspice time of each session of the cell, as its log gives it, and the time of the fitting in Tcl, from the run of `melt drivers` that wrote build/drivers/.

| cell | model | ngspice sessions (s) | fitting (s) | fit residual |
| --- | --- | --- | --- | --- |
| melt_inv_1 | one gate, capacitance tables | dc 0.555, capacitance 6.438, fit 0.980 | 5.615 | 0.00109 |
| melt_inv_2 | one gate, capacitance tables | dc 0.846, capacitance 7.678, fit 1.736 | 5.658 | 0.00128 |
| melt_inv_4 | one gate, capacitance tables | dc 1.099, capacitance 11.350, fit 2.657 | 5.750 | 0.00174 |
| melt_inv_8 | one gate, capacitance tables | dc 1.819, capacitance 18.531, fit 4.292 | 7.312 | 0.00231 |
| melt_buf_1 | internal nodes (inner) | stages 1.238, capacitance 4.273, fit 1.679 | 1.725 | X 0.00157, inner 0.00817 |
| melt_nand2_1 | internal nodes (stack) | stages 5.915, capacitance 30.999, fit 2.941 | 10.591 | Y 0.00868, stack 0.305 |
| melt_ebufn_1 | internal nodes (data, enable, pull, push) | stages 32.312, capacitance 123.547, fit 13.793 | 24.106 | Z 0.0138, data 0.0216, enable 0.0183, pull 0.243, push 0.221 |

The residual is each model's error in the two transients at 2 fF and 100 fF that check it: for a one-gate model the worst over its cycles of the output current's error over the load current, for a model with internal nodes each node's balance error over its conduction current, which at a stack node is the small difference of two device currents.

| cell | stage | axes (points) | table points | sweep (s) |
| --- | --- | --- | --- | --- |
| melt_buf_1 | XNA, XPA | A (37), inner (49) | 1813 | 0.2 |
| melt_buf_1 | XN0 | inner (49), X (73) | 3577 | 0.4 |
| melt_buf_1 | XP0 | inner (49), X (73) | 3577 | 0.4 |
| melt_nand2_1 | XP0 | A (37), Y (73) | 2701 | 0.3 |
| melt_nand2_1 | XP1 | B (37), Y (73) | 2701 | 0.3 |
| melt_nand2_1 | XN0, XN1 | A (13), B (13), stack (17), Y (25) | 71825 | 5.0 |
| melt_ebufn_1 | XNA, XPA | A (37), data (49) | 1813 | 0.4 |
| melt_ebufn_1 | XNE, XPE | TE_B (37), enable (49) | 1813 | 0.4 |
| melt_ebufn_1 | XP0, XP1 | TE_B (13), data (17), pull (17), Z (25) | 93925 | 14.1 |
| melt_ebufn_1 | XN1, XN0 | data (17), enable (17), push (17), Z (25) | 122825 | 17.2 |

| cell | stage | capacitance axes (points) | tables | points | sweep (s) |
| --- | --- | --- | --- | --- | --- |
| melt_buf_1 | XNA, XPA | A (19), inner (25) | 2 | 475 | 1.0 |
| melt_buf_1 | XN0 | inner (25), X (37) | 4 | 925 | 1.6 |
| melt_buf_1 | XP0 | inner (25), X (37) | 4 | 925 | 1.5 |
| melt_nand2_1 | XP0 | A (19), Y (37) | 2 | 703 | 2.9 |
| melt_nand2_1 | XP1 | B (19), Y (37) | 2 | 703 | 3.2 |
| melt_nand2_1 | XN0, XN1 | A (7), B (7), stack (9), Y (13) | 8 | 5733 | 24.5 |
| melt_ebufn_1 | XNA, XPA | A (19), data (25) | 2 | 475 | 3.2 |
| melt_ebufn_1 | XNE, XPE | TE_B (19), enable (25) | 2 | 475 | 2.9 |
| melt_ebufn_1 | XP0, XP1 | TE_B (7), data (9), pull (9), Z (13) | 12 | 7371 | 46.5 |
| melt_ebufn_1 | XN1, XN0 | data (9), enable (9), push (9), Z (13) | 16 | 9477 | 70.7 |

## Worst error by layer and stimulus

| cell | layer | stimulus | peak | RMS | average |
| --- | --- | --- | --- | --- | --- |
| melt_buf_1 | met1 | opposite | 0.030 | 0.015 | 0.002 |
| melt_buf_1 | met1 | quiet | 0.037 | 0.012 | 0.001 |
| melt_buf_1 | met1 | lumped, opposite | 0.047 | 0.008 | 0.001 |
| melt_buf_1 | met1 | lumped, quiet | 0.040 | 0.010 | 0.001 |
| melt_buf_1 | met2 | opposite | 0.048 | 0.016 | 0.001 |
| melt_buf_1 | met2 | quiet | 0.024 | 0.017 | 0.001 |
| melt_ebufn_1 | met1 | opposite | 0.192 | 0.076 | 0.007 |
| melt_ebufn_1 | met1 | quiet | 0.126 | 0.076 | 0.007 |
| melt_ebufn_1 | met1 | lumped, opposite | 0.166 | 0.073 | 0.004 |
| melt_ebufn_1 | met1 | lumped, quiet | 0.075 | 0.054 | 0.004 |
| melt_ebufn_1 | met2 | opposite | 0.155 | 0.074 | 0.010 |
| melt_ebufn_1 | met2 | quiet | 0.113 | 0.074 | 0.010 |
| melt_inv_1 | met1 | opposite | 0.143 | 0.015 | 0.003 |
| melt_inv_1 | met1 | quiet | 0.227 | 0.016 | 0.003 |
| melt_inv_1 | met1 | lumped, opposite | 0.130 | 0.010 | 0.001 |
| melt_inv_1 | met1 | lumped, quiet | 0.145 | 0.012 | 0.001 |
| melt_inv_1 | met2 | opposite | 0.031 | 0.014 | 0.001 |
| melt_inv_1 | met2 | quiet | 0.031 | 0.015 | 0.001 |
| melt_inv_1 | met2 | lumped, opposite | 0.019 | 0.010 | 0.001 |
| melt_inv_1 | met2 | lumped, quiet | 0.018 | 0.010 | 0.001 |
| melt_inv_2 | met1 | opposite | 0.077 | 0.009 | 0.002 |
| melt_inv_2 | met1 | quiet | 0.161 | 0.011 | 0.002 |
| melt_inv_2 | met1 | lumped, opposite | 0.060 | 0.015 | 0.001 |
| melt_inv_2 | met1 | lumped, quiet | 0.124 | 0.018 | 0.001 |
| melt_inv_2 | met2 | opposite | 0.034 | 0.017 | 0.002 |
| melt_inv_2 | met2 | quiet | 0.038 | 0.021 | 0.001 |
| melt_inv_4 | met1 | opposite | 0.090 | 0.023 | 0.003 |
| melt_inv_4 | met1 | quiet | 0.147 | 0.029 | 0.003 |
| melt_inv_4 | met1 | lumped, opposite | 0.052 | 0.026 | 0.002 |
| melt_inv_4 | met1 | lumped, quiet | 0.085 | 0.029 | 0.002 |
| melt_inv_4 | met2 | opposite | 0.064 | 0.023 | 0.002 |
| melt_inv_4 | met2 | quiet | 0.065 | 0.028 | 0.003 |
| melt_inv_4 | met2 | lumped, opposite | 0.040 | 0.024 | 0.002 |
| melt_inv_4 | met2 | lumped, quiet | 0.042 | 0.026 | 0.002 |
| melt_inv_8 | met1 | opposite | 0.122 | 0.023 | 0.005 |
| melt_inv_8 | met1 | quiet | 0.151 | 0.038 | 0.005 |
| melt_inv_8 | met1 | lumped, opposite | 0.079 | 0.033 | 0.002 |
| melt_inv_8 | met1 | lumped, quiet | 0.099 | 0.036 | 0.002 |
| melt_inv_8 | met2 | opposite | 0.075 | 0.031 | 0.002 |
| melt_inv_8 | met2 | quiet | 0.030 | 0.014 | 0.003 |
| melt_inv_8 | met2 | lumped, opposite | 0.007 | 0.007 | 0.004 |
| melt_nand2_1 | met1 | opposite | 0.319 | 0.059 | 0.003 |
| melt_nand2_1 | met1 | quiet | 0.744 | 0.072 | 0.004 |
| melt_nand2_1 | met1 | lumped, opposite | 0.237 | 0.064 | 0.004 |
| melt_nand2_1 | met1 | lumped, quiet | 0.404 | 0.067 | 0.004 |
| melt_nand2_1 | met2 | opposite | 0.249 | 0.058 | 0.003 |
| melt_nand2_1 | met2 | quiet | 0.387 | 0.072 | 0.004 |
| melt_nand2_1 | met2 | lumped, opposite | 0.219 | 0.064 | 0.004 |
| melt_nand2_1 | met2 | lumped, quiet | 0.353 | 0.067 | 0.004 |

## Worst error by width

The fit reads the minimum-width nets and one net at each wider fit width. The verification nets of 0.42 um lie between the fit widths 0.28 and 0.56 um, where the surrogate interpolates the conductance and capacitances per um.

| layer | width (um) | peak | RMS | average | worst case |
| --- | --- | --- | --- | --- | --- |
| met1 | 0.14 | 0.744 | 0.076 | 0.007 | peak A+B rise of melt_nand2_1 on met1_25 at 0.01 ns, 100 MHz, quiet |
| met2 | 0.14 | 0.387 | 0.074 | 0.010 | peak B rise with A=1 of melt_nand2_1 on met2_70 at 0.35 ns, 100 MHz, quiet |
| met1 | 0.42 | 0.046 | 0.034 | 0.005 | peak A rise of melt_inv_8 on met1_w042_300 at 0.07 ns, 100 MHz, quiet |

## Settling bounds

A point of the EM tables whose far end does not come within 1 % of its rail by the middle and the end of the cycle has no figures. For each cell and width, the longest length and the largest lumped load at which every slew of the table settles, and every shorter length and smaller load too, are given here and in build/em/settling.csv. A limit on the load must stay within them.

| cell | layer | width (um) | toggle (MHz) | longest length (um) | largest lumped load (fF) |
| --- | --- | --- | --- | --- | --- |
| melt_inv_1 | met1 | 0.14 | 100 | 400 | 112.7 |
| melt_inv_1 | met1 | 0.28 | 100 | 400 | 112.7 |
| melt_inv_1 | met1 | 0.56 | 100 | 400 | 112.7 |
| melt_inv_1 | met2 | 0.14 | 100 | 400 | 112.7 |
| melt_inv_1 | met2 | 0.28 | 100 | 400 | 112.7 |
| melt_inv_1 | met2 | 0.56 | 100 | 400 | 112.7 |
| melt_inv_2 | met1 | 0.14 | 100 | 400 | 200.9 |
| melt_inv_2 | met1 | 0.28 | 100 | 400 | 200.9 |
| melt_inv_2 | met1 | 0.56 | 100 | 400 | 200.9 |
| melt_inv_2 | met2 | 0.14 | 100 | 400 | 200.9 |
| melt_inv_2 | met2 | 0.28 | 100 | 400 | 200.9 |
| melt_inv_2 | met2 | 0.56 | 100 | 400 | 200.9 |
| melt_inv_4 | met1 | 0.14 | 100 | 400 | 357.9 |
| melt_inv_4 | met1 | 0.28 | 100 | 400 | 357.9 |
| melt_inv_4 | met1 | 0.56 | 100 | 400 | 357.9 |
| melt_inv_4 | met2 | 0.14 | 100 | 400 | 357.9 |
| melt_inv_4 | met2 | 0.28 | 100 | 400 | 357.9 |
| melt_inv_4 | met2 | 0.56 | 100 | 400 | 357.9 |
| melt_inv_8 | met1 | 0.14 | 100 | 400 | 636.2 |
| melt_inv_8 | met1 | 0.28 | 100 | 400 | 636.2 |
| melt_inv_8 | met1 | 0.56 | 100 | 400 | 636.2 |
| melt_inv_8 | met2 | 0.14 | 100 | 400 | 636.2 |
| melt_inv_8 | met2 | 0.28 | 100 | 400 | 636.2 |
| melt_inv_8 | met2 | 0.56 | 100 | 400 | 636.2 |
| melt_buf_1 | met1 | 0.14 | 100 | 400 | 112.7 |
| melt_buf_1 | met1 | 0.28 | 100 | 400 | 112.7 |
| melt_buf_1 | met1 | 0.56 | 100 | 400 | 112.7 |
| melt_buf_1 | met2 | 0.14 | 100 | 400 | 112.7 |
| melt_buf_1 | met2 | 0.28 | 100 | 400 | 112.7 |
| melt_buf_1 | met2 | 0.56 | 100 | 400 | 112.7 |
| melt_nand2_1 | met1 | 0.14 | 100 | 400 | 112.7 |
| melt_nand2_1 | met1 | 0.28 | 100 | 400 | 112.7 |
| melt_nand2_1 | met1 | 0.56 | 100 | 400 | 112.7 |
| melt_nand2_1 | met2 | 0.14 | 100 | 400 | 112.7 |
| melt_nand2_1 | met2 | 0.28 | 100 | 400 | 112.7 |
| melt_nand2_1 | met2 | 0.56 | 100 | 400 | 112.7 |
| melt_ebufn_1 | met1 | 0.14 | 100 | 100 | 62.63 |
| melt_ebufn_1 | met1 | 0.28 | 100 | 100 | 62.63 |
| melt_ebufn_1 | met1 | 0.56 | 100 | 100 | 62.63 |
| melt_ebufn_1 | met2 | 0.14 | 100 | 100 | 62.63 |
| melt_ebufn_1 | met2 | 0.28 | 100 | 100 | 62.63 |
| melt_ebufn_1 | met2 | 0.56 | 100 | 100 | 62.63 |

## Histograms

gnuplot is not on PATH here, so the histograms are text alone.

Every comparison of every segment, as a share of its allowance, in bins of 0.1.

peak (5325 comparisons):

```
  0 to 0.1        5041 ##################################################
0.1 to 0.2         172 ##
0.2 to 0.3          66 #
0.3 to 0.4          40 
0.4 to 0.5           2 
0.5 to 0.6           2 
0.6 to 0.7           1 
0.7 to 0.8           1 
0.8 to 0.9           0 
0.9 to   1           0 
  1 to 1.1           0 
1.1  and over        0 
```

rms (5325 comparisons):

```
  0 to 0.1        5325 ##################################################
0.1 to 0.2           0 
0.2 to 0.3           0 
0.3 to 0.4           0 
0.4 to 0.5           0 
0.5 to 0.6           0 
0.6 to 0.7           0 
0.7 to 0.8           0 
0.8 to 0.9           0 
0.9 to   1           0 
  1 to 1.1           0 
1.1  and over        0 
```

average (5325 comparisons):

```
  0 to 0.1        5325 ##################################################
0.1 to 0.2           0 
0.2 to 0.3           0 
0.3 to 0.4           0 
0.4 to 0.5           0 
0.5 to 0.6           0 
0.6 to 0.7           0 
0.7 to 0.8           0 
0.8 to 0.9           0 
0.9 to   1           0 
  1 to 1.1           0 
1.1  and over        0 
```

## Speed

Both sides are timed at the points of config/em_points.csv, with the same driver models and the same device models (build/models/tt.spice), each in one thread, in one run of `make check`.

| side | transients | time (s) | a transient (s) |
| --- | --- | --- | --- |
| ngspice, elapsed with the loading of the deck and models | 273 | 513.76 | 1.88 |
| ngspice, elapsed without the loading | 273 | 501.16 | 1.84 |
| surrogate, line fits apart | 273 | 11.44 | 0.0419 |

The surrogate is 45 times faster than ngspice with its loading and 44 times without it; the goal is 1000 times. The 13 line fits of these points took 2.24 s more; each is made once a net and kept in build/lines. The written tables took 386.5 s for 10872 surrogate transients.
