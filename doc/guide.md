# User guide

odpad_ivwatch turns a kit's transistor netlist of an I/O pad into the I-V tables and the [Ramp] of an IBIS model and proves them by simulation. You run one extraction for a pad, which simulates every corner in its own libngspice session. The written file is read back by two parsers. signoff then plays each corner's column of the model back against the same netlist at pad voltages that no sweep used, and simulates the ramp edges and C_comp again to compare them with the file.

## Flow

| step | module | reads | writes |
| --- | --- | --- | --- |
| corners | corners.py | the pad file and the kit's Liberty headers | one corner per IBIS column |
| netlist | netlist.py | the kit's SPICE netlist and netlist.toml | build/netlist/CELL.spice |
| sweep | session.py, sweep.py, decks/pad.spice | pad file, corner, prepared netlist | raw curves, cached in build/raw/ |
| subtract | subtract.py | raw curves | per-corner tables, the piecewise tables and where the two paths differ |
| structures | structures.py | three-state curves | the fitted conductance of every corner and the verdict |
| sensitivity | sensitivity.py | netlist.toml, varied three-state sweeps | how far [GND Clamp] moves with the substituted device scaled |
| assemble | tables.py | per-corner tables | typ/min/max tables on one voltage axis |
| transients | transient.py, decks/pad.spice | pad file, corner, prepared netlist | both ramp edges and the charge ramp, cached in build/raw/ |
| ramp | ramp.py | transients, tables | [Ramp], the fixture ends, C_comp by charge |
| write | ibis/assemble.py, ibis/write.py | tables, ramp, C_comp, pad file | build/ibis/CELL.ibs, CELL.report.json and CELL.written.json |
| summary | summary.py | per-corner tables, rows, inputs | build/summary/CELL/CORNER.json |
| regress | regress.py | build/summary/CELL/, tests/cases/CELL/ | every moved value and every changed input |
| read back | ibis/parse.py, ibis/peer.py | .ibs, CELL.written.json | refusals with their line, the peer's complaints, differences |
| playback | playback.py, benches/playback.py, decks/playback_*.spice | .ibs, raw curves, netlist | the four figures and the miss list |
| ramp check | ramp_check.py, benches/ramp.py | .ibs, netlist | rate, end and C_comp figures |
| misses | misses.py | playback run folders, raw curves | every miss with its cause, reports/playback_misses.md |
| plots | plots.py | .ibs, raw curves, playback run folders | PNG plots in build/plots/CELL/ |

The prepared netlist holds only the 95 subcircuits that gpiov2 uses. netlist.toml lists its one substitution with the reason. signoff simulates that same file (library key `schematic`). A pad file may instead name its own netlist (`netlist`, beside the pad file) and set `models = "own"` when that netlist carries its own device models, so that no kit library is loaded. The two termination test pads below do this.

## Corners

The columns come from the Liberty files that the pad file names. Their supplies and temperature are read from each header (voltage_map and nom_temperature) when the extraction runs.

| IBIS column | process | Liberty file | VCCD | VDDIO = Vcc | temperature |
| --- | --- | --- | --- | --- | --- |
| typ | tt | sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib | 1.80 V | 3.30 V | 25 C |
| min | ss | sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib | 1.60 V | 3.00 V | 100 C |
| max | ff | sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib | 1.95 V | 5.50 V | -40 C |

The kit ships no ff Liberty for this pad at 3.6 V, so the max column is a 5.5 V operating point. The device models are the kit's combined models, section tt, ss or ff.

## Modes and sweeps

The pad file `pads/sky130_fd_io__top_gpiov2.toml` holds every static input. DM[2:0] is 110 (strong push-pull), SLOW is 0, and the analog mux is off. The enable pin OE_N and the data pin OUT are altered for each mode.

| mode | OE_N | OUT | pad range |
| --- | --- | --- | --- |
| driving low | 0 | 0 | -Vtyp to 2 Vtyp |
| driving high | 0 | VCCD | Vc - 2 Vtyp to Vc + Vtyp |
| three-state | VCCD | 0 | vlow to Vc - vlow |
| three-state, data high | VCCD | VCCD | the same, coarse grid only |

Vtyp is the typ column's Vcc (3.3 V) and Vc the corner's own. vlow is the lowest pad voltage that any driving sweep reaches, min(-Vtyp, Vmin - 2 Vtyp) = -3.6 V. The three-state sweep is wider than the union of the 2008 message so that both clamp tables can start at vlow at every corner, and playback never extrapolates a clamp table inside a sweep.

