# Segment currents: surrogate against direct transistor runs

Made by `melt report` at commit da167d0, from build/em/ as `melt drivers`, `melt em direct` and `melt em` left it (run by `make check`).

Each cell drives its net through a driver model fitted from a few transistor runs. The inverters and melt_buf_1 take the DC output current over gate and output voltage, an output and a Miller capacitance and a delay from two transients at 2 fF and 100 fF, and for melt_buf_1 the internal gate node's waveform at the seven slews of the characterisation grid. melt_nand2_1 and melt_ebufn_1 carry their internal nodes as states: the cell is cut into stages of devices joined through internal nodes, each stage's currents into its nodes are tabulated over its pins and nodes by nested DC sweeps in one ngspice session a cell, and capacitance branches between the nodes, pins and ground are fitted to the charge balance of each node alone in the same two transients, with none below zero, so that a branch between two nodes takes its own value in each balance. The net is the line of its layer and width: at each fit width the per-unit-length R and C of the longest fit net of that width, and between fit widths the conductance and capacitances per um interpolated linearly in width, with each far end loaded by melt_inv_1's pin, as the near-end admittance of victim and neighbour and the current of every victim segment, fitted with common poles from 1 MHz to 1 THz within 0.1 %. The neighbour is held low by melt_inv_1's model or switches the other way at the same slew. meltcore integrates both drivers into the near ends by BDF2 at 1500 steps a half cycle and takes peak, RMS and average over one cycle at 100 MHz.

The direct runs (config/em_points.csv) use lengths and slews that the fit never sees: 70, 300 and 1200 um and 0.07 and 0.35 ns against fit lengths of 25 to 3200 um and table slews of 10 ps to 1.5 ns, and the lumped case on the 25 um nets at 20, 50 and 150 fF. Their figures come from ngspice's own `meas`. The error of each figure is |surrogate - direct| over max(5 % of direct, 2 uA); the em rows of signoff/melt.toml bound the worst over every kept cell at 1. The same points were used while the surrogate was built: the driver table's range past the rails, the gate waves at seven slews and the BDF2 rule each came from a miss here, so these points check the surrogate but are not untouched by its design. The driver models with internal nodes were first fitted without them. melt_ebufn_1 then missed here at 1.080 of its allowance with one value for each branch in both balances, and a 0.1 V step on its stacks and two more fit transients at 500 ps, tried against one transistor run into 5 fF at 0.35 ns, moved that run's peak by no more than 0.3 % and were left out. The fit of each node's balance alone was made after that miss.

## Worst error of each cell

| cell | figure | worst | case | surrogate (uA) | direct (uA) | tables |
| --- | --- | --- | --- | --- | --- | --- |
| melt_buf_1 | average | 0.025 | A rise on met1_25 at 0.07 ns, opposite, 150 fF lumped, segment 4 | 27.34 | 27.39 | written |
| melt_buf_1 | peak | 0.465 | A rise on met1_300 at 0.07 ns, quiet, segment 45 | 42.16 | 43.16 | written |
| melt_buf_1 | rms | 0.119 | A rise on met1_300 at 0.07 ns, quiet, segment 1 | 52.88 | 53.19 | written |
| melt_ebufn_1 | average | 0.034 | A rise+TE_B fall on met1_300 at 0.07 ns, quiet, segment 1 | 9.068 | 9.137 | written |
| melt_ebufn_1 | peak | 0.502 | A+TE_B fall on met2_70 at 0.35 ns, quiet, segment 1 | 139.5 | 143.1 | written |
| melt_ebufn_1 | rms | 0.180 | A+TE_B fall on met2_70 at 0.35 ns, quiet, segment 1 | 15.38 | 15.75 | written |
| melt_inv_1 | average | 0.010 | A rise on met1_w042_300 at 0.07 ns, opposite, segment 1 | 15.38 | 15.4 | written |
| melt_inv_1 | peak | 0.303 | A rise on met2_25 at 0.07 ns, quiet, 150 fF lumped, segment 1 | 296.9 | 292.5 | written |
| melt_inv_1 | rms | 0.052 | A rise on met2_70 at 0.07 ns, quiet, segment 1 | 25.04 | 25.14 | written |
| melt_inv_2 | average | 0.011 | A rise on met1_300 at 0.07 ns, opposite, segment 1 | 15.05 | 15.07 | written |
| melt_inv_2 | peak | 0.314 | A rise on met1_25 at 0.07 ns, opposite, 150 fF lumped, segment 1 | 583.2 | 574.2 | written |
| melt_inv_2 | rms | 0.044 | A rise on met2_70 at 0.35 ns, quiet, segment 1 | 21.61 | 21.7 | written |
| melt_inv_4 | average | 0.014 | A rise on met2_25 at 0.07 ns, opposite, 150 fF lumped, segment 1 | 28.11 | 28.14 | written |
| melt_inv_4 | peak | 0.509 | A rise on met2_70 at 0.07 ns, opposite, segment 14 | 123.2 | 126.4 | written |
| melt_inv_4 | rms | 0.130 | A rise on met2_70 at 0.07 ns, quiet, segment 1 | 36.51 | 36.76 | written |
| melt_inv_8 | average | 0.024 | A rise on met2_25 at 0.07 ns, opposite, 150 fF lumped, segment 1 | 28.33 | 28.38 | written |
| melt_inv_8 | peak | 0.433 | A rise on met2_70 at 0.35 ns, opposite, segment 14 | 57.28 | 58.55 | written |
| melt_inv_8 | rms | 0.108 | A rise on met1_300 at 0.07 ns, quiet, segment 32 | 41.03 | 41.25 | written |
| melt_nand2_1 | average | 0.036 | A+B rise on met2_25 at 0.07 ns, quiet, 150 fF lumped, segment 1 | 27.48 | 27.55 | written |
| melt_nand2_1 | peak | 0.713 | A+B rise on met2_70 at 0.07 ns, quiet, segment 14 | 59.55 | 61.76 | written |
| melt_nand2_1 | rms | 0.139 | A rise with B=1 on met1_70 at 0.07 ns, quiet, segment 1 | 22.02 | 22.3 | written |

