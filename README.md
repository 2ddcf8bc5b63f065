# MELT

MELT characterises small sky130 cells for wire reliability. For each cell it will predict the current in every segment of the nets that the cell drives, and the largest load the cell may drive within the current-density limits of each metal layer, from a few ngspice runs instead of one transistor-level transient for every slew, length and net. The result is a Liberty file with NLDM timing, max_capacitance and max_transition, read by OpenSTA and Yosys.

This release characterises the cells of cells/ (the inverters melt_inv_1, melt_inv_2, melt_inv_4 and melt_inv_8, the buffer melt_buf_1, the NAND2 melt_nand2_1 and the three-state buffer melt_ebufn_1) and writes their Liberty library and Verilog models. melt_buf_1 is there for logic mapping, because ABC refuses a library of fewer than three kinds of cell and does not count a three-state cell. It draws and extracts the nets of nets/nets.csv in Magic and runs the direct transistor-level reference of the segment currents on them. It sweeps the Y data of every net and finds its branch-tracked matrix logarithm and delay in the C++ extension meltcore. It fits each net's remainder by vector fitting, realises it as a passive macromodel of cascaded sections for ngspice and plays it back against the full extracted net, and writes each net reduced to a short RC ladder as SPEF. It fits a current-source driver model of each cell from a few transistor runs and predicts the peak, RMS and average current of every segment over grids of slew and length with a surrogate, held to direct transistor runs at lengths and slews that the fit never sees. The current-density limits and the two-wire synthesis of the lossless check are not built yet. Each of them stands in signoff/pending, the list of figures not met yet, which CI prints.

## Use

On a machine of this kind (Debian 13 with ngspice, OpenSTA, Yosys, Magic, signoff and sky130A in `$PDK_ROOT`):

| command | result |
| --- | --- |
| `make` | characterises the cells of config/cells.csv, leaves build/lib/melt_tt_025C_1v80.lib, extracts the nets of nets/nets.csv into build/nets/, runs the direct reference of config/direct.csv into build/direct/direct.csv, sweeps, reduces and fits every net and writes its macromodel, fits the driver models, runs the em bench's direct points and writes the EM tables |
| `make check` | the above and the validation library, then the unit tests (tests/all.tcl), `signoff run` on signoff/melt.toml and signoff/kit.toml, and build/reports/cells.md, nets.md and fit.md |

`.ci/run` installs the Debian packages that the project uses (tcl, tcl-dev, tcllib, libeigen3-dev, g++, make, rsync, patch), checks that tclsh, ngspice, sta, yosys, magic and signoff are on PATH, and runs `make check`. Every net of nets/nets.csv is drawn and extracted in CI.

The command line is `bin/melt`:

| command | what it does |
| --- | --- |
| `melt char CELL...` | characterises the cells (all of config/cells.csv when none is named) into build/char/ |
| `melt lib` | writes build/lib/melt_tt_025C_1v80.lib and build/verilog/CELL.v |
| `melt kit` | characterises the kit cells of config/kit_cells.csv and writes the validation library build/lib/melt_kit_tt_025C_1v80.lib |
| `melt nets` | draws and extracts every net of nets/nets.csv in Magic, writes its netlist, SPEF and Verilog into build/nets/NET/, and checks its resistances |
| `melt extract NET...` | draws and extracts the nets named and writes their views, with no check |
| `melt direct` | runs the direct reference of config/direct.csv |
| `melt sweep [NET...]` | sweeps the 4-port Y data of every kept net (or those named) and, with no net named, of the lossless peer, into Touchstone files |
| `melt reduce` | writes the reduced RC net of every kept net as build/nets/NET/NET_reduced.spef |
| `melt macro [NET...]` | fits every kept net (or those named), writes its macromodel as build/nets/NET/NET_macro.spice after the passivity check and the playback, and with no net named does the same for the lossless peer and its conventional fit |
| `melt drivers [CELL...]` | fits the driver model of every cell (or those named) into build/drivers/CELL.dict |
| `melt em direct` | runs the direct transistor points of config/em_points.csv into build/em/direct.csv |
| `melt em` | compares the surrogate with those points (build/em/compare.csv, summary.csv) and writes the EM table build/em/CELL.csv of every cell that meets its allowance |
| `melt em compare` | the comparison alone, which is all that `melt bench em` reads |
| `melt bench nets` | prints the worst resistance deviation of each net, as the sign-off's nets bench reads it |
| `melt bench fit` | prints the worst disagreement of U(s) / d between the lengths of each layer and width, the passivity margin and playback errors of each net's macromodel, and the figures of `melt bench lossy` |
| `melt bench em` | prints the surrogate's worst peak, RMS and average error over every cell kept in the tables |
| `melt bench lossless` | prints the time of flight that the tabulated data of the lossless peer give, and the time of flight, peer difference and passivity margin of its macromodel |
| `melt macro --touchstone FILE.yNp` | reads any 2n-port Touchstone file of Y data (`# HZ Y RI R 1`, near ends first), and prints its modal delays, fit, least passive m and AC check, and writes build/macro/touchstone/NAME_macro.spice with ports a1 b1 a2 b2 and so on |
| `melt lossy` | sweeps the reference ladder of the lossy line of tests/cases/lossy_line.txt, checks its modal delays against the hand calculation, fits it, finds the least m and writes build/lossy/lossy_line_macro.spice and build/lossy/macro.csv |
| `melt bench lossy` | prints each mode's delay error against the hand calculation, and the m, passivity margin, playback error and worst node difference of the lossy line's macromodel |
| `melt report` | writes build/reports/cells.md from the characterisation and the sign-off run of signoff/kit.toml, and build/reports/nets.md from the nets and the direct reference |
| `melt jobs cells [CELL...]` | prints the ngspice commands of the next round of the cells step, one a line, for GNU parallel or a Slurm array on machines that share build/; `melt char` then reads their logs |

`MELT_JOBS` sets how many ngspice sessions run at once (default: the number of cores). Each session runs one thread in its own folder, build/run/JOB/.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. signoff/melt.toml configures it for the MELT library and signoff/kit.toml for the validation library. Both include signoff/melt.limits.toml, an equal copy of the specification's locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The validation library holds six cells of the kit (sky130_fd_sc_hd__inv_1, inv_2, inv_4, inv_8, nand2_1 and ebufn_1), characterised by the same code from the kit's own netlists. It is never shipped. The sign-off compares its delay and slew tables with the kit's shipped tables, and the median error must be at most 25 % for these netlists without parasitics. This gate is never put on the pending list.

## Device models