Voltages are integer millivolts. Every sweep runs on a 50 mV grid. An interval is refined to 10 mV, in every mode that covers it, where an eighth of the coarse curve's second difference in any mode exceeds a quarter of the playback bound. The data-high three-state sweep gives the data-leak figure (the largest difference from the data-low sweep, in playback bounds), which is reported and changes nothing.

Any ngspice line with an error, a failed command, a missing vector, a vector shorter than planned, a non-finite value or a gmin stepping failure that is not recovered stops the run with the corner, mode and sweep named. No point is filled in.

## Tables

The pulldown and pullup are the driving curves less the three-state curve (data low) over the whole range, then the pullup is turned to Vtable = Vc - Vpad. The clamps are then chopped from the three-state curve:

- [GND Clamp] is I_z(V) - I_z(0) for V from vlow to 0 V, so it ends at zero current.
- [POWER Clamp] is I_z at Vtable = Vc - V from vlow to Vc, and a column whose Vc is below the highest Vc (5.5 V) holds its 0 V pad value beyond its own Vc.

Both clamp tables end in two rows of equal current, the inner one no further in than keeps the change within 5 uA, so that slope and hold-last extrapolation agree and the three-state current is counted once. Currents are positive into the pad.

The three columns share one axis per table. Rows are chosen by greedy insertion from the union of the corners' grid points: each step takes the grid point of worst excess over every mode and corner, under both extrapolation conventions, and inserts the row of the table in that mode with the largest interpolation error there. It stops when every grid point is within half the bound or a table holds 100 rows. A point that no row can improve is listed in the report.

## Piecewise subtraction

The piecewise path of s2ibis is computed from the same sweeps beside the written one. Its pulldown loses only the GND clamp table on -Vtyp to 0 V and keeps everything else of the three-state curve, and its pullup loses only the POWER clamp table on that table's axis at its corner (pad voltages from 0 V up) and keeps the rest. At every grid point the two pulldowns and the two pullups are compared, and a point is listed where they differ by more than the playback bound of the driving sweep's current there. A model built from the piecewise tables would count the listed current twice, once in the driver table and once in a clamp table. The report gives each run of listed points with the worst one and both values, and `ivwatch piecewise PAD` prints every point.

For gpiov2 (`make reports`, reports/sky130_fd_io__top_gpiov2.md) the piecewise pulldown counts the POWER clamp diode twice from 0.66 V (ff) to 0.95 V (ss) above Vc upward, and the piecewise pullup counts the GND clamp diode twice from -0.50 V (ff) to -0.66 V (ss) downward, at every corner. For the test pad with 1 kohm to Vcc the piecewise pulldown also counts the termination twice around 0 V (from -0.81 V to 1.15 V at tt).

## On-die structures

A straight line is fitted by least squares to the three-state current on 0.1 Vc to 0.9 Vc at every corner. A conductance above 10 uS at any corner, the same threshold for every corner, is reported as a termination. The voltage where the fitted current crosses zero names the rail: within 0.1 Vc of 0 V it is GND, within 0.1 Vc of Vc it is Vcc, and otherwise a split reference. The corner with the largest conductance decides the verdict. Under the chop every pad voltage above 0 V belongs to [POWER Clamp], so any termination lands there, a termination to GND included, and [GND Clamp] carries only how the three-state current changes below 0 V. A simulator that moves the model's ground rail therefore leaves such a termination behind. The report also gives the largest three-state current at each corner whose Vc is above Vtyp on 0 V to Vc - Vtyp, the span that a POWER clamp table ending at Vtyp would have left between the clamp tables (0 to 2.2 V at ff).

Two test pads check this end to end. Each is a small subcircuit in tests/cases/pads/ with its pad file: clamp diodes (1e-15 A, 2 ohm), a push-pull driver of two level-1 MOSFETs whose gates follow OUT and OE_N, 1 pF on the pad, and 1 kohm from PAD to GND (test_pad_r1k_gnd) or to VDDIO (test_pad_r1k_vcc). The driver's bulk junctions carry no current, so the diodes alone clamp. They run at gpiov2's operating points, whose Liberty headers give their corners, and use only ngspice's built-in models. `make cases`, which `make check` runs, extracts both, reads both files with both parsers, plays every corner back and checks the pending list against their misses. A test pad's miss never fails CI. It is listed in reports/playback_misses.md and stands in signoff/pending as `case:CELL:CORNER`, and `ivwatch misses` fails when the two disagree. A miss is never removed by changing a test pad.