Cells left out of the tables stand in signoff/pending with their measured error.

## Driver models

Times are the elapsed ngspice time of each session of the cell, as its log gives it, and the time of the fitting in Tcl, from the run of `melt drivers` that wrote build/drivers/.

| cell | model | ngspice sessions (s) | fitting (s) | fit residual |
| --- | --- | --- | --- | --- |
| melt_inv_1 | one gate | dc 0.397, fit 2.469 | 7.097 | 0.00756 |
| melt_inv_2 | one gate | dc 0.648, fit 2.816 | 6.650 | 0.0111 |
| melt_inv_4 | one gate | dc 2.316, fit 4.309 | 7.126 | 0.0167 |
| melt_inv_8 | one gate | dc 2.467, fit 6.954 | 6.963 | 0.0268 |
| melt_buf_1 | one gate | dc 1.631, fit 3.355, waves 2.201 | 8.156 | 0.00772 |
| melt_nand2_1 | internal nodes (stack) | stages 9.392, fit 5.604 | 6.968 | Y 0.0179, stack 0.408 |
| melt_ebufn_1 | internal nodes (data, enable, pull, push) | stages 48.840, fit 14.221 | 20.944 | Z 0.0211, data 0.0931, enable 0.142, pull 0.474, push 0.359 |

The residual of a one-gate model is the worst over its cycles of the fit error over the load current; that of a model with internal nodes is each node's balance error over its conduction current, which at a stack node is the small difference of two device currents.

| cell | stage | axes (points) | table points | sweep (s) |
| --- | --- | --- | --- | --- |
| melt_nand2_1 | XP0 | A (37), Y (73) | 2701 | 0.4 |
| melt_nand2_1 | XP1 | B (37), Y (73) | 2701 | 0.4 |
| melt_nand2_1 | XN0, XN1 | A (13), B (13), stack (17), Y (25) | 71825 | 8.4 |
| melt_ebufn_1 | XNA, XPA | A (37), data (49) | 1813 | 0.4 |
| melt_ebufn_1 | XNE, XPE | TE_B (37), enable (49) | 1813 | 0.3 |
| melt_ebufn_1 | XP0, XP1 | TE_B (13), data (17), pull (17), Z (25) | 93925 | 18.9 |
| melt_ebufn_1 | XN1, XN0 | data (17), enable (17), push (17), Z (25) | 122825 | 28.8 |

## Worst error by layer and stimulus

