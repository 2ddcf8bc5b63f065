# Tabulated data and the delay

Made by `melt report` at commit f89464d, from the Touchstone files of `melt sweep` (run by `make check`). Each net is swept from 1 MHz to 200 GHz at 40 points a decade, the modal-decomposition peer from 4 MHz to 1 GHz in steps of 4 MHz.

## Time of flight

The continued eigenvalue phases of the peer's chain matrix give a time of flight of 15.5800 ns, against 15.58 ns for the line of "A Configuration-Oriented SPICE Model for Multiconductor Transmission Lines with Homogeneous Dielectrics" (section V).

## Per-unit-length model

U(s) / d at the lowest frequency gives the per-unit-length resistance and capacitance of each net (U = -d [[0, R], [sC, 0]]). The hand figures are sheet resistance over width (0.125 ohm per square over 0.14 um) and the extracted capacitance of the victim over its length.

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
| met2_25 | 0.8927 | 0.8929 | 41.81 | 41.81 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 4 |
| met2_70 | 0.8928 | 0.8929 | 41.54 | 41.54 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_100 | 0.8928 | 0.8929 | 41.49 | 41.49 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_300 | 0.8928 | 0.8929 | 41.42 | 41.42 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_400 | 0.8928 | 0.8929 | 41.41 | 41.41 | 113.64 | 113.64 | 200 (whole sweep) | 200 | none | 5 |
| met2_1200 | 0.8929 | 0.8929 | 41.40 | 41.40 | 113.64 | 113.64 | 119 | 70.9 | none | 5 |
| met2_1600 | 0.8929 | 0.8929 | 41.39 | 41.39 | 113.64 | 113.64 | 67 | 39.9 | none | 5 |
| met2_2400 | 0.8929 | 0.8929 | 41.39 | 41.39 | 113.64 | 113.64 | 29.9 | 17.8 | none | 5 |
| met2_3200 | 0.8929 | 0.8929 | 41.39 | 41.39 | 113.64 | 113.64 | 16.8 | 10 | none | 5 |

The reduced net of each SPEF (build/nets/NET/NET_reduced.spef, by `melt reduce`) is a pi ladder of positive elements from these per-unit-length figures, with the least section count whose far-end Elmore delay and second moment agree with those of the line within 1 %, the victim driven at its near end, the neighbour's near end grounded and each far end loaded by the pin capacitance of melt_inv_1.

A net is trusted up to the last frequency where the eigenvalues of its chain matrix span less than 1e10, because past that the smallest are lost in the rounding of Y. Its sections stand for the line up to the frequency where |gamma| times the section length reaches 0.25, with gamma the largest eigenvalue of U / d. Lengths are compared below the lower of the two limits of each pair.

| layer | worst disagreement of U / d | between | at (GHz) |
| --- | --- | --- | --- |
| met1 | 0.593 % | met1_25 and met1_1600 | 39.9 |
| met2 | 0.592 % | met2_25 and met2_3200 | 10 |

## Vector fit and passivity

U_F(s) = U(s) - s U_D is fitted with common poles over its trusted band, at the lowest order of 0 to 12 poles whose worst error is under 0.5 % of the largest entry of U. The realised model of one section (m = 1) is checked for passivity from a tenth of the lowest to ten times the highest trusted frequency: the least eigenvalue of the Hermitian part of Y over the largest singular value of Y must not lie below -1e-9. Every net fails it, so no macromodel is realised yet.

| net | poles | worst error (% of U) | passivity margin, m = 1 | at (GHz) |
| --- | --- | --- | --- | --- |
| met1_25 | 0 | 9.9e-05 | -1.32e-06 | 2000 |
| met1_70 | 0 | 0.00018 | -1.05e-05 | 535.1 |
| met1_100 | 0 | 0.00033 | -2.16e-05 | 262.1 |
| met1_300 | 0 | 0.00147 | -0.000281 | 28.89 |
| met1_400 | 0 | 0.00208 | -0.000874 | 16.15 |
| met1_1200 | 0 | 0.0192 | -0.0257 | 1.791 |
| met1_1600 | 0 | 0.0188 | -0.027 | 1.013 |
| met1_2400 | 0 | 0.0186 | -0.0294 | 0.4498 |
| met1_3200 | 0 | 0.0183 | -0.0311 | 0.2544 |
| met2_25 | 0 | 9.63e-05 | -1.29e-06 | 2000 |
| met2_70 | 0 | 0.000175 | -1.02e-05 | 538.2 |
| met2_100 | 0 | 0.000321 | -2.11e-05 | 265.1 |
| met2_300 | 0 | 0.00143 | -0.000275 | 29.23 |
| met2_400 | 0 | 0.00202 | -0.000855 | 16.34 |
| met2_1200 | 0 | 0.0187 | -0.0252 | 1.812 |
| met2_1600 | 0 | 0.0183 | -0.0264 | 1.025 |
| met2_2400 | 0 | 0.0181 | -0.0287 | 0.455 |
| met2_3200 | 0 | 0.0179 | -0.0304 | 0.2573 |
| lossless peer | 0 | 4.29e-10 | -2.86e-06 | 0.5135 |

## Branch integers

At the top of the trusted band of met1_3200 (16.8 GHz) the branch integers of its four eigenvalues are -2, -1, 1, 2, in 4 clusters (0, 1, 2, 3).