## ESD substitution

The substituted ESD device (netlist.toml) conducts below about -0.4 V on the pad, so it feeds [GND Clamp], and signoff simulates the same substituted file, so playback cannot see its error. The row of netlist.toml therefore names the kit device that carries the instance multiplier and the factors 0.5 and 2. In each corner's session, after the main sweeps, the multiplier of every flattened instance is altered and read back (`show`), the three-state sweep from vlow to 0 V is run again on the corner's own grid points, and the multiplier is restored. The report and the .ibs [Notes] give, per corner and factor, the pad voltage where the GND clamp table moves most against the playback bound, with the move. `tests/test_sensitivity.py` checks the altered multiplier against a second netlist written with that multiplier.

## Ramp and C_comp

Every deck carries a fixture branch from the pad through Rfixture to the drive source. The DC sweeps and the AC analysis see it at 1 uohm, which moves no current by more than 1e-5 of itself (`tests/test_transient.py` sweeps a 160 mA test driver both ways). For an edge, Rfixture is altered to R_load and the source to the fixture voltage.

| edge | OUT | R_load to | written as |
| --- | --- | --- | --- |
| rising | 0 to VCCD in 100 ps, 50 % at 1 ns | 0 V | dV/dt_r |
| falling | VCCD to 0 in 100 ps, 50 % at 1 ns | Vcc of the corner | dV/dt_f |

The swing of an edge runs between the DC operating points with the first and the final OUT level into its load. dV is 60 % of that swing and dt the time from its 20 % to its 80 % point, each found by linear interpolation from the first sample on the starting side of the level. Because the swing ends at the operating point, the transient needs to run only past its 80 % point. The window of each corner is set in the `[ramp]` table of the pad file (40 ns at tt, ss and ff, with a time step limit of 50 ps), and the slowest 80 % point, ss falling, comes at 16 ns. An edge whose swing is less than a tenth of Vcc, or that never reaches its 80 % point within the window, gets no ramp. That column of [Ramp] is then NA and the extraction names the corner and edge on its last lines, but the I-V tables are still written. A typ column without a ramp stops the extraction, because IBIS does not allow NA there.

The DC end of each edge must agree with the load-line solution of the written tables (pullup or pulldown plus both clamps against R_load to the fixture voltage) within 2 % of the edge's DC range. Row choice alone would leave up to 1.5 % there, so the two grid points on each side of every fixture's DC end, at every corner, are taken as rows of every table that the load line reads.

A corner's session runs every DC sweep before its first transient: the main sweeps, the sensitivity sweeps, the AC analysis, then the charge ramp and the edges. ngspice carries the last transient's capacitor state into a later DC sweep of the same session (with the 1 kohm test pad after a 5 ps step transient the sweep was off by up to 160 mA, a conductance near C/dt), while an operating point is not affected. The session therefore refuses a DC sweep after a transient, and the ramp bench sweeps its static current before its edges.

C_comp is written from the AC analysis at 1 MHz with the three-stated pad at Vtyp/2. The second method ramps the three-stated pad from 0.45 Vtyp to 0.55 Vtyp in 10 ns, holds it for 10 ns, and divides the charge drawn by the step, less the static current of the three-state sweep along the way. The two must agree within 10 %. At tt the AC point sits in a dip of C(V) (0.569 pF at 1.65 V against 0.620 pF at 1.485 V and 0.633 pF at 1.815 V), so the charge value is 6.8 % higher there.

## Reading the file back

The extraction reads its own file through the strict parser before it keeps it, and deletes it when the parser refuses it. `ivwatch check` then reads it with both parsers and compares every table value, C_comp and the ramp with CELL.written.json to the printed precision (half a unit in the fourth digit). The strict parser refuses, with the line, an unknown or unread keyword, a missing required keyword or subparameter ([Ramp] of an I/O model among them), a number with a bad, garbled or detached scale suffix, an I-V table of more than 100 or fewer than 2 rows, NA in the first or last row of a column or in a typ value, [Voltage Range] or [Temperature Range] out of step with the columns, a [File Name] that is not the file's, a model that the [Pin] list names but the file does not hold, and a line longer than 120 characters. `tests/cases/ibis/` holds one file for each refusal, made by `generate.py` from the writer's output.

