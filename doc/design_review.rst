Design review
=============

The table lists the faults found in the design of MELT before it was built, each with the case that shows it and the way it is closed. Rows R1 to R9 come from "Design review of the architecture", and rows S1 to S4 from a second review whose cases were worked out from the design and the specification. S1 and S2 were then checked by one ngspice transient each of melt_inv_8 at tt, 25 C and 1.8 V, with a 100 MHz input of 100 ps slew, and the figures measured there are given in their rows. Their decks are tests/cases/review_s1.sp and tests/cases/review_s2.sp, whose @MODELS@ and @NETLIST@ fields take the model include of the kit's tt section (melt::ngspice::models) and cells/melt_inv_8.spice. S3 and S4 are arithmetic on the limit rules and need the nets and the surrogate before they can be simulated. Rows T1 to T5 come from a third review, of the plan's later parts (the include of the continuous device models, nets of several widths, modal delays, Touchstone input and driver models with internal nodes), each checked against the plan and the figures measured before it. Rows U1 to U5 come from a fourth review, of positive-real blocks of either sign, the section count by the band, the surrogate's step and runs that lose nothing when they fail, made by reading alone. Rows E1 to E3 record faults found after the parts were built, in the EM tables, the enable arc and the macromodels.

At this release the package skeleton, the ngspice runner, NLDM characterisation of the six cells with grid refinement, the three-state arcs, the list of ways of switching each output, the validation library of kit cells, the Liberty and Verilog writers, the sign-off of both libraries, the met1 and met2 nets drawn and extracted in Magic with their resistance check, the direct reference of segment currents, the AC sweeps of the nets, the chain form, branch-tracked logarithm and delay of the C++ extension meltcore, the vector fit of each net with its passivity check, its macromodel for ngspice and the playback against the full extracted net, the reduced RC net of each net as SPEF, the driver models of the cells, the surrogate of the segment currents with its EM tables and the em bench against direct transistor runs are built. The line fits of the surrogate are kept on disk under the digest of their inputs. R1, R2, R3, R7, R9, T2, T3, T4, T5, U2, E1, E2 and E3 are closed and name their tests, and T1 is built in part. Every other row names the key under which it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The lossless example line (time of flight 15.58 ns) is swept at 20 points a decade from 1 MHz. Above 131 MHz one step turns an eigenvalue phase by more than pi, the branch is lost near 160 MHz and the delay comes out as 0.003 ns, so correct code fails and the branch-zero fault shows nothing.
     - serious
     - A line with a delay is swept linearly with a step of at most 1/(8 tau), which is 8 MHz here. Each branch integer is predicted by extending its phase linearly and then chosen around the prediction by equation 18 of "Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data" (section 3.2). A step that moves a phase by more than pi/2 is refused.
     - Built. The peer is swept from 4 MHz to 1 GHz in 4 MHz steps, and the lossless bench finds 15.5800 ns against the ``time_of_flight`` row (15.58 ns within 0.1 %) of signoff/melt.toml. The same peer on a 16.5 MHz grid is refused (``built-coarse-grid``, tests/fit.test; ``logm-coarse``, tests/meltcore.test). Grid steps just under and just over 1/(4 tau) and phase steps just under and just over pi/2 are tested (``logm-step-under``, ``logm-step-over``, ``logm-step-limit``). The fault tests/faults/branch_integers_zero.patch, which returns the principal logarithms, fails the ``time_of_flight`` row.
   * - R2
     - The homogeneous line has pairs of equal eigenvalues, and at every multiple of 32.1 MHz all of them meet (H = +-I). With one integer for each eigenvalue, U depends on the arbitrary eigenvectors, and delays from -78 to 141 ns appear on a 4 MHz grid.
     - serious
     - Eigenvalues equal within 1e-6 (relative) form a cluster that shares one branch integer. Where a group of equal eigenvalues comes from tracks that predict different integers, as at H = +-I, it is split into one cluster for each integer, spanned by the eigenvectors of the previous point projected onto the group's invariant subspace. With one integer for the whole group U turns scalar at H = +-I, one mode's phase jumps by 2 pi, and the pi/2 rule refuses the sweep.
     - Built. ``logm-lossless-identity`` (tests/meltcore.test) runs the exact chain matrix of the example line on a 4 MHz grid with every multiple of 1/(2 tau) added, where H = +-I, and U agrees with the exact U within 1e-6 at every point. ``logm-cluster-inside``, ``logm-cluster-outside`` and ``logm-cluster-at-cut`` test the 1e-6 rule and a cluster across the branch cut.
   * - R3
     - On any RC net U = -d [[0, R], [sC, 0]] is linear in s, so its high-frequency slope has a C block and is never zero. Taken as a delay, it gives delay lines with L = 0 and no RC ladder for SPEF. On the 800 um net that slope even has complex eigenvalues.
     - serious
     - A delay is taken only from an eigenvalue phase that grows linearly with frequency, with a delay above 1 ps. The sC term stays in U_F through the proportional term of vector fitting.
     - Built. ``built-rc-no-delay`` (tests/fit.test) finds U_D = 0 on the 25 um and 3200 um nets of met1 and met2, and ``built-lossless`` 15.58 ns within 0.1 % on the peer. ``delay-root`` and ``delay-spread`` test the rule on a phase that grows as the square root of frequency and on slopes that spread 4.9 % and 5.1 % over the top decade.
   * - R4
     - The synthesised deck with the computed 323.42 ohm, 1521.60 ohm and 15.577 ns differs from the peer deck, whose values are printed to four or five digits (323.70, 227.07, 0.707), by 1.27e-4 to 1.33e-4 V on a 1 V source. A bound of 1e-4 V fails correct code.
     - serious
     - The bound is 5e-4 of the source amplitude, which clears that rounding. Exchanged impedances still move node 9 by 0.127 V. The fixture patch also scales the peer's times from nanoseconds to seconds.
     - Not built yet. Peer agreement within the bound, and the exchanged-impedance fault fails it. Key ``req:review:r4_peer_bound``.
   * - R5
     - If the search stops where the surrogate equals the limit, a surrogate 3 % low (inside its 5 % gate) puts the direct run at max_capacitance 3 % over the limit. The peak of melt_inv_1 grows 0.3 % for 10 % more load, so an upper check at +10 % cannot fail, and a 1 % peak error moves a peak-bound load by 60 %.
     - serious
     - A load is accepted only with a margin under the limit, now set by S4. The upper check is made at the load where the surrogate predicts 1.1 times the limit. A saturated figure is reported as such. The earlier rule that a peak limit never sets a load is replaced by S1.
     - Not built yet. Direct runs at max_capacitance and at the 1.1 point for one cell, and a test in which a saturated figure is reported as such. Key ``req:review:r5_limit_margin``.
   * - R6
     - The example average limit (91 uA on a 0.14 um wire) binds near 3.2 mm at 100 MHz. That is four times the longest length first planned and well past the load at which melt_inv_1 reaches a 1.5 ns output transition. A toggle period under 5.5 ns cannot hold a 1.5 ns input slew.
     - serious
     - Lengths reach 3200 um for the fit and 2400 um for verification. max_capacitance is clipped at the longest verification length and at the load where the output transition reaches default_max_transition, and the report names the bound that binds. The EM slew grid ends at the slew whose full ramp is T / 4. The NLDM load axis reaches the 1.5 ns load, so it always holds max_capacitance.
     - Not built yet. A run in which each bound binds for some cell, and a test of the clip and of the slew cut at the toggle rate. Key ``req:review:r6_limit_bounds``.
   * - R7
     - melt_nand2_1 on 400 um met1 peaks at 180 uA in the pull-up with B held high, and at 357 uA with both inputs falling together (RMS 41.9 against 59.1 uA). Single-input figures make max_capacitance up to twice too large, and a direct reference with the same stimulus does not notice.
     - serious
     - Current figures take the worst over every way of switching the output, both inputs together included, in the surrogate and in the direct reference.
     - Built. Every cell records every way of switching its output, and melt_nand2_1 lists both inputs rising and both falling together. The test ``ways-single-input-fails`` (tests/cells.test) refuses a list of single-input ways. The direct reference (``melt direct``, tests/direct.test) runs every way, and the em bench's first segment of met1_300 at 0.07 ns carries a peak of 331.7 uA with A and B switching together against 167.5 and 171.9 uA with one input alone. The surrogate takes each figure of the EM tables as the worst over every way, and melt_nand2_1's driver model carries its stack node, so the cell stands in the EM tables (peak within 0.744 of its allowance, reports/em.md). ``both-inputs`` (tests/stages.test) holds the model's peak there within its allowance of the direct run (331.7 against 331.7 uA in the run of reports/em.md) and over 1.5 times either single input, and ``worst-of-ways`` (tests/surrogate.test) finds the table's peak from both inputs together.
   * - R8
     - A [1/1] Pade section of 400 um met1 with m = 4 holds -3.75 fF. OpenSTA reads such a SPEF without warning and drops the negative capacitors, so it times another network than the one played back.
     - serious
     - SPEF comes from a separate pi ladder of positive elements built from the fitted per-unit-length R and C, with total R and C within 1 % of the extracted net. The Pade cascade serves ngspice playback only.
     - In part. ``melt reduce`` writes the pi ladder of every net as build/nets/NET/NET_reduced.spef from the per-unit-length R, ground C and coupling C of the net's vector fit (``wire-figures`` and ``fitted-poles``, tests/reduce.test), and tests/reduce.test reads each back and holds every element positive and its totals within 1 % of the extracted net. A SPEF with a negative capacitor (tests/cases/reduce_negative.spef) fails that check, and OpenSTA reads every reduced SPEF with no warning. The Pade cascade, with its negative capacitors across each section, is written apart as build/nets/NET/NET_macro.spice for ngspice playback only (``macro-rc``, tests/macro.test). The paths bench over the reduced SPEF comes later. Key ``req:review:r8_positive_spef``.
   * - R9
     - The Hermitian part of Y of the lossless 4-port is zero up to rounding (eigenvalues near +-1e-17). A bound relative to that part flags every frequency and leaves the lossless fit out.
     - serious
     - The bound is -1e-9 times the largest singular value of Y. Each off-diagonal block of the fit is made positive real (section 4 of "Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data") and must be so within the same bound, which the check on the imaginary axis does not ensure. An RC net is fitted up to the frequency where |gamma| times its section length reaches 0.2, because above it the shunt block of the extracted ladder has a real part that no passive line has.
     - Built. ``meltcore::passivity`` takes the bound as -1e-9 times the largest singular value of Y. The exact lossless line passes it (``passivity-lossless``, tests/vectfit.test), a model with one residue's sign flipped fails it (``passivity-rc``), and margins just under and just over -1e-9 fail and pass (``passivity-margin-edge``). The check alone passes a series block with a negative proportional term, whose Y has a pole in the right half plane and which ran away in playback, so each block as -U must also be positive real within the same bound (``passivity-negative-inductance``, ``passivity-block-edge``, ``passivity-block-order``). The fit makes each block positive real before the check. Every net passes, and so does the lossless macromodel (the ``passivity_NET`` rows and ``macro_passivity_peer`` of signoff/melt.toml, reports/fit.md).
   * - S1
     - A peak limit of 7 mA/um allows about 1 mA on a 0.14 um wire. melt_inv_8 on the 25 um net (about 6 fF) peaks near 0.5 mA, and at a few hundred fF its peak saturates near 2 mA, so the limit binds in between. The earlier rule lets the average limit set max_capacitance at about twice the allowed peak, and a bench that checks only the binding figure passes. Measured on a lumped load, the peak is 0.39 mA at 6 fF, 1.0 mA at 25 fF, 2.0 mA at 100 fF and 2.3 mA at 1 pF, so a 1 mA peak limit binds near 25 fF.
     - serious
     - The peak limit takes part in the search for the largest load, as RMS and average do. The limits bench checks every given limit at max_capacitance. A peak counts as not growing with load only once it has saturated.
     - Not built yet. The limits bench checks every given limit at max_capacitance, and a case with this peak limit gives a max_capacitance set by peak. Key ``req:limits:peak_in_search``.
   * - S2
     - melt_inv_8 (about 500 ohm) with an RMS limit that binds at 2.4 mm of met1, about 400 fF. The 2.1 kohm wire shields its far capacitance, and the first segment carries about 0.35 mA RMS at 100 MHz. The same 400 fF on a short wire to many receivers is nearly lumped and draws V sqrt(C f / R), about 0.5 mA, some 40 % over the limit at a load that the library allows. Measured, the first section of a 50-section ladder of 2.1 kohm and 400 fF carries 0.33 mA RMS and the lumped 400 fF draws 0.44 mA RMS, 34 % more. The hand formula gives 0.51 mA because the mean drive resistance is nearer 660 ohm than 500 ohm.
     - serious
     - For each total load the shortest wire with the remaining capacitance lumped at its far end is also evaluated, and the lower max_capacitance is taken. The limits bench runs that case too.
     - In part. The surrogate's EM tables take the lumped case, the 25 um net of each layer with the rest of the load as one capacitor at its far end, and the em bench compares it with direct transistor runs at 20 and 150 fF, with the neighbour quiet and opposite (reports/em.md). The search for the largest load and the limits bench come with the limits. Key ``req:limits:lumped_short_wire``.
   * - S3
     - With the average limit binding, max_capacitance sits where (Cg + Cc) V f = limit / 1.05 with the neighbour held low. A neighbour toggling at the same rate in the opposite direction swings the voltage across Cc by 2V, so the first segment carries (Cg + 2 Cc) V f. With Cc a quarter of the load that is 1.25 / 1.05 = 1.19 times the limit, and every row passes because surrogate and direct runs both keep the neighbour quiet.
     - serious
     - Limits are computed with the neighbour switching in the opposite direction, and the direct runs at max_capacitance use the same stimulus. This case moves into the first release.
     - In part. The surrogate and the em bench's direct runs take the neighbour switching opposite at the same slew (reports/em.md). The first segment's average on met1_400 with the neighbour opposite is compared with (Cg + 2 Cc + Cpin) V f by a direct run (``opposite-average``, tests/direct.test, ratio 1.0009) and by the surrogate (``opposite-average``, tests/surrogate.test); with the neighbour quiet both fall to about 0.6 of it. The limits and their direct runs come with the limits. Key ``req:limits:opposite_neighbour``.
   * - S4
     - With an average limit of 0.1 mA/um (14 uA on a 0.14 um wire) the search stops where the surrogate predicts 14 / 1.05 = 13.3 uA. Below 40 uA the gate allows 2 uA of error, so the true current may be 15.3 uA, 9 % over the limit, while the em row passes.
     - serious
     - A load is accepted only if the predicted figure is at most the smaller of 0.95 x limit and limit - 2 uA.
     - Not built yet. A unit test with figures just under and just over the bound at a 14 uA limit, where limit - 2 uA binds, and at a limit where 0.95 x limit binds. Key ``req:limits:absolute_margin``.
   * - T1
     - melt_inv_1 at the slowest EM slew (1.5 ns), at the load where its output transition reaches 1.5 ns, needs about 4.2 ns after its midpoint to come within 1 % of the rail. The point has no figures at 100 MHz, and the search for max_capacitance would meet a load with no figures.
     - serious
     - A third bound on max_capacitance, the largest load that settles at every EM slew on the distributed net and on the lumped case, named when it binds. The EM tables record it for each cell and width.
     - Built in part. The EM tables give, for each cell, layer and width, the longest length and the largest lumped load at which every slew settles (build/em/settling.csv and reports/em.md), and ``settling-longest``, ``settling-reversed`` and ``settling-none`` (tests/surrogate.test) hold the bound in both orders of the rows and where nothing settles, and ``settling-direct`` finds melt_inv_1 on 1200 um of met1 at 0.42 um unsettled at 100 MHz in the surrogate and in a direct transistor run alike (far ends at 1.781 and 1.782 V). The bound on max_capacitance and a limits test in which it binds come with the limits. Key ``req:review:t1_settling_bound``.
   * - T2
     - A cache of line fits keyed by layer, length and loads serves a met1 net of 0.28 um width the fit of the 0.14 um net of the same length, so every wider row at a fit length equals the narrow one, at lengths that no direct point checks.
     - serious
     - The cache key is a digest of everything that the fit reads: the per-unit-length R and C, width and spacing, length, segment positions, far-end loads, the frequency band, the fit's orders, bound and relocations, and meltcore's version with a digest of its sources.
     - Built. Each line fit of the surrogate is kept as build/lines/DIGEST.fit, which holds the inputs of its digest. A change of each input (R, C, width, spacing, length and either load) is a miss and the same inputs a hit (``cache-miss``, ``cache-hit``, tests/surrogate.test). A file cut short fails with its path, and so does one that holds other inputs than its name (``cache-cut-short``, ``cache-other-inputs``). A fit written and read back gives the same network (``cache-real-fit``). The time grid of a cycle is kept for the run by its ramps, half period and step counts, and a changed period makes a new grid (``grid-period``). Width and spacing are those of the net's own line model, and the networks kept in meltcore for a run are keyed by layer, width and spacing too, so ``width-order`` gets three different figures on three widths of one length.
   * - T3
     - Resistance per um interpolated linearly between fit widths of 0.28 and 0.56 um gives 0.3348 ohm/um at 0.42 um against 0.2976 ohm/um extracted, 12.5 % high. It predicts lower currents, which is the unsafe side of a limit.
     - serious
     - The conductance per um and the capacitances are interpolated linearly in width.
     - Built. Each layer has fit nets at 0.14, 0.28 and 0.56 um, and the surrogate interpolates the conductance per um and the capacitance matrix linearly in width between them. ``width-last-interval`` and ``width-first-interval`` (tests/surrogate.test) check it off the fit widths on matrices whose entries all differ, where the resistance itself would be 12.5 % high, ``width-just-outside`` refuses a width just past either end, and ``width-against-extraction`` holds the line at 0.42 um within 0.1 % in R and 0.5 % in C of met1_w042_1200's own extraction, which the fit never reads. The em bench has direct points on met1_w042_300 and met1_w042_1200 for melt_inv_1 and melt_inv_8 with the neighbour quiet and opposite, bounded by the same rows, and reports/em.md gives the worst error by width.
   * - T4
     - One current table over every node of melt_ebufn_1 (inputs, output-stage gates, two stack nodes and the output) has seven axes, 1.9e7 points even at 0.2 V, far past the CI budget.
     - serious
     - One table a stage over its own nodes, at most four axes, with the currents summed at shared nodes.
     - Built. ``melt drivers`` cuts melt_nand2_1 and melt_ebufn_1 into stages of devices joined by their channels through internal nodes, and sweeps every stage in one ngspice session a cell. The largest tables are the stacks at four axes in 0.15 V steps: 71825 points for melt_nand2_1 (5.9 s of ngspice) and 93925 and 122825 points for melt_ebufn_1 (13.9 and 23.2 s), and reports/em.md gives every table's axes, points and time. ``topology-nand``, ``topology-ebufn`` and ``topology-axes-limit`` (tests/stages.test) hold the split and refuse a fifth axis, the ``tables-*`` tests fail a sweep cut short, garbled or off its grid with the session named, ``stack-timing`` holds the two single-input delays of melt_nand2_1 within 2 ps of transistor runs and in their order. The capacitances of each stage are tables from AC analyses on a coarser grid of the same axes (row E1), and ``check-own`` (tests/stages.test) holds the balance of a model checked against runs that meltcore integrated from it. Both cells stand in the EM tables (reports/em.md).
   * - T5
     - The macromodel of a lossy coupled line at m = 1 crawled in transient for 5.5 min of CPU with no error. With no time-out in seconds CI would wait until it is killed and lose every later check.
     - serious
     - Every playback sets a limit from its own time scale that ends a crawl as a failure, and the search for m counts that m as failed and goes on. ngspice 45 takes no delmin option (it sets 1e-11 of the largest step at every transient), so the limit is ten accepted time points for each step of the output grid (``stop after``). The crawl itself came from the realisation, and both of its causes are mended (README, Lossy line).
     - Built. decks/playback.sp and decks/peer.sp, which the nets, the lossless peer and the lossy line play back in, stop at the limit, and the log names the job and the limit. ``built-crawl`` (tests/lossy.test) plays the lossy line at m = 1 with its shunt term lumped as before, which stops at 70000 points with job test_lossy_crawl_m1 named, and the search goes on and takes m = 2. ``limit-run`` runs a deck of 253 points to a limit of 253 and stops it at 252, ``limit-read`` and ``limit-met-at-end`` read both logs, ``limit-in-deck`` (tests/playback.test) holds the nets' limit at ten points a step, and ``each-failures`` reads the other sessions of a batch past a failed one.
   * - U1
     - The series block of an RC pi ladder fits with a small negative E (-14 fH on 25 um, -0.30 nH on 3200 um of met1), which no test on the imaginary axis sees, and each section then holds a negative inductance with a right-half-plane pole.
     - serious
     - E held semidefinite in every correction, a net without a delay part fitted with no proportional series term, and no right-half-plane pole in the realised cascade.
     - Not built yet. Key ``req:review:u1_semidefinite_e``.
   * - U2
     - On 3200 um of met1 near 200 GHz the magnitude of gamma d reaches 44, and the small eigenvalue of H is lost to rounding.
     - none
     - None needed: the trusted band ends where the real parts of the eigenvalue logarithms spread past a bound (melt::fit::trusted).
     - Built. The trusted-band tests of tests/fit.test.
   * - U3
     - A run folder is taken as done when its deck text is unchanged, so a deck that includes an edited netlist, or a fault patch that changes only an included file, reads the old results.
     - serious
     - The end mark carries a digest of the deck and every file that it reads, and each attempt runs in a fresh folder.
     - Not built yet. Key ``req:review:u3_run_digest``.
   * - U4
     - A transient that stops at its limit inside a control loop still reaches the end mark with rows missing, so a rule that reruns an incomplete folder would run it on every pass.
     - serious
     - A log is read for failures first, a failure stops the step or fails its m, and only a folder with neither end mark nor failure record is run again, once.
     - Not built yet. Key ``req:review:u4_failure_first``.
   * - U5
     - A file read with ``--touchstone`` has no cell or net to play back against, so a search for m that asks for a passing playback never ends.
     - serious
     - m is searched up to 64, and a net or file that reaches it is left out with its error; a Touchstone file's m is the least whose Y agrees and whose subcircuit runs.
     - Not built yet. Key ``req:review:u5_sections_64``.
   * - E1
     - melt_inv_8 on met1_25 at 23 ps: table peak 6 % under the transistor run. Constant C_m, C_out and delay fitted at 100 ps, and BDF2 reaching across the ramp corners.
     - serious
     - Capacitance tables from an AC analysis at each grid point, stages for melt_buf_1, ramp corners as time points with backward Euler after each.
     - Built. The table entries of config/em_points.csv under the em rows, and the run of every table entry against direct runs (README, Surrogate and EM tables).
   * - E2
     - melt_ebufn_1, 1.351 ns, 0.621 fF: cell_rise 2.9 ps, 8.5 ps from the disabled steady state; the deck enabled right after a drive.
     - serious
     - Each enabling edge starts from the DC operating point.
     - Built. ``enable-steady-rise`` and ``enable-steady-fall`` (tests/three_state.test).
   * - E3
     - met1_w028_1600 at m = 1: slew 3.45 allowances off under melt_inv_8 at 122 ps; m came from melt_inv_4 at 100 ps.
     - serious
     - m passes melt_inv_4 at 100 and 10 ps, melt_inv_8 at every starting slew.
     - Built. 10 ps fit bench rows.
