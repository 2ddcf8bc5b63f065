# Tabulated data and the delay

Made by `melt report` at commit 5ad1236, from the Touchstone files of `melt sweep` (run by `make check`). Each net is swept from 1 MHz to 200 GHz at 40 points a decade, the modal-decomposition peer from 4 MHz to 1 GHz in steps of 4 MHz.

## Time of flight

The continued eigenvalue phases of the peer's chain matrix give a time of flight of 15.5800 ns, against 15.58 ns for the line of "A Configuration-Oriented SPICE Model for Multiconductor Transmission Lines with Homogeneous Dielectrics" (section V).

## Per-unit-length model

U(s) / d at the lowest frequency gives the per-unit-length resistance and capacitance of each net (U = -d [[0, R], [sC, 0]]). The hand figures are sheet resistance over width (0.125 ohm per square over the net's width) and the extracted capacitance of the victim over its length.

| net | R (ohm/um) | sheet / width (ohm/um) | ground C (aF/um) | extracted (aF/um) | coupling C (aF/um) | extracted (aF/um) | trusted to (GHz) | sections short to (GHz) | delay | SPEF sections |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| met1_25 | 0.8927 | 0.8929 | 46.49 | 46.49 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 4 |
| met1_70 | 0.8928 | 0.8929 | 46.20 | 46.20 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 5 |
| met1_100 | 0.8928 | 0.8929 | 46.15 | 46.15 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 5 |
| met1_300 | 0.8928 | 0.8929 | 46.08 | 46.08 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 5 |
| met1_400 | 0.8928 | 0.8929 | 46.07 | 46.07 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 5 |
| met1_1200 | 0.8929 | 0.8929 | 46.05 | 46.05 | 112.82 | 112.82 | 119 | 70.9 | none | 5 |
| met1_1600 | 0.8929 | 0.8929 | 46.05 | 46.05 | 112.82 | 112.82 | 67 | 39.9 | none | 5 |
| met1_2400 | 0.8929 | 0.8929 | 46.05 | 46.04 | 112.82 | 112.82 | 29.9 | 16.8 | none | 5 |
| met1_3200 | 0.8929 | 0.8929 | 46.04 | 46.04 | 112.82 | 112.82 | 16.8 | 9.46 | none | 5 |
| met1_w028_1600 | 0.4464 | 0.4464 | 49.66 | 49.66 | 112.82 | 112.82 | 126 | 75.2 | none | 5 |
| met1_w056_1600 | 0.2232 | 0.2232 | 56.90 | 56.90 | 112.82 | 112.82 | 200 (whole sweep) | 150 | none | 5 |
| met1_w042_300 | 0.2976 | 0.2976 | 53.37 | 53.37 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 5 |
| met1_w042_1200 | 0.2976 | 0.2976 | 53.29 | 53.29 | 112.82 | 112.82 | 200 (whole sweep) | 200 | none | 5 |
| met2_25 | 0.8927 | 0.8929 | 41.81 | 41.81 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 4 |
| met2_70 | 0.8928 | 0.8929 | 41.54 | 41.54 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_100 | 0.8928 | 0.8929 | 41.49 | 41.49 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_300 | 0.8928 | 0.8929 | 41.42 | 41.42 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_400 | 0.8928 | 0.8929 | 41.41 | 41.41 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_1200 | 0.8929 | 0.8929 | 41.40 | 41.40 | 113.64 | 113.64 | 119 | 70.9 | none | 5 |
| met2_1600 | 0.8929 | 0.8929 | 41.39 | 41.39 | 113.64 | 113.64 | 67 | 39.9 | none | 5 |
| met2_2400 | 0.8929 | 0.8929 | 41.39 | 41.39 | 113.64 | 113.64 | 29.9 | 17.8 | none | 5 |
| met2_3200 | 0.8929 | 0.8929 | 41.39 | 41.39 | 113.64 | 113.64 | 16.8 | 10 | none | 5 |
| met2_w028_1600 | 0.4464 | 0.4464 | 43.85 | 43.85 | 113.64 | 113.64 | 134 | 79.6 | none | 5 |
| met2_w056_1600 | 0.2232 | 0.2232 | 48.76 | 48.76 | 113.64 | 113.64 | 200 (whole sweep) | 150 | none | 5 |

The reduced net of each SPEF (build/nets/NET/NET_reduced.spef, by `melt reduce`) is a pi ladder of positive elements from the per-unit-length figures of the net's vector fit (below), with the least section count whose far-end Elmore delay and second moment agree with those of the line within 1 %, the victim driven at its near end, the neighbour's near end grounded and each far end loaded by the pin capacitance of melt_inv_1.

A net is trusted up to the last frequency where the eigenvalues of its chain matrix span less than 1e10, because past that the smallest are lost in the rounding of Y. Its sections stand for the line up to the frequency where |gamma| times the section length reaches 0.25, with gamma the largest eigenvalue of U / d. Lengths are compared below the lower of the two limits of each pair.

Only nets of equal width, spacing and neighbour width are compared. A width with one net has no other length to agree with and no figure.

| layer | width (um) | spacing (um) | worst disagreement of U / d | between | at (GHz) |
| --- | --- | --- | --- | --- | --- |
| met1 | 0.14 | 0.14 | 0.593 % | met1_25 and met1_1600 | 39.9 |
| met1 | 0.28 | 0.14 | none, one net | met1_w028_1600 | |
| met1 | 0.42 | 0.14 | 0.559 % | met1_w042_300 and met1_w042_1200 | 200 |
| met1 | 0.56 | 0.14 | none, one net | met1_w056_1600 | |
| met2 | 0.14 | 0.14 | 0.592 % | met2_25 and met2_3200 | 10 |
| met2 | 0.28 | 0.14 | none, one net | met2_w028_1600 | |
| met2 | 0.56 | 0.14 | none, one net | met2_w056_1600 | |

## Vector fit, passivity and playback

U_F(s) = U(s) - s U_D is fitted in the form of equation 20 of "Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data": the series block and the shunt block apart, each with its own common poles, a constant and a proportional term, and the diagonal blocks zero. Each block takes the lowest order of 0 to 12 poles whose worst error is under 0.5 % of that block's largest entry of U (U in the units of its own line impedance), and is then made positive real (section 4 of the same paper). The fit runs up to the frequency where |gamma| times the extraction's section length reaches 0.2, where the lumped sections depart from the line by about 0.4 %. Above it the shunt block of the extracted ladder turns to a real part of the sign that no passive line has; the column 'trusted band' gives the error of the same fit over the whole trusted band.

Each macromodel is m cascaded [1/1] Pade sections (equation 21 of that paper), written by `melt macro` as build/nets/NET/NET_macro.spice. m is the least count whose cascade passes the passivity check (the least eigenvalue of the Hermitian part of Y over the largest singular value of Y not below -1e-9, from a tenth of the lowest to ten times the highest trusted frequency at ten times the data's density) and whose playbacks are all within the bound. In each playback one cell at one input slew drives the macromodel and the full extracted net in turn, the neighbour held low by melt_inv_1 and both far ends loaded by melt_inv_1, and the far-end delay and slew of both edges must agree within max(5 %, 2 ps). The playbacks are melt_inv_4 at 100 ps and at 10 ps, and melt_inv_8, the strongest driver, at each slew of the characterisation's starting grid (10 ps to 1.5 ns). The playback column gives the worst figure of all of them as a share of that allowance, and the next column its edge, figure and playback. Every written subcircuit's Y, from an ngspice AC sweep, is compared with the model's at 1 MHz to 10 GHz.

| net | fitted to (GHz) | poles (series, shunt) | worst error (% of U) | trusted band (%) | m | passivity margin | playback | worst figure | full net (ps) | macromodel (ps) | AC check | SPEF sections |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| met1_25 | 200 | 0, 0 | 0.0746 | 0.0746 | 1 | -2e-16 | 0.002 | rise delay, melt_inv_4_10ps | 17.71 | 17.72 | 1.1e-12 | 4 |
| met1_70 | 200 | 0, 0 | 0.0751 | 0.0752 | 1 | -4.6e-16 | 0.020 | fall delay, melt_inv_4_100ps | 40.59 | 40.63 | 6.9e-13 | 5 |
| met1_100 | 200 | 0, 0 | 0.0755 | 0.0755 | 1 | -6e-16 | 0.038 | fall delay, melt_inv_4_10ps | 19.30 | 19.38 | 5.2e-13 | 5 |
| met1_300 | 200 | 0, 0 | 0.109 | 0.109 | 1 | -6.8e-15 | 0.344 | fall slew, melt_inv_8_23ps | 22.25 | 21.56 | 6.2e-13 | 5 |
| met1_400 | 200 | 0, 0 | 0.192 | 0.192 | 1 | -9e-15 | 0.755 | fall slew, melt_inv_8_53ps | 33.79 | 32.28 | 1.5e-12 | 5 |
| met1_1200 | 44.8 | 0, 0 | 0.384 | 1.02 | 3 | 2.6e-11 | 0.406 | fall slew, melt_inv_8_10ps | 144.22 | 141.29 | 3.7e-13 | 5 |
| met1_1600 | 25.2 | 0, 0 | 0.383 | 1.02 | 3 | 8.1e-11 | 0.497 | fall delay, melt_inv_8_10ps | 119.26 | 122.22 | 1.4e-12 | 5 |
| met1_2400 | 11.2 | 0, 0 | 0.385 | 1.02 | 3 | 4.1e-10 | 0.666 | fall delay, melt_inv_8_10ps | 226.12 | 233.65 | 7.5e-13 | 5 |
| met1_3200 | 6.32 | 0, 0 | 0.385 | 1.02 | 3 | 1.3e-09 | 0.777 | fall delay, melt_inv_8_10ps | 375.40 | 389.98 | 1.9e-12 | 5 |
| met1_w028_1600 | 50.2 | 0, 0 | 0.391 | 0.982 | 2 | 2e-11 | 0.860 | fall slew, melt_inv_8_10ps | 145.17 | 138.93 | 8.1e-13 | 5 |
| met1_w056_1600 | 94.6 | 0, 0 | 0.385 | 0.813 | 2 | 6.5e-12 | 0.344 | fall slew, melt_inv_8_53ps | 117.44 | 115.42 | 2.5e-12 | 5 |
| met1_w042_300 | 200 | 0, 0 | 0.0384 | 0.0384 | 1 | -1.3e-15 | 0.121 | fall delay, melt_inv_4_10ps | 37.49 | 37.73 | 3e-13 | 5 |
| met1_w042_1200 | 126 | 0, 0 | 0.377 | 0.597 | 2 | 3.2e-12 | 0.336 | fall slew, melt_inv_8_53ps | 86.01 | 84.56 | 2.4e-12 | 5 |
| met2_25 | 200 | 0, 0 | 0.0728 | 0.0728 | 1 | -5.5e-16 | 0.002 | rise delay, melt_inv_4_10ps | 17.52 | 17.52 | 3.9e-13 | 4 |
| met2_70 | 200 | 0, 0 | 0.0733 | 0.0733 | 1 | -5e-16 | 0.020 | fall delay, melt_inv_4_100ps | 40.02 | 40.06 | 5.2e-13 | 5 |
| met2_100 | 200 | 0, 0 | 0.0737 | 0.0737 | 1 | -4.4e-16 | 0.037 | fall delay, melt_inv_4_100ps | 45.13 | 45.22 | 4.5e-13 | 5 |
| met2_300 | 200 | 0, 0 | 0.106 | 0.106 | 1 | -5.7e-15 | 0.311 | fall delay, melt_inv_4_10ps | 34.45 | 35.07 | 1e-12 | 5 |
| met2_400 | 200 | 0, 0 | 0.187 | 0.187 | 1 | -1.1e-14 | 0.696 | fall slew, melt_inv_8_53ps | 32.89 | 31.50 | 7e-13 | 5 |
| met2_1200 | 44.8 | 0, 0 | 0.374 | 0.996 | 2 | 1.7e-11 | 0.990 | fall slew, melt_inv_8_10ps | 139.25 | 132.35 | 8.5e-13 | 5 |
| met2_1600 | 25.2 | 0, 0 | 0.374 | 0.995 | 3 | 6.5e-11 | 0.547 | fall delay, melt_inv_8_10ps | 110.07 | 113.08 | 1.2e-12 | 5 |
| met2_2400 | 11.2 | 0, 0 | 0.376 | 0.999 | 3 | 3.3e-10 | 0.747 | fall delay, melt_inv_8_10ps | 207.55 | 215.31 | 8.4e-13 | 5 |
| met2_3200 | 6.32 | 0, 0 | 0.376 | 0.999 | 3 | 1e-09 | 0.882 | fall delay, melt_inv_8_10ps | 344.10 | 359.27 | 1.8e-12 | 5 |
| met2_w028_1600 | 50.2 | 0, 0 | 0.379 | 1.01 | 2 | 1.5e-11 | 0.827 | fall slew, melt_inv_8_10ps | 136.72 | 131.06 | 1.1e-12 | 5 |
| met2_w056_1600 | 100 | 0, 0 | 0.39 | 0.778 | 2 | 4.8e-12 | 0.343 | fall slew, melt_inv_8_53ps | 106.91 | 105.08 | 1.1e-12 | 5 |

## Lossless macromodel

The same fit of the peer gives 0 poles in the series block and 0 in the shunt block, and a worst error of 5.255e-10 % of U: its remainder is rounding noise once s U_D is taken out, and the terms under 1e-9 of each block are dropped. With m = 1 the macromodel (build/lossless/modal_peer_macro.spice) holds 4 T elements, and their delays add up to a time of flight of 15.5800 ns. Driven by the peer deck's source into its 50 ohm terminations, its node voltages differ from the peer's by at most 7.6e-05 of the source step, at v(9) at 15.55 ns, against a bound of 5e-4 (review row R4). The passivity margin is -2.892e-10, and 0 for the blocks.

For the comparison of Tables 1 and 2 of "Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data", the peer's Y is fitted directly, with no delay taken out, at 10, 20, 40, 60, 80, 100 and 120 poles in turn until one order is within 0.5 % of the largest entry of Y. The orders between the last of these that missed and the one that passed are then fitted one pole at a time upward, so the fit played back has the least order within the bound. Each fit takes at most 20 relocations. Both transients run 200 ns at a fixed 0.05 ns step on the KLU solver, and the CPU time is ngspice's own total analysis time of one run, which varies by some tens of percent from run to run at these sizes.

| model | poles | worst fit error (%) | converged | CPU time (s) | worst node difference (share of source) |
| --- | --- | --- | --- | --- | --- |
| modal-decomposition peer deck | | | | 0.0336164 | 0 |
| delay-extracted macromodel, m = 1 | 0 | 5.255e-10 | yes (order 0) | 0.0863477 | 7.553e-05 |
| conventional fit of Y | 67 | 0.1854 | no, after 20 relocations | 0.552258 | 0.000946 |

The 12 fits of the conventional search, in the order run, reached: 10 poles 122 %, 20 poles 121 %, 40 poles 128 %, 60 poles 100 %, 80 poles 7.51e-08 %, 61 poles 99.9 %, 62 poles 120 %, 63 poles 42.8 %, 64 poles 40.8 %, 65 poles 3.64 %, 66 poles 3.59 %, 67 poles 0.185 %. The line has 31 resonances below 1 GHz, so fewer than about 63 poles cannot follow it. The conventional fit is not made passive, and it is played back only over the 200 ns of the peer deck.

## Lossy line

The lossy line of tests/cases/lossy_line.txt, two conductors with modes 8 % apart, goes through the same steps from its Touchstone data (build/lossy/lossy_line.y4p, the sweep of its reference ladder), and its macromodel is played back against the ladder (`melt lossy`).

| figure | value |
| --- | --- |
| modal delays from the data (ns) | 4.91880, 5.31891 |
| modal delays by hand (ns) | 4.91854, 5.31865 |
| delay errors (%) | 0.005432, 0.00499 |
| fit | 0 and 0 poles, 0.05255 % of U |
| least m | 1 |
| passivity margin | 0.0003353 (blocks 0) |
| playback | 0.0350 of the allowance (rise delay) |
| worst node difference | 0.0509 of the source step at v(a1), 36.16 ns |
| AC check of the written subcircuit | 2.04e-10 of the largest entry |
| CPU of the transient (s) | 0.104853 for the macromodel against 33.7281 for the ladder |
| m tried | 1: within 0.035 |

## Branch integers

At the top of the trusted band of met1_3200 (16.8 GHz) the branch integers of its four eigenvalues are -2, -1, 1, 2, in 4 clusters (0, 1, 2, 3).