Every deck of the flow loads the kit's device models with `.include build/models/tt.spice` (the file is named by the corner, tt). melt::ngspice::models writes this include from the kit's own libs.tech/combined/sky130.lib.spice when a step first needs it. It holds the `.param` lines of the section `.lib tt` to `.endl tt` and the section's includes of continuous models (continuous/), each with its absolute path, and its first line is a comment that names the file and section it was cut from. The legacy discrete part of the section (corners/tt.spice and what it includes, corners/tt/specialized_cells.spice and rescap/) is left out, because no cell uses it and it takes nearly all of the loading time. The include is written only when its text changes, to a partial file that is then renamed, so its time stamp stays. It is generated in every build and never committed.

A line of the section that is neither a comment, a `.param` line nor an `.include` of continuous/, corners/ or rescap/ stops the step with the line named, as does an `.include` without a path or with an unclosed quote. A changed kit file is thus noticed instead of dropped. A device that the include does not carry fails in ngspice, and the run stops with the subcircuit or model named (tests/cases/models_vpp.sp instantiates a vpp capacitor of the discrete part). The kit's start-up file, spinit beside sky130.lib.spice, is copied into every run folder as .spiceinit.

The loading times below were measured on this machine as whole ngspice processes (`ngspice -b deck.sp` in a folder with the kit's .spiceinit), the deck with the full section and the deck with the include run in turn. Each figure is the median over the pairs.

| deck | pairs | full section tt | include | ratio |
| --- | --- | --- | --- | --- |
| melt_inv_1, models loaded and one operating point | 9 | 9.21 s | 0.210 s | 44 |
| melt_inv_1, one transient of 4 ns (the deck of tests/models.test) | 9 | 10.37 s | 0.469 s | 21.7 |

models_bjt, models_diodes, models_resistors and models_capacitors are continuous too and are kept, although no cell of this release uses them. The first deck loads in 0.210 s with them and in 0.194 s without them (30 pairs, ratio 1.05).

tests/models.test runs one transient of melt_inv_1 and one of the kit's sky130_fd_sc_hd__ebufn_1 (enabled, data switching, 5 fF load) with the full section and with the include. Delay and slew, measured with ngspice `meas` at the thresholds of the kit header, must agree within 1e-9 relative. `meas` keeps only seven significant digits of its result, so the output waveforms are also compared at every time point, within 1e-9 of the supply. Both waveforms of each cell came out identical to the last digit written.

## Characterisation

Every number comes from MELT's own ngspice runs with the kit's device models, loaded once per session from the model include (see Device models). The points of a session are looped inside it with `alterparam`, `reset` and `alter`. A failed run or a missing measurement stops the step and names the job, the point and the log, and no value is written for it.

The input is a straight ramp whose time between the slew thresholds is the slew. Thresholds, units, the slew derate and the operating conditions are read from the header of the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty file and written unchanged into the MELT header. No table or cell group of that file is read.

| item | rule |
| --- | --- |
| slew axis | 7 geometric points from 10 ps to 1.5 ns |
| load axis | 7 geometric points from 0.5 fF to the load at which the slower output transition at 10 ps reaches default_max_transition |
| refinement | the geometric midpoint of every interval of each axis is simulated at the points of the other axis; every interval whose error exceeds 2.5 % or 1 ps gains its midpoint, the worst first, up to 16 points an axis |
| left out | a cell whose tables still miss is left out of the library, and `melt lib` stops unless signoff/pending lists it |
| arcs | one per input, at the side state that lets it switch the output; a cell in which an input does so at more than one side state is refused |
| three-state arcs | `three_state_enable` from the enable pin, each edge from the disabled steady state with the output held at the other rail (see Enable delay), and `three_state_disable` until the drain current of the device that joins the driving stack to its supply falls below 10 % of its driving current, into 1 kohm to the opposite rail (see Disable delay) |
| pin capacitance | charge over swing at the middle grid point, rise and fall apart |
| three-state output | charge over swing with the driver off and the data at the level that drives the output low (A low for melt_ebufn_1), at the middle slew of the starting grid; with A high the released output's capacitance is larger, because the pull-up stack node then hangs on it through the data device |
| ways of switching | every change of the inputs, one or several at once, that drives the output to the other level, enables included; written with each cell for the current figures |
| max_capacitance | the top of the load axis, until the current-density limits are built |
| area | gate area, the sum of W x L over the devices, because the cells have no layout yet |
| Verilog | cells/CELL.v, written by `melt lib`; each path delay is the entry at the middle grid point of its table, and a three-state path carries the enable and disable delays |

reports/cells.md gives the grid sizes, the worst error between points and the ngspice sessions of each cell, the ways of switching each output, and the kit median error of the validation library with a histogram of its errors. liberty/melt_tt_025C_1v80.lib is the committed sample of the library, held equal to the one just built by a `[[rebuilt]]` entry of the sign-off.

### Enable delay

Each enabling edge starts from the disabled steady state: the operating point of the cell with the enable pin released, the data at the level that the output goes to and the output held at the rail that it leaves. The output is let go a tenth of the hold time before the edge, and each edge has a transient of its own. This is also the state of a bus driver that has been released for a cycle or more. At slow slews and small loads the output starts to move before the enable pin reaches its threshold, so the charge on the node between the two devices of the enabling stack sets the delay. After a drive that node leaks to its DC level only over tens of nanoseconds, so a cell enabled soon after a release is faster than the table.

tests/three_state.test runs melt_ebufn_1 from the disabled steady state at the slowest slew and the least load of the table, at the centre of the grid cell beside that corner and at 1.217 ns and 0.5 fF, both edges, and compares the Liberty tables with them within 5 % or 2 ps. In make check at 9c69a87 the worst of these is cell_rise at the centre, 7.56 ps against 8.55 ps. At 1.217 ns and 0.5 fF the pull-up stack node is at 0.367 V and the delay 12.2 ps from DC, and 0.598 V and 7.5 ps right after a drive.

The sign-off's arcs check enables the cell 3 ns after a drive to the rail that the output goes to and a pull to the other rail, so the stack node still holds charge. At 1217 ps and 0.5 fF it finds 5.84 ps against the table's 12.16 ps. That item stands in signoff/pending with a reason that starts with tool:, and the comparison with runs from the disabled steady state above stands in for it.

### Disable delay

The output stack of a three-state cell is a rail device, gated by the enable, in series with a data device next to the output. The delay of `three_state_disable` runs from the enable pin's threshold until the drain current of the rail device falls below 10 % of its current while driving, with 1 kohm from the output to the rail opposite its driven level. The rail device is found from the cell's stage topology (the one device of the stages that feed the output with a terminal on the supply pin), and a cell with none or several is refused.

A definition by the output voltage does not work with this pull. A stack of two 1 um pfets (or two 0.65 um nfets) is weaker than 1 kohm, so the enabled melt_ebufn_1 holds its output only 83 mV (pull-up stack) or 173 mV (pull-down stack) away from the pull's rail. The pull would have to be about 100 kohm before the output stays within 10 % of the supply of its driven rail (1.67 V and 0.050 V at 100 kohm, ngspice operating points). At the top load of 90 fF that pull has a time constant of 9 ns, so a move of 10 % of the supply would measure the pull and the load, not the cell.

The current out of the output does not work either. When the rail device opens, the data device stays on, and the charge on the node between the two devices drains through it into the output. The output current therefore falls steeply with the rail device and then shows a shoulder, whose height as a share of the peak changes with slew and load. A fixed share of the peak crosses on the shoulder at some points and below it at others, so the delay jumps by about 3 ps along a line of slew and load, and the tables missed the bound between points (4.86 % for melt_ebufn_1 and 11.60 % for the kit's ebufn_1 at 16 x 16 points, reports/cells.md at db19d7b).

The cell has let go of the output once it no longer conducts current from its supply. The charge left on the stack node is a fixed amount that never passes the rail device, and the rail current falls once, as its gate moves, so its tables are smooth in slew and load. The 1 kohm pull keeps the output near the pull's rail, so the delay depends little on the load. The kit's ebufn_1 has hvt pfets, and its rail pfet (X3, gated by TE_B) stops conducting before TE_B reaches its threshold, so its cell_fall is negative at every slew of the table.

The disable arc has cell_rise (from low) and cell_fall (from high) tables. Its rise_transition and fall_transition are scalar zeros, because a released output moves only as the rest of its net drives it, and OpenSTA warns about a timing group without them.

## Mapping

sta/ holds a small design and a Yosys script that maps it with the MELT library (`read_liberty -lib`, `abc -liberty`). tests/yosys.test runs it, and fails on any warning, on a mapped cell that is not a MELT cell, and on a mapped netlist that differs from the design.

## Nets

Each net of nets/nets.csv is a victim wire with a parallel neighbour of the same width, at the minimum spacing of their layer (0.14 um on met1 and met2). At the minimum width (0.14 um) the lengths 25, 100, 400, 1600 and 3200 um are for the fit, and 70, 300, 1200 and 2400 um (use `verify` in nets/nets.csv) are for verification only, so the fit will not read them. Each layer also has a fit net of 1600 um at 0.28 and at 0.56 um, and met1 has verification nets of 300 and 1200 um at 0.42 um. Taps are placed every 5 um, or every length / 50 where that is longer.

nets/draw.tcl runs in Magic (`magic -dnull -noconsole` with the kit's sky130A.magicrc), one process a net in build/nets/NET/. It paints both wires, puts a port label at each near end and a plain label at each tap, and runs `extract all` and `extresist`. Magic crashes in extresist when one net carries two port labels, so each net has one. extresist also drops a label on the far edge of a wire, so the last tap sits one grid step (5 nm) inside the end, which shows as a resistance deviation of up to 0.1 % in the last segment.

| view | contents |
| --- | --- |
| NET.spice | subcircuit `NET v0 vN n0 nN` with one resistor a segment (model named by the layer, drawn `l` and `w`), ground capacitance at every tap and coupling capacitance between facing taps |
| NET.spef | the full net, unreduced: *D_NET victim and neighbour, each driven by a melt_inv_1 and loaded by one |
| NET.v | the small design that the SPEF belongs to, for OpenSTA |

Resistances come from the .res.ext file and capacitances from the .ext file. The total ground and coupling capacitance of each wire is spread over its taps by the length that each tap stands for. The nets bench of signoff/melt.toml prints, for every net, the worst deviation of a segment resistance from sheet resistance times length over width, with the sheet resistance read from the extraction style of the kit's Magic technology file, and a `[[spec]]` row a net bounds it at 2 %. A net over the bound is left out of every later step and must stand in signoff/pending as `melt:spec:resistance_deviation_NET`. The fault tests/faults/segment_width_halved.patch halves the drawn width of one segment of met1_400 and must fail that net's row.

## Direct reference

The direct reference is the transistor-level run that every later accuracy gate on segment currents compares with. decks/direct.sp puts the cell's netlist on the full extracted net. The cell drives the victim's near end, a melt_inv_1 with its input high holds the neighbour's near end low, and both far ends are loaded by a capacitor equal to the pin capacitance of melt_inv_1's input (the mean of rise and fall from its characterisation). The input is one cycle over the period T of the toggle rate: the first edge at 0.1 ns and the reverse edge T/2 later, each a straight ramp of the given slew between the slew thresholds.

Every way of switching the output is run, each in its own copy of the bench in one ngspice session a cell and net. A drive way is paired with its way back and starts with its inputs rising. An enable way is released again at T/2, and its output is held at the rail that it leaves until 50 ps before the enabling edge. melt_nand2_1 thus has three cycles, one with A and B rising together. The time step is the shorter input ramp / 160, at most 5 ps.

The figures of each victim segment come from ngspice's own `meas` over the period: MAX and MIN for the peak, RMS, and INTEG of each current direction (from `let` vectors) for the average.

| figure | definition |
| --- | --- |
| peak | the larger magnitude of MAX and MIN |
| RMS | RMS over the period |
| average | the larger of the two charges over the period, divided by T |

A point stops the step, and nothing is written, when the full input ramp exceeds T/4, when the victim's far end is not within 1 % of its rail before each edge (a released net must instead be at rest, far end within 1 % of the near end), or when a measurement is missing or not a number. config/direct.csv lists the points, all on verification nets at 0.1 ns and 100 MHz: every cell on met1_300 and met2_70, the inverters of drive 2 and more on met2_1200 and melt_inv_8 on met1_2400. The cells of drive 1 do not settle within 5 ns on met2_1200 (about 186 fF), so they have no point there. build/direct/direct.csv holds one row per cell, net, slew, way and segment.

reports/nets.md gives each net's width, segment count, total resistance and capacitance and worst resistance deviation, the per-unit-length R, ground C and coupling C of each fit width of each layer, the first-segment figures of each direct run, and a hand check of the average current against C V f. The per-unit-length figures come from the vector fit of the longest fit net at that width (melt::fit::width_models), as the surrogate takes them. Beside them stand hand figures from the kit's Magic technology file in the net's extraction style: the sheet resistance over the width, the area capacitance times the width and that plus the perimeter capacitance of both edges, between which ground C must lie, and the sidewall capacitance at the spacing. tests/width.test holds the 0.56 um fit of met1 to them, R within 0.1 %.

## Tabulated data and delay

meltcore (meltcore/, built by `make meltcore` into build/meltcore.so with -O2) is a Tcl extension on the Tcl stubs and Eigen. It holds the numerics, and data cross as Tcl lists, a complex number as {re im}. Each concern has its own source file: chain.cpp for the chain form and the logarithm, vectfit.cpp for vector fitting, the passivity check and the realisation, and line.cpp for the coupled line and the surrogate transient. commands.cpp is the command layer, which reads the arguments, converts them and builds the results. The Makefile takes the first 16 hex digits of the SHA-256 of the sha256sum lines of every source, header and meltcore/Makefile.inc, builds them into version.cpp and rebuilds the library whenever the digest changes, a source removed included. A result stored on disk can carry the digest, so that it is never read back by a library built from other sources.

| command | result |
| --- | --- |
| `meltcore::chain Y` | the chain matrix H of a 2n-port, with [V(d); I(d)] = H [V(0); I(0)], I(0) into the near end and I(d) out of the far end; ports are the near ends, then the far ends |
| `meltcore::admittance H` | Y back from H |
| `meltcore::logm FREQUENCIES HS` | U = log H over an ascending sweep, with the continued logarithm of each eigenvalue, its branch integer and the clusters at each frequency |
| `meltcore::version` | `package VERSION sources DIGEST`, the package version and the digest of the sources that the library was built from |

`melt sweep` runs one ngspice session a net (decks/sweep.sp). The four port sources (victim and neighbour, near then far end) are driven in turn with `alter`, one column of Y a run, from 1 MHz to 200 GHz at 40 points a decade, and written as build/nets/NET/NET.y4p (`# HZ Y RI R 1`).

The logarithm follows "Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data" (sections 3.1 and 3.2). Eigenvalues equal within 1e-6 form a cluster with one branch integer. The integers start at zero at the lowest frequency, each is predicted by extending its phase linearly, and equation 18 chooses among the prediction and one either side. A step that turns a phase by more than pi/2 is refused with the frequency named. A sweep is trusted up to the last frequency where the eigenvalues of H span less than 1e10, because past that the smallest are lost in the rounding of Y. This cuts the nets of 1200 um and longer below 200 GHz.

The delay is taken mode by mode, and the modes need not have equal delays. The two eigenvalues of a mode are each other's negatives within 1e-6 of their magnitude at the top frequency. A mode has a delay only where the phase of its eigenvalues over angular frequency is constant within 5 % over the top decade of the trusted band and above 1 ps, and the delay is read at the top frequency, where loss adds least to the phase. A mode without a delay is named with its reason. The time of flight is the slowest mode's delay when every mode has one, and zero otherwise, and U_D is then zero. Every RC net comes out with none. U(s) / d of the lengths of one layer and width must agree within 1 % of the largest entry (the fit bench and its `[[spec]]` rows). Nets of another width, spacing or neighbour width are never compared with each other. The figure of the least width keeps the layer's name (per_unit_length_disagreement_pct_met1), and a wider one takes the width in hundredths of a micron (per_unit_length_disagreement_pct_met1_w042). A width with one net has no other length to agree with, so the bench prints a line that says so in place of a figure, and nothing is bound there. Two lengths are compared up to the lower of their trusted bands and of the frequencies where |gamma| times their section length reaches 0.25. Past that a ladder of 50 sections no longer stands for the line, and the disagreement grows as about (gamma D)^2 / 10.

The lossless check uses the modal-decomposition deck of "A Configuration-Oriented SPICE Model for Multiconductor Transmission Lines with Homogeneous Dielectrics" (section V, Table III). tests/fixtures/copy_peer.sh copied it from the reference's scan into tests/fixtures/modal_peer.cir, and tests/fixtures/modal_peer.patch mends it, each hunk with its reason: run-together node numbers, the letters I and l read for the digit 1, the run-together PULSE values (read as the seven values 0 1 0 12.5 12.5 7.5 1000) and times in nanoseconds, scaled to seconds. Its four ports (nodes 2, 17, 9 and 10) are swept from 4 MHz to 1 GHz in steps of 4 MHz, under 1/(8 tau), and the lossless bench prints the time of flight that the fit finds, bound to 15.58 ns within 0.1 %. The fault tests/faults/branch_integers_zero.patch makes meltcore return principal logarithms and must fail that row.

reports/fit.md gives the time of flight, the per-unit-length R and C of each net against sheet resistance over width and the extracted capacitance per length, the trusted band of each net, the worst disagreement of each layer and width, each net's fit, section count, passivity margin, playback error and SPEF section count, the lossless macromodel against the peer with its CPU time beside the conventional fit, and the branch integers at the top of the band of met1_3200.

## Reduced nets

`melt reduce` writes each kept net as a pi ladder of positive elements for OpenSTA (build/nets/NET/NET_reduced.spef, with the design of NET.v). Its per-unit-length resistance, ground and coupling capacitance come from the vector fit of the net (the series block at s = 0 and the slope of the shunt block there, over the length), and the neighbour's must equal the victim's within 0.1 %. The section count is the least (at most 64) whose far-end Elmore delay and second moment of the victim agree within 1 % with those of the line, taken as the extrapolated limit of ladders of 512 and 1024 sections. The victim is driven at its near end by an ideal source, the neighbour's near end is grounded and each far end is loaded by the pin capacitance of melt_inv_1. A pi ladder gives the line's Elmore delay at any count, so the second moment sets it, at 4 or 5 sections. The totals of R and C must equal those of the extracted net within 1 %, and every element is read back from the written SPEF and must be positive.

## Vector fit, passivity and the macromodel

`meltcore::vectfit` fits a matrix function with common poles by relaxed pole relocation (real poles and complex pairs, a constant and a proportional term). Relocation stops when no pole within ten times the top of the band moves by more than 1e-6 of its magnitude, at most 20 times, and the best fit seen is kept. A fit that has not stopped within the count is reported as not converged and is not taken.

`melt::fit::fit_remainder` fits U_F(s) = U(s) - s U_D in the form of equation 20 of "Delay extraction-based passive macromodeling techniques for transmission line type interconnects characterized by tabulated multiport data". The series block (upper right) and the shunt block (lower left) are fitted apart, each with its own common poles, and the diagonal blocks of the model are zero. Each block takes the lowest order of 0 to 12 poles whose worst error, over that block's largest entry of U at each frequency, is under 0.5 %. This is the error relative to the largest entry of U once U is taken in the units of its own line impedance (the similarity diag(I, z I), which keeps the eigenvalues), so that the shunt block, some 1e12 times smaller in siemens than the series block in ohms, counts as much. The diagonal blocks of U count in the error over the geometric mean of the two. U_D keeps only its off-diagonal blocks, each made symmetric.

Each block is then made positive real as -U (section 4 of the same paper). Residues, D and E are made symmetric, and the negative eigenvalues of D, E and each real pole's residue are set to zero. A block that needs a complex pair is refused, because this correction does not cover one. The error is taken again after the correction. The fit of an RC net runs up to the frequency where |gamma| times the extraction's section length reaches 0.2 (within the trusted band). Above it the extracted ladder departs from the line by more than about 0.4 %, and its shunt block has a real part of the sign that no passive line has. The nearest positive-real fit of the whole trusted band of met1_3200 then misses by 0.58 %. Every net comes out at order 0 in both blocks.

`melt::fit::passivity` checks the cascade of m sections, each e^(s U_D / 2m) around the [1/1] Pade approximant of e^(U_F / m), from a tenth of the lowest to ten times the highest trusted frequency at ten times the density of the data. The least eigenvalue of the Hermitian part of Y over the largest singular value of Y may not lie below -1e-9, and neither may the least eigenvalue of each block matrix over its largest. The second part is needed because a check on the imaginary axis alone passes a series block with a negative proportional term (a negative inductance), whose Y has a pole in the right half plane. Such a model ran away in playback before the correction was added.

`melt macro [NET...]` writes each kept net's macromodel as build/nets/NET/NET_macro.spice, a subcircuit with the ports of NET.spice (v0, vN, n0, nN) for ngspice only. Each section realises the nodal admittance of the Pade approximant: the series block between the ends of each wire (resistors, CCVS for mutual terms, and auxiliary state nodes for proportional terms and poles), and the shunt block as Y/2 to ground at each end with -Y/4 across the section, so each wire carries a negative capacitance across its series resistance. A delay part e^(s U_D / 2m) is realised by the modes of the lossless section (`meltcore::modes`), one T element a mode between controlled sources, each with its own delay. A model with a delay part carries the proportional terms of its fit in U_D, so that the T elements realise them and no section holds a lumped capacitance or inductance (see Lossy line). s E and s U_D are terms of one kind, so U is unchanged, and a net without delay keeps them in its sections. Every written subcircuit is swept in ngspice AC from 1 MHz to 10 GHz and its Y must equal the model's within 1e-6 of the largest entry.

m is the least count from 1 up to 16 whose cascade passes the passivity check and whose playbacks are all within the bound. A playback (melt/playback.tcl, decks/playback.sp) drives the macromodel and the full extracted net in turn with one cell at one input slew, both edges in one transient with 20 ns to settle after each, the neighbour's near end held low by melt_inv_1 and both far ends loaded by melt_inv_1's input. The playbacks of every net are melt_inv_4 at 100 ps and at 10 ps, and melt_inv_8, the strongest driver, at each of the seven slews of the characterisation's starting grid (10 ps to 1.5 ns). Far-end delay and slew must agree within 5 % or 2 ps, whichever is larger. A playback that fails fails its m alone, and the search goes on to the next passive m. build/nets/macro.csv holds each net's orders, error, m, margins, its worst playback with the case, and the error of each playback. The fit bench prints the margin and the playback errors of melt_inv_4 at 100 ps and of melt_inv_8 and melt_inv_4 at 10 ps of every net, each bound by a `[[spec]]` row.

The playback's time step is the shorter input ramp / 16, at most 5 ps. In the run outside CI below, halving it moved the worst error of melt_inv_8 at 10 ps and at 122 ps on no net by more than 0.0012 of the allowance, and tests/playback.test (`step-half`) holds the hardest playback, melt_inv_8 at 10 ps on met1_w028_1600, to 0.05 of the allowance at half the step.

One or two sections of an RC line of 1200 um or longer are too coarse for the far-end edge of a strong driver at a fast slew: melt_inv_8 at 122 ps missed on met1_w028_1600 at m = 1 by 3.45 times the allowance, and at 10 ps on met2_2400 at m = 2 by 1.52 times. The nets of 1200 um and longer now take m = 2 or 3, and the shorter ones m = 1 (reports/fit.md). A run outside CI played every kept net back at these m with every cell of the library at every slew of the starting grid, 1176 pairs of transients with the step above, on the macromodels that `melt macro` wrote at dd9e331 (a Tcl script over melt::playback::measure_each, not kept). No figure missed. The worst is melt_inv_8 at 10 ps on met2_1200, 0.990 of the allowance (fall slew, 132.4 ps against 139.2 ps), and every other cell's worst lies at 10 ps as well: melt_inv_4 0.639, melt_inv_2 0.402, melt_inv_1 0.265, melt_buf_1 0.213, melt_nand2_1 0.156 and melt_ebufn_1 0.144. melt_ebufn_1 on the 3200 um nets, and on the 2400 um nets at 1.5 ns, does not settle within 1 % of the rail in 20 ns; those 16 pairs were run with 40 ns to settle.

On the lossless peer the same fit gives order 0 and a delay part alone. `melt macro` with no net named also writes build/lossless/modal_peer_macro.spice and plays it back against the mended peer deck (melt/lossless.tcl, decks/peer.sp), with the peer's source and terminations and the same fixed time step. Its node voltages must agree within 5e-4 of the source step (review row R4), and its T elements must give the time of flight within 0.1 % of 15.58 ns. For the comparison of Tables 1 and 2 of the paper, the peer's Y is also fitted directly, without delay extraction, at 10, 20, 40, 60, 80, 100 and 120 poles until one order is within 0.5 %. The orders above the last of these that missed are then fitted one pole at a time, because the error does not fall steadily with the order, and the first within the bound is realised with VCCS and state nodes and played back the same way. Both transients run on the KLU solver, because Sparse 1.3 factors the rational model almost dense and would make the comparison one of solvers. They are written on the output grid by `linearize` after the run.

Every playback transient (decks/playback.sp, decks/peer.sp) stops at ten accepted time points for each step of its output grid (`stop after`), and a run stopped there fails with its job named, so that a crawl ends (review row T5). ngspice 45 takes no delmin option. It sets the least step to 1e-11 of the largest at every transient, 5e-22 s on the peer's grid, which a crawl at steps of some 0.1 ps never meets. The benches with T elements count breakpoints closer than a tenth of the step as one (`.options minbreak`, see Lossy line). A deck of one's own that runs a macromodel with a delay part must set `.options minbreak` to a tenth of its largest step as well, because ngspice can otherwise stall at the breakpoints of the T elements; the header comment of each such macromodel says so.

### Lossy line

tests/cases/lossy_line.txt is a coupled line of two conductors over ground, 0.8 m long, with these matrices per unit length:

| matrix | self | mutual |
| --- | --- | --- |
| R | 40 ohm/m | 0 |
| L | 400 nH/m | 120 nH/m |
| G | 1 mS/m | 0 |
| C (Maxwell) | 110 pF/m | -25 pF/m |

The even mode has (L11 + L12)(C11 + C12) and the odd mode (L11 - L12)(C11 - C12), so the delays d sqrt(lambda) over the eigenvalues of L C are 5.31865 and 4.91854 ns, 8.1 % apart (melt::lossy::hand_delays). Its reference is a ladder of 2000 symmetric pi sections with coupled inductors (melt::lossy::ladder), swept in ngspice from 5 MHz to 2 GHz in 5 MHz steps into build/lossy/lossy_line.y4p. The bench drives conductor 1 through 50 ohm with a 1 V pulse of 0.25 ns ramps and terminates the other three ends in 50 ohm, at an output grid and largest step of 10 ps to 70 ns. Delay runs from the source's middle to the far end's, and slew from 10 to 90 % of the reference's settled swing, which must move less than 1 % of itself in the last nanosecond before each level. Both edges must agree within 5 % or 2 ps, and the worst node difference over the four ports is reported as a share of the source step.

The delays, fit, least m, margin and playback at m = 1 are those of `melt lossy` at commit 8430b24, as reports/fit.md gives them. The figures at m = 2 and the CPU times on the left came from runs of melt::lossy::playback on the same data on the branch before that commit.

| figure | value |
| --- | --- |
| modal delays from the data | 4.91880 and 5.31891 ns, 0.0054 and 0.0050 % over the hand calculation |
| fit | order 0 in both blocks, 0.053 % of U |
| least m | 1, passivity margin 3.4e-4 |
| playback at m = 1 | 0.035 of the allowance (rise delay), worst node difference 5.1 % of the step at the driven near end |
| playback at m = 2 | 0.179 of the allowance (rise slew), worst node difference 2.7 % |
| CPU of the transient | 0.24 s for the macromodel against 97 s for the ladder (0.30 s against 117 s in the run of reports/fit.md) |

The ladder's own error is well inside the bound. Ladders of 1000 and 2000 sections differ by 0.043 of the allowance, and of 2000 and 4000 sections by 0.013 (node difference 0.38 and 0.12 % of the step), about a third for each doubling. The modal delays of the data of 4000 sections are 0.0024 and 0.0015 % over the hand calculation. The ladder at 5 ps moves the slew by 0.5 % (0.10 of the allowance).

At review the macromodel of such a line stalled at m = 1, and ngspice gave up with 'timestep too small' at higher m. Both came from the breakpoints of the T elements, and the stall also from the section between them, and the realisation now mends both.

- In a cascade of T elements the breakpoints crowd together. A T element sets a breakpoint one delay after the point before each change of slope, and ngspice steps a tenth of the gap after a breakpoint, so a pair of breakpoints one step apart comes out of the next T element as a pair a tenth of that apart. On the data of 4000 sections with the shunt term below left out, the steps at m = 8 had fallen to 3e-21 s within 4 ns, near the floor of 1e-22 s, and with the term joined to U_D, m = 5 to 8 still stopped at the limit of 70000 points. Breakpoints closer than a tenth of the step now count as one.
- The fit leaves a shunt proportional term of some 0.02 % of the line's capacitance, the ladder's dispersion. Lumped, it stood as C / 2m to ground at each end of the section and -C / 4m across the series resistance, with no capacitance of the difference of the two ends. Beside the tens of ohms of the T ports this made nodes of a fraction of a picosecond, on which the trapezoidal rule rang after every breakpoint, and the ringing set new breakpoints. With the 5 fF that the data of 4000 sections give and no merging of breakpoints, m = 1 crawled at steps of 0.2 to 0.6 ps and stops at the limit of 70000 points near 22.6 ns (`built-crawl`, tests/lossy.test). With the 20 fF of 2000 sections it ran in 15020 points. With breakpoints merged the lumped term runs at every m, but takes up to 48653 points and two to three times the CPU time. The term now joins U_D.

Every m from 1 to 16 passes the passivity check, runs with at most 27025 accepted points against the 70000 allowed and plays back within 0.37 of the allowance, in 0.24 s of CPU at m = 1 and 9.4 s at m = 16.

The Lie product of m sections has a resonance of its lumped loss near m / (2 tau), about m x 97 MHz here. The cascade's Y misses the data by up to 3.7 times at m = 1 (at 100 MHz) and by 4.2 % at m = 32 over the band (0.6 % up to 500 MHz), so the far-end edges, carried by the T elements, pass at m = 1 while the node difference shows the ripple.

## Driver models

`melt drivers` builds one model for each way of switching a cell's output (melt::direct::cycles), both inputs of melt_nand2_1 together included, from three ngspice sessions a cell. The output current I(v_g, v_out) comes from one nested DC sweep, with v_g and v_out from 0.9 V below ground to 0.9 V above the supply in 0.05 V steps, because a neighbour switching the other way pushes a quiet driver's output some 0.6 V past its rail. v_g is the switching input of the inverters, the cells of one stage. On the same grid, one AC analysis at each point (at 10 MHz, far below the corner of the devices' 50 ohm body network) gives two capacitance tables: c_gate, the imaginary part of the output current with the gate swinging over the angular frequency, and c_node, the same with the output swinging, taken as a capacitance into the cell. The current into the net is

I(v_g, v_out) + c_gate(v_g, v_out) dv_g/dt - c_node(v_g, v_out) dv_out/dt

which is the quasi-static device model of a stage whose gate is forced. A model is refused where c_node is not positive with both voltages within the rails. Two transients at 2 fF and 100 fF and 100 ps check the model: the residual is the root of the summed squared error of that current against C_L dv_out/dt over the summed squared C_L dv_out/dt (0.0011 on melt_inv_1 and 0.0023 on melt_inv_8, reports/em.md).

melt_buf_1, melt_nand2_1 and melt_ebufn_1 carry their internal nodes as states instead (melt::driver::node_models), because a model over one input holds neither the charge of the node between series devices nor the separate timing of each device of a stack, and the output of melt_buf_1 pulls its own gate back through the gate-drain capacitance of its output stage. The cell is cut into stages, each a group of devices joined by their channels through internal nodes, so that melt_buf_1 has its first inverter over A and the inner node and one stage for each output device, melt_nand2_1 has its nfet stack over A, B, the stack node and Y and one stage for each pfet, and melt_ebufn_1 has its two inverters and its two output stacks, each stack over its two gates, its stack node and Z. A stage of more than four axes is refused. One ngspice session a cell sweeps every stage in turn: `dc` over its last two axes and `alter` of the others around it, each fed node forced through a sense source. Pins run from ground to the supply, internal nodes from 0.3 V below ground to 0.3 V above the supply and the output from 0.9 V past each rail, in 0.15 V steps on a stage of more than two axes and 0.05 V steps otherwise. A second session gives each stage's capacitance tables over the same ranges in 0.3 V and 0.1 V steps: one copy of the stage for each axis, that axis swinging in it, and at each point one AC analysis, whose current at each node that is an axis of the stage, in the copy of each axis, gives the table of that node through that axis. A node thus sees the gates of the devices of other stages that it drives, as the data node of melt_ebufn_1 sees both output stacks. Every row of both sessions is checked against the grid point that it must hold, and a row cut short, garbled or off its point fails with the session and stage named. The two transients at 2 fF and 100 fF check the balance of each node, and reports/em.md gives each stage table's axes, points and sweep time and the residual of each node. With constant capacitance branches fitted to those transients in place of the tables, melt_nand2_1's peak came out 4 % low at 10 ps on met1_25 (0.83 of the allowance, `melt em` on this release's em points).

meltcore holds a driver in one of two forms. The table form written by `melt drivers` (gates, outputs, table, c_gate, c_node) stands for the stage form with pin `gate`, node `out`, one stage over {gate out} that feeds out and holds the tables of out through gate (-c_gate) and through out (c_node). The table form also takes the constants c_out and c_miller in place of the two tables, for the branches {out 0 C_out} and {out gate C_m}, where C_out may be negative as long as C_out + C_m is positive. The stage form carries the internal nodes of a cell as states:

| key | value |
| --- | --- |
| pins | the inputs, whose voltages the waves of each call give |
| nodes | the states, the first of them the output that meets the net |
| stages | a list of dictionaries, each with axes (1 to 6 names of pins or nodes), grids (one ascending grid of at least two points an axis), currents (pairs of a node and its table, none for a stage of capacitances alone) and capacitance_tables (an optional list of {node voltage table}, the voltage a pin or node) |
| capacitances | a list of branches {a b C}, each end a pin, a node or 0 for ground, at least one end a node, and C in farads at least zero; {a b C a} enters the balance of node a alone |

A table holds the current in amperes that the stage delivers into its node at every point of the product of the grids, the last axis varying fastest. It is interpolated multilinearly and held linear past the grid from the edge cell, and the currents of every stage that feeds a node add. A capacitance table, on the same grids, holds the current that leaves its node for each volt a second of its voltage. The capacitive current leaving a node is the sum over its tables of the table times the slope of its voltage, and over its branches of C times the slope of the node less that of the other end, where a pin's slope comes from its wave and that of ground is zero. At the output the stage currents less the capacitive current flow into the net, and at an internal node they balance. Every node must be fed by a stage, be an axis of one and have a positive total capacitance or a table through itself.

The operating point starts with a bisection of each node's net current over the widest grid of that node, the other voltages held, swept over the nodes in order until no node moves by more than 1e-6 V in a sweep. A node that still moves after the last sweep allowed fails the call with its name and its last move, because Newton from an unsettled start can miss the balance. The limit is the Tcl variable `meltcore::sweeps`, which the library sets to 200 when it loads unless the variable exists already, and which the tests lower to reach it in a few sweeps. Newton then solves all of them together to 1e-12 V. Only the sign of a current counts in the bisection, so a node that only leakage reaches is still placed where it balances, and a node whose net current keeps one sign over its whole grid fails with its name. The output of a driver of one pin and one node starts instead at the rail that the first pin voltage chooses and is left out of the bisection, which keeps the figures of the table form the same to the last bit. In the transient, each Newton step solves the two near ends and the internal nodes of both drivers together, by a dense LU when there are internal nodes. When both drivers have the shape of the table form (one pin, one node and one stage over the pin and the output, with the two tables of out on its grids or none), each step solves the two near ends alone, faster and in the same order of operations as the general step, so the figures are the same.

## Surrogate and EM tables

A net is a line of its layer, width and spacing. At each fit width of a layer the line is the per-unit-length R and capacitance matrix of the vector fit of the longest fit net of that width. Between two fit widths the conductance per um (the inverse of the R matrix) and the capacitance matrix are interpolated linearly in width, because the resistance goes as one over the width and would come out 12.5 % high in the middle of the interval from 0.28 to 0.56 um. A width outside the fit widths, or a net whose neighbour has another width, is refused with the net named. For a length, the near-end admittance of victim and neighbour and the current of each victim segment (at the middle of each segment that the extraction would draw) over the near-end voltages come from the waves of the coupled line with each far end loaded by melt_inv_1's pin, and are fitted with common poles from 1 MHz to 1 THz within 0.1 % of the largest entry (`meltcore::line`, `meltcore::vectfit`), at the lowest order from one pole up that converges. A short wide line needs few poles, and the poles of a larger order never settle there (met1 at 0.56 um and 25 um: an error of 2.4e-9 at four poles, unconverged, and 7.5e-9 at three, converged). `meltcore::surrogate` integrates both driver models into the near ends by variable-step BDF2 and gives each segment's peak, RMS and average over one cycle (the larger charge of either direction over the period). Each half cycle takes 2000 time points. They hold every corner of the input ramps (each edge and the end of each ramp), and the step after a corner takes backward Euler, because a BDF2 step that reaches back across the corner puts half the jump of the Miller current on top of the next point. The ramps take even steps of 1/640 of the shorter ramp, and at most 2 ps, because a slow edge that turns on a stack does so within picoseconds. The rest of the half grows geometrically from that step. Off the corners, the peak of melt_inv_8's first segment on met1_25 at 10 ps moved between 1236 and 1275 uA as the count went from 1500 to 12000 steps, against 1202 uA in the direct run; on them it gives 1206 uA (`melt em` on this release's em points). Over the table-entry run below, halving every step (4000 points, 1/1280 of the ramp, at most 1 ps) on the same models moved no peak by more than 0.19 of its allowance (melt_nand2_1, A and B rising at 10 ps on 25 um of met1 at 0.28 um), no RMS by more than 0.004 and no average by more than 0.001. The peak converges at first order, because the multilinear tables make the currents kinked and their maximum often lies at a kink between two time points. The trapezoidal rule was tried first and rings where a slope jumps, which split charge into both directions and moved the average of melt_inv_1 on 25 um by up to 26 % between neighbouring slews. The neighbour is held low by melt_inv_1's model (quiet) or switches the other way at the same slew (opposite). A point whose victim far end does not settle within 1 % of the supply by the middle and end of the cycle has no figures.

A network and the driver models can be parsed once and kept in the interpreter under a name, which later calls of `meltcore::surrogate` give in place of the dictionary. The figures are the same either way.

| command | result |
| --- | --- |
| `meltcore::keep network NAME VALUE` | parses the network dictionary VALUE (D, E, poles, residues and the optional far observer) and keeps it under NAME, in place of what NAME held; returns NAME |
| `meltcore::keep driver NAME VALUE` | the same for a driver model in either form, which may hold no wave, waves or initial voltage |
| `meltcore::forget ?NAME ...?` | drops the items named, or every kept item when none is named; an unknown name fails and nothing is dropped |
| `meltcore::surrogate NETWORK DRIVERS TIMES FROM TO ?KEEP? ?BREAKS?` | NETWORK is a dictionary or the name of a kept network, and each of the two drivers a whole dictionary or `model NAME`, with `wave W` for a driver of one pin or `waves {PIN W ...}` for any driver, and `initial V` to hold the output at V at the operating point. With KEEP true, `voltages` gives at each time point the two near ends, then the internal nodes of the victim's driver, then those of the neighbour's. BREAKS lists the corners of the waves, each a time point within 1e-9 of the span, and the step after each takes backward Euler; a corner off the time points fails |
| `meltcore::driver_currents DRIVER SAMPLES ?SLOPES?` | DRIVER is the name of a kept driver or a whole model, and each sample holds one voltage a pin, then one a node, in the model's order. The result holds one list a sample, of the stage currents summed into each node in node order. With SLOPES true, each sample gives `currents LIST slopes ROWS` instead, where ROWS holds for each node the derivative of its current over every pin and node |
| `meltcore::driver_drawn DRIVER SAMPLES RATES` | the current that the capacitance tables and branches draw out of each node, one list a sample, at the voltages of each sample and the slopes (V/s) of its entry of RATES, in the same order |

NAME must be one list element, because a dictionary always has an even count and so cannot be taken for a name. A value that does not parse fails at `meltcore::keep` with the message that `meltcore::surrogate` gives for it, and the item kept earlier under that name stays. An unknown name fails with its kind and name.

`melt em` keeps each network and each driver model of a cycle in meltcore for the run, and makes the time points of a cycle (by its ramps, half period and step counts) and the input ramps of each cycle and slew once. Each line fit is kept on disk as build/lines/DIGEST.fit, named by the SHA-256 digest of everything that the fit reads.

| input of the digest | from |
| --- | --- |
| per-unit-length R and capacitance matrix, width and spacing | the line model of the net's width |
| length and the position of every segment | the point |
| both far-end loads | the receiver's pin, plus the lumped load |
| band, points a decade, orders, bound, relocations and the floor of the far-end fit | melt::surrogate |
| version and source digest | `meltcore::version` |

The file holds the inputs and the fit between a first and a last line that name the digest. A file cut short, or one that holds other inputs than its name, stops the step with its path, and must be deleted to fit that line again.

`melt em` writes build/em/CELL.csv over the seven slews of the characterisation grid whose full ramp fits in a quarter of the 100 MHz period, each fit width of each layer (0.14, 0.28 and 0.56 um), the fit lengths of the layer at every width, and the lumped case: the 25 um line with the rest of a total load at its far end, for seven loads from 10 fF to the cell's top load. The far end carries melt_inv_1's pin and the rest of the total load, and the total counts the wire's own ground and coupling capacitance but not that pin. Each figure is the worst over every way of switching and both neighbour stimuli, with the case that gave it. A point that does not settle has no figures, and build/em/settling.csv gives, for each cell, layer and width, the longest length and the largest lumped load at which every slew settles, and every shorter length and smaller load too.

The em bench compares the surrogate with the direct transistor runs of config/em_points.csv (`melt em direct`), at the verification lengths 70, 300 and 1200 um and the slews 0.07 and 0.35 ns, which lie between the grid's, with the neighbour quiet and opposite, and on the lumped case at 20, 50 and 150 fF. melt_inv_1 and melt_inv_8 also have points on met1 at 0.42 um, between the fit widths, on 300 um at 100 MHz and on 1200 um at 50 MHz. Drive-1 cells on 1200 um and longer do not settle at 100 MHz and have no points there at that rate. On met1_w042_1200 at 100 MHz the far end of melt_inv_1 and the opposite neighbour of melt_inv_8, which melt_inv_1 drives, came only to 1.782 and 1.755 V of 1.8 V by the end of their half cycles. Beside these points the list holds entries of the tables themselves where the driver's first picoseconds set the peak: every cell on met1_25 at 10 ps and with 10 fF lumped there at 10 ps, with the neighbour quiet and opposite, and melt_inv_8 on met1_25 at 23 ps. The line models never read met1_25, whose own extraction carries these runs. The fits never see these points, but the design did: the driver table's range past the rails and the BDF2 rule came from misses on them, and the capacitance tables, the stage model of melt_buf_1 and the time points at the ramp corners from misses at the table entries. The error of each figure is |surrogate - direct| over max(5 % of direct, 2 uA), and the bench's three `[[spec]]` rows bound the worst over every cell that the tables keep at 1. A cell that misses is left out of the tables and stands in signoff/pending as em:melt:CELL with its measured error; the bench fails for a cell that misses, or has no direct points, without such a row. The fault tests/faults/rms_as_mean.patch computes RMS as the mean of |i| and must fail the RMS row; its copy runs `melt em compare`, because the tables are not what the bench reads.

The tables were also compared entry by entry with direct runs outside CI, in a copy of the build at commit 7b42021 with 12 more verification nets of met1 and met2 at 0.28 and 0.56 um and 25, 100 and 400 um: every cell at every slew of the tables (1.4999 ns for the top slew of 1.5 ns, whose full ramp the direct reference finds one rounding past a quarter period) on the 25, 100 and 400 um nets of each width (25 and 100 um for melt_ebufn_1, whose settling bound is 100 um) and on met1_25 with six lumped loads up to the cell's settling bound, neighbour quiet and opposite, 2268 points and 199080 figures in all. One figure misses: melt_ebufn_1's peak in segment 17 of met2_w056_100 with A rising at 10 ps and the neighbour opposite, 45.51 uA against 43.27 uA (1.036 of its allowance, on the safe side for a current limit). The next worst are melt_nand2_1's peak at 0.987 and melt_buf_1's at 0.628, RMS 0.122 and average 0.014. The same run on the models and time points of commit a3d1a10 missed at 1135 figures, every cell among them, and at worst by 2.06 of the allowance. reports/em.md gives the worst error of each cell, layer and stimulus, the worst error by width, the settling bounds, histograms of the errors and the speed of the surrogate against the direct runs.
