# MELT

MELT characterises small sky130 cells for wire reliability. For each cell it will predict the current in every segment of the nets that the cell drives, and the largest load the cell may drive within the current-density limits of each metal layer, from a few ngspice runs instead of one transistor-level transient for every slew, length and net. The result is a Liberty file with NLDM timing, max_capacitance and max_transition, read by OpenSTA and Yosys.

This release characterises the cells of cells/ (the inverters melt_inv_1, melt_inv_2, melt_inv_4 and melt_inv_8, the buffer melt_buf_1, the NAND2 melt_nand2_1 and the three-state buffer melt_ebufn_1) and writes their Liberty library and Verilog models. melt_buf_1 is there for logic mapping, because ABC refuses a library of fewer than three kinds of cell and does not count a three-state cell. The nets, the fit, the surrogate, the current-density limits and the lossless check are not built yet. Each of them stands in signoff/pending, the list of figures not met yet, which CI prints.

## Use

On a machine of this kind (Debian 13 with ngspice, OpenSTA, Yosys, Magic, signoff and sky130A in `$PDK_ROOT`):

| command | result |
| --- | --- |
| `make` | characterises the cells of config/cells.csv and leaves build/lib/melt_tt_025C_1v80.lib |
| `make check` | the above and the validation library, then the unit tests (tests/all.tcl), `signoff run` on signoff/melt.toml and signoff/kit.toml, and build/reports/cells.md |

`.ci/run` installs the Debian packages that the project uses (tcl, tcl-dev, tcllib, libeigen3-dev, g++, make, rsync), checks that tclsh, ngspice, sta, yosys, magic and signoff are on PATH, and runs `make check`.

The command line is `bin/melt`:

| command | what it does |
| --- | --- |
| `melt char CELL...` | characterises the cells (all of config/cells.csv when none is named) into build/char/ |
| `melt lib` | writes build/lib/melt_tt_025C_1v80.lib and build/verilog/CELL.v |
| `melt kit` | characterises the kit cells of config/kit_cells.csv and writes the validation library build/lib/melt_kit_tt_025C_1v80.lib |
| `melt report` | writes build/reports/cells.md from the characterisation and the sign-off run of signoff/kit.toml |
| `melt jobs cells [CELL...]` | prints the ngspice commands of the next round of the cells step, one a line, for GNU parallel or a Slurm array on machines that share build/; `melt char` then reads their logs |

`MELT_JOBS` sets how many ngspice sessions run at once (default: the number of cores). Each session runs one thread in its own folder, build/run/JOB/.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. signoff/melt.toml configures it for the MELT library and signoff/kit.toml for the validation library. Both include signoff/melt.limits.toml, an equal copy of the specification's locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The validation library holds six cells of the kit (sky130_fd_sc_hd__inv_1, inv_2, inv_4, inv_8, nand2_1 and ebufn_1), characterised by the same code from the kit's own netlists. It is never shipped. The sign-off compares its delay and slew tables with the kit's shipped tables, and the median error must be at most 25 % for these netlists without parasitics. This gate is never put on the pending list.

## Characterisation

Every number comes from MELT's own ngspice runs with the kit's device models (libs.tech/combined/sky130.lib.spice, section tt), loaded once per session. The points of a session are looped inside it with `alterparam`, `reset` and `alter`. A failed run or a missing measurement stops the step and names the job, the point and the log, and no value is written for it.

The input is a straight ramp whose time between the slew thresholds is the slew. Thresholds, units, the slew derate and the operating conditions are read from the header of the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty file and written unchanged into the MELT header. No table or cell group of that file is read.

| item | rule |
| --- | --- |
| slew axis | 7 geometric points from 10 ps to 1.5 ns |
| load axis | 7 geometric points from 0.5 fF to the load at which the slower output transition at 10 ps reaches default_max_transition |
| refinement | the geometric midpoint of every interval of each axis is simulated at the points of the other axis; every interval whose error exceeds 2.5 % or 1 ps gains its midpoint, the worst first, up to 16 points an axis |
| left out | a cell whose tables still miss is left out of the library, and `melt lib` stops unless signoff/pending lists it |
| arcs | one per input, at the side state that lets it switch the output; a cell in which an input does so at more than one side state is refused |
| three-state arcs | `three_state_enable` from the enable pin with the output starting at the other rail, and `three_state_disable` until the current out of the output falls below 10 % of its peak into 1 kohm to the opposite rail |
| pin capacitance | charge over swing at the middle grid point, rise and fall apart |
| three-state output | charge over swing with the driver off, at the middle slew of the starting grid |
| ways of switching | every change of the inputs, one or several at once, that drives the output to the other level, enables included; written with each cell for the current figures |
| max_capacitance | the top of the load axis, until the current-density limits are built |
| area | gate area, the sum of W x L over the devices, because the cells have no layout yet |
| Verilog | cells/CELL.v, written by `melt lib`; each path delay is the entry at the middle grid point of its table, and a three-state path carries the enable and disable delays |

reports/cells.md gives the grid sizes, the worst error between points and the ngspice sessions of each cell, the ways of switching each output, and the kit median error of the validation library with a histogram of its errors. liberty/melt_tt_025C_1v80.lib is the committed sample of the library, held equal to the one just built by a `[[rebuilt]]` entry of the sign-off.

## Mapping

sta/ holds a small design and a Yosys script that maps it with the MELT library (`read_liberty -lib`, `abc -liberty`). tests/yosys.test runs it, and fails on any warning, on a mapped cell that is not a MELT cell, and on a mapped netlist that differs from the design.