## Playback

The bench plays one column back at a time. Enable pin and polarity come from the Liberty three_state attribute of PAD, not from the pad file. One unseen pad voltage is drawn in every interval of each mode's grid (fixed seed, at least 2 mV from any grid point or row), and the transistor netlist is swept over them through an index source, one DC sweep per mode. The model side is a second ngspice circuit whose pad nodes carry B-source pwl() tables, once with slope extrapolation and once with a flat row added beyond each end.

| figure | what | bound |
| --- | --- | --- |
| low_excess, high_excess, z_excess | worst \|I_model - I_transistor\| / max(0.05 \|I_transistor\|, 50 uA) at the unseen points of the mode, worse convention | 1.0 |
| sum_excess | the same against the swept curves at every grid point of every mode | 1.0 |

Each run folder holds misses.csv (figure, mode, corner, pad voltage, model and transistor current, excess, convention), figures.json and transistor.npz (the unseen points and the transistor currents). `ivwatch playback` prints the same list. `ivwatch misses PAD...` gives each miss its cause: the written rows when the corner's own tables before row choice meet the bound at that point, and the swept grid when they do not (a bend between grid points that the linear interpolation of the sweep itself misses). `make reports` writes the list of every pad into reports/playback_misses.md.

`make plots` writes, for each table and corner of gpiov2 and both test pads, the written rows, the grid points and the unseen transistor points on linear and on log-current axes into build/plots/CELL/. An unseen point is shown in the table's own terms: the transistor current of the mode that carries the table less the other written tables of that mode. The plots are not committed.

The ramp bench runs once a corner from signoff's header and netlist, with the enable pin and polarity from Liberty. It steps both edges into the R_load that [Ramp] names, takes the DC operating points before and after, measures the 20 % and 80 % crossings with ngspice's `meas`, solves the load line of the file's tables and ramps the three-stated pad for its charge.

| figure | what | 1.0 is |
| --- | --- | --- |
| rate_excess | \|written dV/dt / measured dV/dt - 1\|, worse edge | 5 % of the measured rate |
| end_excess | \|tables' load-line end - DC end\|, worse edge | 2 % of the edge's DC range |
| c_comp_excess | \|written C_comp - C_comp by charge\| | 10 % of the charge value |

An edge whose written [Ramp] is NA in the corner's column counts as a written rate of zero, so its rate_excess is 20 and the row fails. The bench names the edge.

## Regression

The extraction writes one summary a corner to build/summary/CELL/CORNER.json once the model has been written and read back. It deletes the old folder before it simulates anything, so a failed extraction leaves no summary behind. A summary holds the four tables of the corner after subtraction and before row choice, at every 50 mV point of each table's span on the table's own axis. These spans depend only on Vtyp, the corner's Vc and the lowest pad voltage, so every run has the same voltages. The written rows of the corner's column are added for information. So are the corner's process, supplies and temperature, the settings, ngspice's version, and the content hash of every model file the deck reads, of the prepared netlist, of the pad file, of the corner's Liberty file, of the deck and of libngspice. Currents are kept to seven significant digits and hashes to 16 hex digits, and a gpiov2 corner takes about 22 kB.

The accepted summaries live in tests/cases/CELL/ and are committed. Only `ivwatch accept PAD` writes them. It copies build/summary/CELL/ over them and prints every value it replaced, by table and pad voltage, and every input that changed. It refuses a folder that lacks a corner, holds a garbled file, or comes from a re-run under a requested change.

`ivwatch regress PAD` compares build/summary/CELL/ with tests/cases/CELL/ point by point. A value has moved when it differs from the accepted one by more than the playback bound of the accepted value (5 % of it or 50 uA, whichever is larger). `--tolerance X` scales that bound. The command prints every moved value with its table, pad voltage and table voltage, then one line for each run of moved points, then every input, condition or setting whose value or hash differs. It exits with 1 when anything moved and with 2 when it cannot compare, for example on a missing corner, a garbled or cut-short summary, or a table whose grid differs from the accepted one. Summaries on different grids are never interpolated. With nothing changed it prints that nothing moved.