| cell | layer | stimulus | peak | RMS | average |
| --- | --- | --- | --- | --- | --- |
| melt_buf_1 | met1 | opposite | 0.464 | 0.066 | 0.017 |
| melt_buf_1 | met1 | quiet | 0.465 | 0.119 | 0.020 |
| melt_buf_1 | met1 | lumped, opposite | 0.396 | 0.048 | 0.025 |
| melt_buf_1 | met2 | opposite | 0.096 | 0.051 | 0.003 |
| melt_buf_1 | met2 | quiet | 0.200 | 0.104 | 0.010 |
| melt_ebufn_1 | met1 | opposite | 0.379 | 0.135 | 0.034 |
| melt_ebufn_1 | met1 | quiet | 0.217 | 0.135 | 0.034 |
| melt_ebufn_1 | met1 | lumped, opposite | 0.083 | 0.135 | 0.034 |
| melt_ebufn_1 | met2 | opposite | 0.502 | 0.180 | 0.033 |
| melt_ebufn_1 | met2 | quiet | 0.502 | 0.180 | 0.033 |
| melt_inv_1 | met1 | opposite | 0.284 | 0.052 | 0.010 |
| melt_inv_1 | met1 | quiet | 0.274 | 0.052 | 0.009 |
| melt_inv_1 | met1 | lumped, opposite | 0.245 | 0.034 | 0.007 |
| melt_inv_1 | met1 | lumped, quiet | 0.303 | 0.038 | 0.007 |
| melt_inv_1 | met2 | opposite | 0.279 | 0.052 | 0.008 |
| melt_inv_1 | met2 | quiet | 0.267 | 0.052 | 0.007 |
| melt_inv_1 | met2 | lumped, opposite | 0.245 | 0.034 | 0.007 |
| melt_inv_1 | met2 | lumped, quiet | 0.303 | 0.038 | 0.007 |
| melt_inv_2 | met1 | opposite | 0.245 | 0.028 | 0.011 |
| melt_inv_2 | met1 | quiet | 0.244 | 0.040 | 0.009 |
| melt_inv_2 | met1 | lumped, opposite | 0.314 | 0.010 | 0.009 |
| melt_inv_2 | met2 | opposite | 0.193 | 0.031 | 0.004 |
| melt_inv_2 | met2 | quiet | 0.188 | 0.044 | 0.003 |
| melt_inv_4 | met1 | opposite | 0.450 | 0.123 | 0.014 |
| melt_inv_4 | met1 | quiet | 0.507 | 0.130 | 0.014 |
| melt_inv_4 | met1 | lumped, opposite | 0.393 | 0.066 | 0.014 |
| melt_inv_4 | met1 | lumped, quiet | 0.308 | 0.065 | 0.014 |
| melt_inv_4 | met2 | opposite | 0.509 | 0.122 | 0.014 |
| melt_inv_4 | met2 | quiet | 0.494 | 0.130 | 0.014 |
| melt_inv_4 | met2 | lumped, opposite | 0.393 | 0.066 | 0.014 |
| melt_inv_4 | met2 | lumped, quiet | 0.306 | 0.065 | 0.014 |
| melt_inv_8 | met1 | opposite | 0.396 | 0.103 | 0.020 |
| melt_inv_8 | met1 | quiet | 0.373 | 0.108 | 0.017 |
| melt_inv_8 | met2 | opposite | 0.433 | 0.102 | 0.004 |
| melt_inv_8 | met2 | quiet | 0.054 | 0.039 | 0.010 |
| melt_inv_8 | met2 | lumped, opposite | 0.255 | 0.022 | 0.024 |
| melt_nand2_1 | met1 | opposite | 0.647 | 0.126 | 0.030 |
| melt_nand2_1 | met1 | quiet | 0.671 | 0.139 | 0.029 |
| melt_nand2_1 | met1 | lumped, opposite | 0.406 | 0.137 | 0.035 |
| melt_nand2_1 | met1 | lumped, quiet | 0.353 | 0.139 | 0.036 |
| melt_nand2_1 | met2 | opposite | 0.683 | 0.126 | 0.029 |
| melt_nand2_1 | met2 | quiet | 0.713 | 0.139 | 0.029 |
| melt_nand2_1 | met2 | lumped, opposite | 0.404 | 0.137 | 0.036 |
| melt_nand2_1 | met2 | lumped, quiet | 0.353 | 0.139 | 0.036 |

## Worst error by width

The fit reads the minimum-width nets and one net at each wider fit width. The verification nets of 0.42 um lie between the fit widths 0.28 and 0.56 um, where the surrogate interpolates the conductance and capacitances per um.

| layer | width (um) | peak | RMS | average | worst case |
| --- | --- | --- | --- | --- | --- |
| met1 | 0.14 | 0.671 | 0.139 | 0.036 | peak A+B rise of melt_nand2_1 on met1_70 at 0.07 ns, 100 MHz, quiet |
| met2 | 0.14 | 0.713 | 0.180 | 0.036 | peak A+B rise of melt_nand2_1 on met2_70 at 0.07 ns, 100 MHz, quiet |
| met1 | 0.42 | 0.331 | 0.103 | 0.020 | peak A rise of melt_inv_8 on met1_w042_300 at 0.07 ns, 100 MHz, opposite |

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

peak (5060 comparisons):

```
  0 to 0.1        3259 ##################################################
0.1 to 0.2         898 ##############
0.2 to 0.3         445 #######
0.3 to 0.4         188 ###
0.4 to 0.5         245 ####
0.5 to 0.6          20 
0.6 to 0.7           4 
0.7 to 0.8           1 
0.8 to 0.9           0 
0.9 to   1           0 
  1 to 1.1           0 
1.1  and over        0 
```

rms (5060 comparisons):

```
  0 to 0.1        4742 ##################################################
0.1 to 0.2         318 ###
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

average (5060 comparisons):

```
  0 to 0.1        5060 ##################################################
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
| ngspice, elapsed with the loading of the deck and models | 220 | 255.39 | 1.16 |
| ngspice, elapsed without the loading | 220 | 244.45 | 1.11 |
| surrogate, line fits apart | 220 | 5.92 | 0.0269 |

The surrogate is 43 times faster than ngspice with its loading and 41 times without it; the goal is 1000 times. The 13 line fits of these points took 2.20 s more; each is made once a net and kept in build/lines. The written tables took 148.6 s for 10872 surrogate transients.