With `--temp`, `--process`, `--reltol` or `--gmin` (and `--corner` to choose corners), regress first runs the sweeps of the chosen corners again under that change (without the scaled-multiplier sweeps, which no summary holds), in their own build folder build/regress/CELL/LABEL/ with its own cache, and compares those summaries. The summary records the requested change, so the printout names it beside the moved tables. `--report FILE` writes the comparison as markdown. The committed example is reports/sky130_fd_io__top_gpiov2_regress_tt_temp100.md, made by `make reports`.

In that example every table of tt moved, and both clamp tables weakened when hot ([GND Clamp] at -0.75 V from -64.8 mA to -5.5 mA). That current flows through the drain-bulk junctions of the output NMOS devices, whose kit models conduct less at 100 C.

`make check` runs `ivwatch regress` after the extraction of gpiov2 and of each test pad, so CI fails on any move. `.ci/run` then fails when tests/cases/ differs from the commit. When a change of the kit, the method or the settings moves a table on purpose, run `make ibis`, then `ivwatch accept PAD`, read what it printed and commit the new summaries with the change.

## Performance

`ivwatch perf PAD` extracts the pad with an empty cache into build/perf/ and then runs the hand flow, one `ngspice -b` process a corner that loads `.lib` of the kit's models and the whole kit netlist (with the substitutions of netlist.toml) and runs `dc` over exactly the points that the extraction kept. Both flows run three corners at a time with one ngspice thread each. The limit of a corner is one load plus its sweep points, taken from the extraction's own load and sweep times. The command also compares the hand flow's currents with the extraction's at every point and fails when any differs by more than 1e-6 of the current or 1 pA.

reports/sky130_fd_io__top_gpiov2_performance.md holds the last run. In that run (8 cores, 3 workers) the extraction took 312 s, the hand flow 169 s and the limit 174 s. The extraction's sweep part runs at the limit, and the rest of its time goes to the C_comp measurements, the scaled-multiplier sweeps and the ramp transients, which the hand flow does not make. The currents of both flows agreed within 6e-17 A at all 3112 points. An extraction whose sweeps and transients are all in the cache took 2 s (the extraction of `make reports` in reports/sky130_fd_io__top_gpiov2.md).

## Cache

A corner's raw sweeps and its transients are kept in build/raw/ under two keys. Both hold the content hashes of every file the corner's `.lib` section reads, named by their place under `$PDK_ROOT`, the prepared netlist (by content, not path), the corner's Liberty file, the deck text with the kit's and the netlist's paths replaced by names, the settings and the libngspice library. A copy of the kit or of the tree elsewhere therefore finds the same cache, and an edited model file misses it. The sweep key adds the pad file without its `[ramp]` and `[ibis]` tables and the sweep plan with every mode's levels and the multipliers of the sensitivity sweeps. The transient key adds the whole pad file and the levels, fixtures and windows of the edges. A new window therefore runs the transients alone, and a change to the three-state sweep's levels runs the sweeps alone. A change to subtraction, row choice, ramp measurement or the writer simulates nothing. The worker of a corner loads the deck once and runs whatever of the two its cache lacks.

## Faults

Each fault under tests/faults/ is a patch that signoff plants in a copy of the project and its build.

| fault | part | fails |
| --- | --- | --- |
| pullup left GND-relative | tables.py | playback_high |
| three-state curve subtracted twice | subtract.py | playback_low |
| currents written in mA under an A header | ibis/write.py | playback_low |
| min and max columns exchanged | tables.py | playback_low |
| enable polarity inverted in the sweep plan, so the three-state sweep drives | sweep.py | playback_z |
| three-state current taken as zero | subtract.py | playback_z |
| three-state sweep removed | sweep.py | `make ibis` stops with "three-state sweep is missing" |
| [Pulldown] printed with 101 rows | ibis/write.py | `make ibis` stops with the strict parser's "more than 100 rows" |
| [Ramp] measured from 10 % to 90 % | ramp.py | ramp_rate |
| GND clamp subtraction dropped from the piecewise pulldown | subtract.py | `make unit TESTS=tests/test_piecewise.py` fails the difference report's test |
| termination verdict read under a misspelt key | structures.py | `make unit TESTS=tests/test_structures.py` fails the report's termination test |
| one ff pulldown value (pad 1.65 V) scaled by 1.1 | subtract.py | `make regress` says "moved: ff pulldown at pad 1.650 V" |
