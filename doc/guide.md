# User guide

odpad_ivwatch characterises the I/O pads of open kits with ngspice and writes IBIS models from its own simulations. You run one extraction for a pad, which simulates every corner (typ, min and max) in its own libngspice session. For an output pad the session first checks that the pad switches and then sweeps the transistor netlist driving low, driving high and three-stated. The three-state current is subtracted from the driving curves over the whole pad range, the clamp tables are chopped from the three-state curve, and [Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] are written with typ, min and max columns into one .ibs file. After the sweeps the session steps OUT rising and falling into 50 ohm to ground and into 50 ohm to Vcc. These four transients give the [Rising Waveform] and [Falling Waveform] tables and [Ramp], and a slow ramp of the three-stated pad gives a second measure of C_comp.

A pad file without an enable and a data pin is an input pad. It is written as an Input model with its clamp tables alone, as several Input models of one pin under a [Model Selector], or, for a pad with no input buffer, as a Terminator model without thresholds. The extraction of an input pad with a buffer also sweeps the pad up and down for the buffer's trip points or thresholds, and that of a pad of several models checks the on-die structure that the pad file states for each model. Beside the written tables every extraction computes the piecewise subtraction of s2ibis and reports where it would count clamp current twice, fits the three-state curve for terminations, and reports how far [GND Clamp] moves when a substituted kit device is scaled. Each corner's tables before row choice are kept as a regression summary, which CI compares with the accepted one.

The written file is read back by the project's strict parser and by pyibis-ami. signoff then plays each corner's column of the model back against the same netlist at pad voltages that no sweep used, simulates the ramp edges, their DC ends and C_comp again to compare them with the file, and holds the end of every written waveform to the load line of the written I-V tables. The written waveforms are then played back through switching coefficients, as a signal-integrity simulator uses them, in their own fixtures and at three loads that no fixture uses, and pybis2spice converts the file and runs it as a client that nobody here wrote.

## Flow

| step | module | reads | writes |
| --- | --- | --- | --- |
| corners | kit/corners.py, kit/kits.py | the pad file, its kit file and the kit's Liberty headers | one corner per IBIS column |
| netlist | kit/netlist.py | the SPICE netlist that the kit file names and the kit's rows of netlist.toml | build/netlist/CELL.spice |
| sweep | extract/job.py, spice/session.py, extract/sweep.py, spice/decks/pad.spice | pad file, corner, prepared netlist, the kit's model library sections and OSDI files | raw curves, cached in build/raw/ |
| thresholds | extract/thresholds.py | the pad file's `[thresholds]`, the three-stated pad swept up and down | measured Vinl and Vinh of every corner |
| trip points | extract/trip.py, extract/input_models.py | the pad file's `[trip]`, the pad swept up and down | the trip points of every corner and model, and each model's structure check |
| subtract | extract/subtract.py | raw curves | per-corner tables, the piecewise tables and where the two paths differ |
| structures | extract/structures.py | three-state curves | the fitted conductance of every corner and the verdict |
| sensitivity | extract/sensitivity.py | the `sensitivity` table of a substitution row in netlist.toml, varied three-state sweeps | how far [GND Clamp] moves with the substituted device scaled |
| assemble | extract/tables.py | per-corner tables | typ/min/max tables on one voltage axis |
| switch check | extract/transient.py | pad file, corner, prepared netlist | the pad's levels with OUT low and high into 1 kohm to Vcc/2, or a stop |
| transients | extract/transient.py, spice/decks/pad.spice | pad file, corner, prepared netlist | four waveforms and the charge ramp, cached in build/raw/ |
| V-t tables | extract/waveforms.py | waveforms | the settle figures, one time axis a waveform, what was left out |
| ramp | extract/ramp.py, spice/crossing.py | waveforms, tables | [Ramp], the fixture ends, C_comp by charge |
| write | extract/assemble.py, ibis/write.py | tables, ramp, C_comp, pad file | build/ibis/CELL.ibs and CELL.written.json |
| record | extract/record.py, cli.py | the extraction's figures | build/ibis/CELL.report.json, written by `ivwatch extract` after the extraction |
| summary | extract/summary.py | per-corner tables, rows, inputs | build/summary/CELL/CORNER.json |
| regress | regress/regress.py | build/summary/CELL/, tests/cases/CELL/ | every moved value and every changed input |
| read back | ibis/parse.py, ibis/peer.py | .ibs, CELL.written.json | refusals with their line, the peer's complaints, differences |
| playback | verify/playback.py, benches/playback.py, spice/decks/playback_*.spice | .ibs, raw curves, netlist | the four figures and the miss list |
| ramp check | verify/ramp_check.py, benches/ramp.py | .ibs, netlist | rate, end and C_comp figures |
| V-t end and fixture check | verify/vt_check.py, verify/vt_playback.py, benches/vt_tables.py, spice/decks/vt_*.spice | .ibs, the extraction's waveforms, netlist | the end figures of every waveform and the switching-coefficient model in each fixture |
| V-t playback | verify/vt_playback.py, verify/model_run.py, verify/pybis2spice_client.py, spice/loads.py, kit/vt_settings.py, benches/vt_playback.py | .ibs, netlist, the pad file's `[vt_playback]` table | crossing times of the model and of pybis2spice's subcircuit against the transistor at three loads |
| time step check | verify/timestep.py | pad file, corner, prepared netlist | how far halving the step limit moves each waveform |
| trip check | verify/trip_check.py | pad file, corner, prepared netlist | the ramp's crossings against the DC trip points or the measured Vinl and Vinh |
| diode check | verify/diode_check.py | the kit's copy rows of netlist.toml, pad file, corner | how far the waveforms move with the copied diodes at a hundredth of the kit's transit time |
| misses | report/misses.py | playback run folders, raw curves | every miss with its cause, reports/playback_misses.md |
| plots | report/plots.py | .ibs, raw curves, playback run folders | PNG plots in build/plots/CELL/ |

Module paths are given under src/odpad_ivwatch/ (see Layout), and benches/ sits at the top of the tree. The prepared netlist holds only the subcircuits that the cell uses (95 for gpiov2, 22 for each sg13g2_io pad), with the rows of netlist.toml that belong to the cell's kit applied (see Kits). signoff simulates that same file (library key `schematic`). A pad file may instead name its own netlist (`netlist`, beside the pad file) and set `models = "own"` when that netlist carries its own device models, so that no kit library is loaded. The two termination test pads below do this.

## Layout

The package under src/odpad_ivwatch/ is split by stage. A module imports only from its own folder or from a folder above it in this table, so the data flows one way and a step is found by its stage. ibis/ and liberty/ import no module of spice/, so the file formats do not depend on the simulation.

| folder | stage | holds |
| --- | --- | --- |
| kit/ | what a kit and a pad give | kits.py (the kit files), corners.py (the pad files and Liberty headers), netlist.py (netlist preparation), vt_settings.py (the pad file's `[vt_playback]` table: loads, windows and left-out edges) |
| spice/ | running ngspice | deck.py with the deck templates in spice/decks/, session.py (the libngspice session), cache.py (the content-keyed cache), crossing.py (the crossing search), loads.py (the load writers) |
| ibis/ | the file format | model.py (the model object), write.py, parse.py (the strict reader), peer.py (the peer comparison) |
| liberty/ | the Liberty format | model.py (library, cell, pin, timing and table), write.py, parse.py (the reader of written and kit libraries), table.py (bilinear interpolation inside a grid) |
| extract/ | simulation to tables | job.py (the one corner job of every pad: cache keys, the worker and the parallel simulation), extraction.py (run and rerun of a pad, driven or input), input_models.py (the tables, structure check and trip points of the models under a [Model Selector]), sweep.py, transient.py, subtract.py, tables.py, waveforms.py, structures.py, sensitivity.py, ramp.py, trip.py, thresholds.py, summary.py (the per-corner regression summary), assemble.py (the IBIS model object from the tables), record.py (the extraction's record), characterise.py (the Liberty characterisation: decks, grids, edges, capacitances and the disabled pad), liberty_assemble.py (the library object of a corner) |
| verify/ | played back against the transistor | playback.py, vt_playback.py, vt_check.py, ramp_check.py, trip_check.py, timestep.py, diode_check.py, pybis2spice_client.py, model_run.py (the behavioural model run and the crossing comparison that the V-t playback and the pybis2spice client share), kit_tables.py (the comparison with the kit's Liberty tables), liberty_map.py (the Yosys mapping, with its design in verify/designs/) |
| regress/ | watching | regress.py (regress, accept and the re-runs under a change) |
| report/ | reading | report.py, models_report.py, vt_report.py, plots.py, misses.py, perf.py, liberty_report.py |
| cli.py | the command line | runs the stages in order |

A driven pad is a pad with one model of three modes, and an input pad is a pad with one or more models of one mode each, so every pad runs through the one corner job of extract/job.py. `ivwatch regress` with a change re-runs every pad through the same job (extraction.rerun). The crossing search serves [Ramp] in the extraction and the V-t playback alike, so it sits in spice/, above both. The left-out edges are pad-file data and are read in kit/. `ivwatch extract` runs the extraction and then writes the extraction's record, build/ibis/CELL.report.json, which the extraction itself does not write.

tests/test_layout.py enforces the rule. It walks every import of the package, imports inside functions included, and fails on an import from a later stage, on an import of spice/ from ibis/ and on an import circle. It also plants an import of extract/ in a kit/ module of a temporary copy and expects that failure. A second walk looks for names that a module reads and nothing defines or imports, which is what a moved name leaves behind in a function that only signoff runs. The tests follow the same folders (tests/kit/, tests/spice/, tests/ibis/, tests/extract/, tests/verify/, tests/regress/ and tests/report/), while tests/conftest.py, tests/cases/ and tests/faults/ stay at the top.

The split moved no value. With the cache filled before it, the extraction after it (`ivwatch extract` of each of the seven pads) read every sweep and transient from the cache, because no cache key changed, and wrote the same .ibs files byte for byte, the same regression summaries and the same prepared netlists for all seven pads (gpiov2, xres4v2, both termination test pads and the three sg13g2_io pads). The records in build/ibis/CELL.report.json differ only in their timings. The one corner job was also run with an empty cache on xres4v2, sg13g2_IOPadInOut4mA and test_pad_r1k_gnd, and it stored every sweep and transient under the key of the old job with arrays identical to the old ones, and wrote the same .ibs files. A pad of several models now times its scaled-multiplier sweeps apart from its I-V sweeps, and the models report adds the two. The prepared netlist's first line keeps its text "prepared by odpad_ivwatch.netlist", because the netlist's hash keys every cache and summary. It names the project's netlist preparation, not a module path.

## Commands

Every command runs from the tree as `PYTHONPATH=src .venv/bin/python -m odpad_ivwatch COMMAND`, written `ivwatch COMMAND` in this guide. The package is never installed into the venv, so every copy of the tree runs its own sources.

| command | does |
| --- | --- |
| `extract PAD` | prepares the netlist, sweeps every corner and steps it into the ramp loads (or reads both caches) and writes build/ibis/CELL.ibs, with the cell's name in lower case, then the extraction's record build/ibis/CELL.report.json |
| `check PAD` | reads build/ibis/CELL.ibs with the strict parser and with pyibis-ami and fails on any complaint of either, or on any value that differs from the one written by more than its printed precision |
| `playback PAD --corner C` | plays corner C's column back against the transistor netlist and prints its figures and every miss |
| `ramp PAD --corner C` | simulates corner C's ramp edges and charge ramp again and prints the ramp bench's figures |
| `vt PAD --corner C` | runs both V-t benches at corner C outside signoff into build/vt/CELL/C/: the end figures, the switching-coefficient model in each fixture, the model and pybis2spice at the three playback loads |
| `trip PAD [--corner C]` | ramps each threshold mode's pad at 1 V/ms across its DC trip points (default tt) and fails when a crossing differs from the DC trip point by more than 10 mV. For a pad with `[thresholds]` it ramps across the measured Vinl and Vinh (default typ) and compares where the output enters its band |
| `diode PAD [--corner C]` | runs the corner's four waveforms again (default typ) with the copied antenna diodes at a hundredth of the kit's transit time and prints how far they move from the extraction's, in % of the swing |
| `timestep PAD [--corner C]` | runs every waveform again at half the step limit, in one session a corner, and fails when one moves by more than 0.1 % of its swing |
| `report PAD` | writes reports/CELL.md from the last extraction, the playback and the ramp bench of every corner, and the V-t, trip and diode runs where they exist |
| `piecewise PAD` | prints every grid point where the piecewise and whole-curve subtraction differ by more than the playback bound, with both values |
| `misses PAD... [--report F] [--pending P]` | lists every playback miss of the pads with its cause, writes them as markdown, or checks the `case:` rows of a pending list |
| `regress PAD [--corner C] [--temp T] [--process P] [--reltol R] [--gmin G] [--tolerance X] [--report F]` | compares build/summary/CELL/ with the accepted summaries in tests/cases/CELL/ and prints every value that moved past the playback bound, then every changed input; with a change it first runs the sweeps again under it in build/regress/ |
| `accept PAD` | copies build/summary/CELL/ over tests/cases/CELL/ and prints what it replaced; nothing else writes tests/cases/ |
| `perf PAD [--report F]` | extracts PAD with an empty cache into build/perf/, runs the hand flow (one `ngspice -b` a corner on the whole kit netlist, the same points) and compares the times and the currents |
| `liberty KIT` | characterises every signal pad of the kit's `[library]` at every corner (or reads the cache) and writes build/liberty/NAME_CORNER.lib and its record build/liberty/record.json |
| `kit-tables KIT` | compares each written library with the kit's library of the same corner and fails when a corner's median relative error exceeds 25 % |
| `map KIT` | maps a small design with each written library in Yosys and fails unless `stat -liberty` counts its pads with their area |
| `liberty-report KIT` | writes reports/NAME_liberty.md from the last characterisation, the kit comparison and the last signoff run of the libraries |
| `plots PAD` | writes PNG plots of every table and corner (written rows, grid points, unseen transistor points, linear and log current) to build/plots/CELL/ |

PAD is a name under pads/ or the path of a pad file, such as `tests/cases/pads/test_pad_r1k_gnd.toml`. Besides the model, `ivwatch extract` writes the model as written, at full precision, to build/ibis/CELL.written.json and one regression summary a corner to build/summary/CELL/.

The make targets run these commands with the venv.

| target | runs |
| --- | --- |
| `make models` | the README's main job: `make ibis` and `make liberty` |
| `make ibis` | creates .venv, installs what the package imports and extracts gpiov2, or the pad that `PAD=` names |
| `make libraries` | `ivwatch liberty ihp-sg13g2` alone, the build of the library faults |
| `make liberty` | the libraries, then `ivwatch kit-tables` and `ivwatch map` |
| `make liberty-report` | `make liberty`, `signoff run signoff/sg13g2_io_liberty.toml`, the report and the committed typ library liberty/sg13g2_io_typ.lib |
| `make check` | the tests, then the extraction, regression gate and `ivwatch check` of gpiov2, then `make cases`, `make inputs`, `make ihp`, `make ihp-inputs` and `make liberty`, then `signoff run` on signoff/gpiov2.toml, signoff/xres4v2.toml, each of the five sg13g2_io configurations and signoff/sg13g2_io_liberty.toml |
| `make cases` | both termination test pads of tests/cases/pads/ through extraction, regression, both parsers and playback at every corner, and fails when their misses and the `case:` rows of signoff/pending disagree |
| `make inputs` | xres4v2's extraction, regression gate, both parsers and `ivwatch trip` at tt |
| `make ihp` | the extraction, regression gate, both parsers and `ivwatch trip` at typ of each sg13g2_io bidirectional pad |
| `make ihp-inputs` | the extraction, regression gate and both parsers of sg13g2_IOPadIn and sg13g2_IOPadAnalog, and `ivwatch trip` at typ of sg13g2_IOPadIn |
| `make trip` | xres4v2's extraction and `ivwatch trip` at tt |
| `make regress` | gpiov2's extraction and the regression gate alone |
| `make playback`, `make ramp` | those two benches for gpiov2 at tt, ss and ff |
| `make plots` | `ivwatch plots` of gpiov2 and both test pads |
| `make unit TESTS=...` | pytest on the named test files, for the own-test faults |
| `make reports` | fresh extractions, benches and reports of every pad, as described below |

`make ibis PAD=sky130_fd_io__top_xres4v2` writes build/ibis/sky130_fd_io__top_xres4v2.ibs with its three models. `make ibis PAD=sg13g2_IOPadInOut16mA` writes build/ibis/sg13g2_iopadinout16ma.ibs, because IBIS requires the file name in lower case. `make check` compares the summaries of every pad with the accepted ones in tests/cases/ through `ivwatch regress` and fails on any table value that moved. Every signoff run must end in SIGNOFF PASS, and `make check` fails when any of its steps fails. `.ci/run` installs the missing system packages, calls `make check`, and then fails when tests/cases/ differs from the commit.

To see the plots of gpiov2 and both test pads, run `make ibis cases playback` and then `make plots`, and open build/plots/. `make reports` extracts every pad afresh, runs its playback and ramp bench and gpiov2's V-t benches at every corner and the time step check of gpiov2, and rewrites the committed reports, with the regression example that runs tt again at 100 C. It also extracts xres4v2, plays it back at every corner, runs its trip check and writes its report and the same regression example. For each sg13g2_io bidirectional pad it runs the extraction, the playback, ramp and V-t benches at typ, slow and fast, the time step check, `ivwatch trip` and `ivwatch diode` at typ and the report. For sg13g2_IOPadIn and sg13g2_IOPadAnalog it runs the extraction, the playback at typ, slow and fast, `ivwatch trip` at typ of sg13g2_IOPadIn and the report. A pad whose time step or trip check is unmet still gets its report, which names the check, and the target fails after the last pad. Last it writes reports/playback_misses.md with the misses of every pad.

## Corners

The columns come from the pad's kit file, which names the corner and the Liberty file of each IBIS column. The supplies and temperature of each column are read from its Liberty header (voltage_map and nom_temperature) when the extraction runs. For gpiov2 and the other sky130 pads they are:

| IBIS column | process | Liberty file | VCCD | VDDIO = Vcc | temperature |
| --- | --- | --- | --- | --- | --- |
| typ | tt | sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib | 1.80 V | 3.30 V | 25 C |
| min | ss | sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib | 1.60 V | 3.00 V | 100 C |
| max | ff | sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib | 1.95 V | 5.50 V | -40 C |

The kit ships no ff Liberty for this pad at 3.6 V, so the max column is a 5.5 V operating point. The device models are the kit's combined models, section tt, ss or ff. The corners of the ihp-sg13g2 kit are given in The sg13g2_io pads.

## Kits

Everything that belongs to a kit and not to a pad is kept in a kit file under kits/ (kits/sky130.toml and kits/ihp-sg13g2.toml), which kit/kits.py reads and checks for unknown or missing keys.

| key | holds | sky130 | ihp-sg13g2 |
| --- | --- | --- | --- |
| `[netlist] source` | the kit's SPICE netlist of its I/O cells | sky130_fd_io.spice | sg13g2_io.spi |
| `[netlist] devices`, `device_prefixes` | the subcircuit names that are kit devices and not cells of the netlist | prefix sky130_fd_pr__ | sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, rppd, dantenna, dpantenna |
| `[models]` | the model library sections that a corner's deck reads, with `{process}` and `{res}` taken from the corner | the combined models, sky130.lib.spice section `{process}` | cornerMOSlv.lib and cornerMOShv.lib section `mos_{process}`, cornerDIO.lib `dio_{process}`, cornerRES.lib `res_{res}` |
| `[osdi]` | the compiled Verilog-A models that every session loads before its deck | none | psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi, mosvar.osdi |
| `[liberty] folder` | the folder of the Liberty files | sky130_fd_io/lib | sg13g2_io/lib |
| `[corners]` | for each IBIS column the corner's name, process, resistor corner and the Liberty file whose header gives the corner (`{cell}` stands for the pad's cell) | `{cell}_tt_tt_025C_1v80_3v30.lib` and so on | one library for every cell, sg13g2_io_typ_1p2V_3p3V_25C.lib and so on |
| `manufacturer`, `description` | the text of [Manufacturer] and the kit's name in [Source] | SkyWater sky130 open kit | IHP SG13G2 open kit |
| `signoff_reference` | signoff's corner parameter that holds Vcc, which the benches hold to the Liberty header | vddio | iovdd |
| `column_note`, `notes` | a note on the columns, and notes added to every model's [Notes] | the 5.5 V max column | the remark on the kit's diode models |

A pad file names its kit with `kit = "sky130"` or `kit = "ihp-sg13g2"`. It takes the Liberty folder and the corners from the kit file and is refused when it gives `liberty_dir` or `[corners]` itself. `liberty_cell` lets a pad take the Liberty files of another cell, and the two termination test pads take gpiov2's this way. Neither key enters a cache key.

The ihp-sg13g2 kit's diode models dantenna and dpantenna carry the remark that they are designed for the reverse direction, and that dpantenna's bipolar effect in the forward direction is not modelled. The kit file's `notes` repeat this in the [Notes] of every ihp-sg13g2 model, because the forward currents of the clamp tables come from those models outside their stated range.

### Netlist rows

The netlist rows stay in netlist.toml, each with its kit and its reason, because the second line of every prepared netlist names that file and the prepared netlist's hash keys every cache and summary. The move to kit files therefore left the sky130 pads' prepared netlists, cache keys and summary tables as they were. `ivwatch regress` on gpiov2, xres4v2 and both test pads found nothing moved and only the pad_file hash changed, and every sweep and transient was read from the cache (runs of `ivwatch extract` and `ivwatch regress` on this machine).

A row is one of two kinds. A `[[substitution]]` row edits instance lines from the text `before` to the text `after`. It names either one instance of one subcircuit (`subckt` and `instance`), or a kit device and one of its terminals (`device` and `terminal`, counted from 1), and then edits that terminal of every instance of the device, in every subcircuit that the cell uses, whose terminal holds `before`. The prepared netlist's header names each edited instance. A `[[copy]]` row gives a kit device a copy under its own name, with model parameters set, and points every instance of the device in the cell's subcircuits at the copy. The model cards are copied from the kit's library into the copy's subcircuit, so the prepared netlist that signoff simulates carries them too.

| kit | row | where | change | reason |
| --- | --- | --- | --- | --- |
| sky130 | substitution | XI1 of sky130_fd_io__signal_5_sym_hv_local_5term | W = 5.4 um becomes W = 17.5 um with m = 5.4/17.5 | the kit's model bins start at W = 17.495 um (see ESD substitution) |
| ihp-sg13g2 | substitution | the third terminal of every rppd: XR of sg13g2_SecondaryProtection, and XRoff of sg13g2_Clamp_N20N0D and sg13g2_Clamp_P20N0D in sg13g2_IOPadAnalog | `sub!` becomes `0` | the substrate node sub! is never declared global and floats |
| ihp-sg13g2 | copy | dantenna of diodes.lib, simulated as dantenna_tt0 | tt = 0 on the model cards darea, dperim and dcorner | the kit's transit time makes the transients stiff |

Every rppd poly resistor of the kit netlist takes its substrate terminal from sub!, which the kit netlist never declares global, so every instance has a floating node. For the secondary protection's XR the operating point then meets a singular matrix at every corner ("check node x1.xleveldown.xsecondprot.sub!"), gmin and source stepping fail, and ngspice falls back on a transient operating point that succeeds. Without the row the sweeps would therefore return every point. Tying the node to 0 V moves the pad current by up to 202 uA at typ (driving low at -0.25 V). The node is tied inside the subcircuit, because signoff's netlist reader keeps no top-level source that could drive a global node.

The row first named XR of the secondary protection alone. sg13g2_IOPadAnalog's clamps, sg13g2_Clamp_N20N0D and sg13g2_Clamp_P20N0D, hold one rppd each (XRoff, which holds the clamp gates off), also on sub!. With that row alone the preparation refuses the analog pad on "node sub! of XRoff in subcircuit sg13g2_Clamp_N20N0D", and with the clamps' node put back by hand the three-state sweep at typ meets a singular matrix at node xdut.xpclamp.sub! and falls back on a transient operating point, which the session refuses (tests/kit/test_netlist_rows.py). The row therefore names the device and its terminal. The prepared netlists of the three bidirectional pads, whose only rppd is XR, are byte for byte what they were, so their cache keys and summaries are unchanged, and a test prepares every sg13g2 pad file and finds no node ending in "!" that the kit netlist does not declare.

The antenna diode model darea has rs = 219 kohm and tt = 700.9 ns. With it a 40 ns edge of sg13g2_IOPadInOut16mA at typ into 50 ohm crawls at 2.18 ns with femtosecond steps, and the unloaded pad stops with "timestep too small" on the internal node of the diode on the n-clamp's gate. tt enters only the diffusion charge, so the DC sweeps with and without the copy are identical. How far the transit time moves the waveforms is measured by `ivwatch diode` (see The sg13g2_io pads).

Two refusals keep a floating node from passing unseen. Netlist preparation refuses a node ending in "!" that no `.global` of the kit netlist declares, and names the node, the instance and the subcircuit:

    node sub! of XR in subcircuit sg13g2_SecondaryProtection is not declared global, so it floats; give it a netlist row

The session refuses a singular matrix and quotes ngspice's line with the node. When ngspice falls back to a transient operating point, the session refuses that too, with "ngspice fell back to a transient operating point after a singular matrix at node" and the node of the last singular matrix.

### OSDI files

The MOSFETs (PSP 103) and the resistors (R3_CMC) of the ihp-sg13g2 kit are compiled Verilog-A models. Every libngspice session of an ihp-sg13g2 pad loads psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi from the kit's ngspice folder with the `osdi` command before its deck. psp103_nqs.osdi is loaded although the pads do not use it, because the kit's MOSFET libraries also define RF devices of type pspnqs103va. Without it ngspice prints "Unknown model type pspnqs103va - ignored", which the session refuses like any unknown model. A missing or unloadable file stops the run with its name. A deck loaded without the files stops with "Unknown model type psp103va - ignored (no loaded OSDI file or model library defines the model type psp103va)".

The benches load the OSDI files that signoff's start-up file names ($SPICE_USERINIT_DIR/.spiceinit), because libngspice does not read that file itself. signoff's file loads the same four. Outside signoff (`ivwatch playback`, `ramp`, `vt`) the benches load the kit file's list. The content hashes of the OSDI files enter the sweep, transient and transistor-side cache keys and the summaries' inputs. They enter only for a kit that has OSDI files, so sky130's keys are unchanged.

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

For gpiov2 (`make reports`, reports/sky130_fd_io__top_gpiov2.md) the piecewise pulldown counts the POWER clamp diode twice from 0.66 V (ff) to 0.95 V (ss) above Vc upward, and the piecewise pullup counts the GND clamp diode twice from -0.50 V (ff) to -0.66 V (ss) downward, at every corner. When the test pad with 1 kohm to Vcc still ran with its driver, its piecewise pulldown counted the termination twice around 0 V (from -0.81 V to 1.15 V at tt). The test pads are input pads now and have no driver tables.

## On-die structures

A straight line is fitted by least squares to the three-state current on 0.1 Vc to 0.9 Vc at every corner. A conductance above 10 uS at any corner, the same threshold for every corner, is reported as a termination. The voltage where the fitted current crosses zero names the rail: within 0.1 Vc of 0 V it is GND, within 0.1 Vc of Vc it is Vcc, and otherwise a split reference. The corner with the largest conductance decides the verdict. Under the chop every pad voltage above 0 V belongs to [POWER Clamp], so any termination lands there, a termination to GND included, and [GND Clamp] carries only how the three-state current changes below 0 V. A simulator that moves the model's ground rail therefore leaves such a termination behind. The report also gives the largest three-state current at each corner whose Vc is above Vtyp on 0 V to Vc - Vtyp, the span that a POWER clamp table ending at Vtyp would have left between the clamp tables (0 to 2.2 V at ff).

Two test pads check this end to end. Each is a small subcircuit in tests/cases/pads/ with its pad file: clamp diodes (1e-15 A, 2 ohm), a push-pull driver of two level-1 MOSFETs whose gates follow OUT and OE_N, 1 pF on the pad, and 1 kohm from PAD to GND (test_pad_r1k_gnd) or to VDDIO (test_pad_r1k_vcc). The driver's bulk junctions carry no current, so the diodes alone clamp. Their pad files hold OE_N at VCCD and OUT at 0 V as static levels, so the driver is off and each runs as an input pad (see Input pads). They run at gpiov2's operating points, whose Liberty headers give their corners, and use only ngspice's built-in models. `make cases`, which `make check` runs, extracts both, reads both files with both parsers, plays every corner back and checks the pending list against their misses. A test pad's miss never fails CI. It is listed in reports/playback_misses.md and stands in signoff/pending as `case:CELL:CORNER`, and `ivwatch misses` fails when the two disagree. A miss is never removed by changing a test pad.

## ESD substitution

The substituted ESD device (netlist.toml) conducts below about -0.4 V on the pad, so it feeds [GND Clamp], and signoff simulates the same substituted file, so playback cannot see its error. The row of netlist.toml therefore names the kit device that carries the instance multiplier and the factors 0.5 and 2. In each corner's session, after the main sweeps, the multiplier of every flattened instance is altered and read back (`show`), the three-state sweep from vlow to 0 V is run again on the corner's own grid points, and the multiplier is restored. The report and the .ibs [Notes] give, per corner and factor, the pad voltage where the GND clamp table moves most against the playback bound, with the move. `tests/extract/test_sensitivity.py` checks the altered multiplier against a second netlist written with that multiplier.

## Transients, V-t tables and [Ramp]

Right after the load each corner's session checks that the pad switches. The fixture branch is set to 1 kohm to Vcc/2, and the operating points with OUT low and OUT high (enable on) must differ by more than half of Vcc. Otherwise the extraction stops with "the pad did not switch", the pad voltages and the levels it used, before any sweep. gpiov2 sits at 0.017 and 3.246 V at tt. A pad file whose enable levels are exchanged leaves the pad three-stated at Vcc/2 for both levels and is refused here.

Every deck carries a fixture branch from the pad through Rfixture to the drive source. The DC sweeps and the AC analysis see it at 1 uohm, which moves no current by more than 1e-5 of itself (`tests/extract/test_transient.py` sweeps a 160 mA test driver both ways). For a transient, Rfixture is altered to R_fixture and the source to the fixture voltage. After the DC sweeps each session runs four transients.

| waveform | OUT | fixture | written as |
| --- | --- | --- | --- |
| rising_gnd | 0 to VCCD in 100 ps | 50 ohm to 0 V | [Rising Waveform], also dV/dt_r of [Ramp] |
| rising_vcc | 0 to VCCD in 100 ps | 50 ohm to Vcc | [Rising Waveform] |
| falling_gnd | VCCD to 0 in 100 ps | 50 ohm to 0 V | [Falling Waveform] |
| falling_vcc | VCCD to 0 in 100 ps | 50 ohm to Vcc | [Falling Waveform], also dV/dt_f of [Ramp] |

OUT's 50 % point is at 1 ns, and it is time zero of every waveform at every corner. Each transient starts from its operating point, and the operating point with the final OUT level into the same fixture gives the DC end. The `[transients]` table of the pad file sets R_fixture, the step limit (200 ps) and the window of each corner (200 ns at tt, 300 ns at ss, 100 ns at ff). The windows are long because gpiov2 settles slowly into the loaded fixtures. At ss, rising into ground comes within 0.2 % of its swing at 159 ns and falling into Vcc at 224 ns. The pull-up gate and the pull-down predriver's bias net are still moving then, and the report names the net from the node voltages of the tt transients. Every deck sets ngspice's trtol to 1. With the default of 7, halving the step limit moved a waveform by 0.13 to 0.15 % of its swing however small the step was, because the truncation-error control and not the step limit sets the error of a fast edge.

A waveform has settled when its last tenth stays within 0.2 % of its swing from the DC end. A column that has not settled is written as NA, and a waveform whose typ column has not settled is left out of the file with its other columns, because IBIS allows no NA typ column. The extraction names each one with its figure on its last lines, and the report names them too. A waveform left out never stops the I-V tables from being written, so an I-V fault still reaches its playback row, while the vt_end figure of that corner fails.

The three columns of a waveform share one time axis. Rows are chosen by greedy insertion from every simulated time of every column, on a 100 fs grid, starting from time zero and the last time. Each step adds the simulated point that linear interpolation misses most, in shares of its own column's swing, until every point is within 0.1 %. A table holds at most 1000 rows, and gpiov2 needs 85 to 128. At 0.25 % the switching-coefficient model of the ff column missed its falling fixture to ground by 1.57 % of the swing, because the coefficients between two rows follow the waveforms less closely than the waveforms themselves. A column whose window ends earlier holds its last value. V_fixture of the fixture to Vcc is each column's Vcc (3.3, 3.0 and 5.5 V).

[Ramp] takes dV and dt from the 20 % and 80 % points of rising_gnd and falling_vcc, with the swing between the DC operating points before and after the step, so R_load is 50 ohm. dV is 60 % of that swing and dt the time from its 20 % to its 80 % point, each found by linear interpolation from the first sample on the starting side of the level. An edge whose swing is less than a tenth of Vcc, or that never reaches its 80 % point, gets no ramp. That column of [Ramp] is then NA and the extraction names it, but the I-V tables are still written. A typ column without a ramp stops the extraction, because IBIS does not allow NA there.

The I-V rows include the DC end of every fixture at every corner. The two grid points on each side of each waveform's DC end are taken as rows of every table that the load line reads (pullup or pulldown plus both clamps), so the tables solve for the end as closely as the grid allows. The extraction reports each waveform's end against the load-line solution of the written tables, in units of 2 % of its DC range. The vt_tables bench makes the same comparison from the written file alone.

`ivwatch timestep PAD` checks the step limit once. It runs every waveform of every corner again at half the limit in the same session and compares the two runs at the points of the first, the second interpolated there. Halving must move no waveform by more than 0.1 % of its swing. `make reports` runs it, and the report gives the figure and the step.

A corner's session runs every DC sweep before its first transient: the main sweeps, the sensitivity sweeps, the AC analysis, then the charge ramp and the waveforms. ngspice carries the last transient's capacitor state into a later DC sweep of the same session (with the 1 kohm test pad after a 5 ps step transient the sweep was off by up to 160 mA, a conductance near C/dt), while an operating point is not affected. The session therefore refuses a DC sweep after a transient, and the ramp bench sweeps its static current before its edges.

C_comp is written from the AC analysis at 1 MHz with the three-stated pad at Vtyp/2. The second method ramps the three-stated pad from 0.45 Vtyp to 0.55 Vtyp in 10 ns, holds it for 10 ns, and divides the charge drawn by the step, less the static current of the three-state sweep along the way. The two must agree within 10 %. At tt the AC point sits in a dip of C(V) (0.569 pF at 1.65 V against 0.620 pF at 1.485 V and 0.633 pF at 1.815 V), so the charge value is 6.8 % higher there.

## Input pads

A pad file that gives neither `[enable]` nor `[data]` is an input pad. Its one mode is the pad with its other inputs at their static levels, swept from vlow to Vc - vlow on the same grid and refinement rule. The clamps are chopped as for gpiov2, and the pad is written as an Input model with [GND Clamp], [POWER Clamp], C_comp, Vinl and Vinh and no [Ramp] or waveforms. It gets no switch check and no transients, and its playback has z_excess and sum_excess alone. The two termination test pads run this way, with their driver held off by static levels on OUT and OE_N.

The pad file's `model_type` may name the type of such a pad's one model: `Input`, the default, or `Terminator` for a pad with no input buffer and so no threshold. A Terminator holds [GND Clamp], [POWER Clamp] and C_comp, and neither Vinl nor Vinh, so its pad file gives neither `liberty_input_voltage` nor `[thresholds]`, and its corners carry no thresholds. `model_type` with `[enable]` or `[[model]]` entries, another type, or a Terminator with thresholds is refused when the pad file is read. An input pad whose pad file has `[thresholds]` gets its Vinl and Vinh measured on the buffer's output, as the bidirectional sg13g2_io pads do.

### Several models under [Model Selector]

An input pad can be written as several models of one pin, under one [Model Selector] whose first entry is the default. `pads/sky130_fd_io__top_xres4v2.toml` does this for the kit's reset pad with three models: xres4v2_vddio and xres4v2_vcchib in its two threshold modes (EN_VDDIO_SIG_H at VDDIO or at 0 V), and xres4v2_vddio_pullup with its weak pull-up joined to the pad, which lands in [POWER Clamp]. The pad file names the selector with `selector`, and each `[[model]]` entry gives:

| key | holds |
| --- | --- |
| `name` | the [Model] name |
| `figure` | the prefix of the model's playback figures and of its nodes in the decks (vddio gives vddio_z_excess) |
| `description` | the selector entry's text |
| `liberty_input_voltage` | the Liberty input_voltage group whose vil and vih are the model's Vinl and Vinh |
| `levels` | static levels of this model, over those of `[levels]` |
| `join` | groups of pins that are tied together in this model, such as the weak pull-up TIE_WEAK_HI_H and PAD_A_ESD_H |
| `structure` | what the fit of the on-die structures must find: none, pull-up to VDDIO (the reference supply), pull-down to GND or termination to a split reference |

Every model of a corner is swept in one libngspice session, so the kit's models load once a corner. The deck holds one instance of each model with its own pad source, static levels and open nodes, and the supplies are shared. While one model is swept, the other pads stay at 0 V. A pin that a join or a level names but the cell does not have is refused when the deck is rendered, before any simulation.

For each model the extraction fits the on-die structures as for any pad and stops when the fit disagrees with the pad file, as in "xres4v2_vddio_pullup: expected a pull-up to VDDIO, found none". A wrong join would otherwise reach the extraction and the playback alike, and no table figure could see it. A pull-up to VDDIO lands in [POWER Clamp] alone, because [GND Clamp] holds I(V) - I(0).

The summaries are written one file a corner to build/summary/CELL/CORNER.json, with the conditions, settings and input hashes once and each model's tables and written rows under its name. `ivwatch regress` and `ivwatch accept` compare and copy every model by name, and refuse a model that one side lacks. A requested change (`--temp`, `--process`, `--reltol`, `--gmin`) sweeps every model of the chosen corners again, one session a corner, and `--report` writes a section a model. `ivwatch plots` writes each model's plots to build/plots/CELL/MODEL/, and `ivwatch misses` lists the misses of each model under CELL/MODEL. `ivwatch ramp` and `ivwatch piecewise` refuse an input pad, which has neither [Ramp] nor driving tables.

### Trip points

The pad file's `[trip]` table names the buffer output (XRES_H_N) and its supply (VDDIO_Q). Each corner's session sweeps every model's pad from 0 to Vc and back down in 5 mV steps, and the trip point of each direction is where the output crosses half of its supply, interpolated between the two points around the crossing. A sweep whose output never crosses, or crosses more than once, stops the extraction. [Notes] and the report give the trip points by corner and model beside the model's Vinl and Vinh, and name every trip point outside them.

`ivwatch trip PAD --corner tt` checks the DC trip points of each threshold mode against a second simulation. The pad moves quickly from the rail on the right side of the hysteresis to 15 mV before the trip point, holds for 1 us, and then ramps at 1 V/ms across 30 mV. The ramp's crossing must agree with the DC trip point within 10 mV in both directions. A ramp that does not cross disagrees. The rate is far below the 30 V/ms that the RC filter ahead of the buffer (about 163 ns at tt) would allow, because the VCCHIB mode's rising trip lags its DC value by 18.9 mV at 10 V/ms and 10.2 mV at 3 V/ms (runs of `ivwatch trip` at tt with the rate changed).

A pad whose pad file has `[thresholds]` gets its Vinl and Vinh measured instead (see The sg13g2_io pads). `ivwatch trip PAD` then ramps the pad across each of them the same way, a bidirectional pad with its output off, and its default corner is typ.

## Reading the file back

The written file is read by two parsers. The project's own, `odpad_ivwatch.ibis.parse`, refuses with a line number everything that IBIS 5.0 does not allow and that the checks in `tests/cases/ibis/` name. The peer is the IBIS parser of pyibis-ami 10.1.0, the parser of PyBERT, which `make check` runs through `ivwatch check`. A warning from either fails. The PyPI package named pybis is an openBIS client and reads no IBIS, so it is not used. The pyibis-ami wheel ships no .ibs file, so tests/fixtures/ holds no IBIS file from elsewhere, and none was available.

The extraction reads its own file through the strict parser before it keeps it, and deletes it when the parser refuses it. `ivwatch check` then reads it with both parsers and compares the Model_type, Vinl and Vinh (pyibis-ami gives the [Model] values alone), every table value, C_comp and the ramp with CELL.written.json to the printed precision (half a unit in the fourth digit). A written Terminator must read back without Vinl and Vinh from both. The strict parser refuses, with the line, an unknown or unread keyword, a missing required keyword or subparameter ([Ramp] of an I/O model among them), a number with a bad, garbled or detached scale suffix, an I-V table of more than 100 or fewer than 2 rows, NA in the first or last row of a column or in a typ value, [Voltage Range] or [Temperature Range] out of step with the columns, a [File Name] that is not the file's, a model that the [Pin] list names but the file does not hold, and a line longer than 120 characters. It reads [Rising Waveform] and [Falling Waveform] and refuses a block without R_fixture or V_fixture, a fixture subparameter it does not read (C_fixture, L_fixture, R_dut, L_dut, C_dut), more than 1000 or fewer than 2 rows, a time axis that does not increase or does not start at 0, a typ column that is NA, a row cut short, and a waveform on an Input model. Every refusal of a keyword that a model type may not hold names the model. A Terminator may hold no [Pulldown], [Pullup], [Ramp], waveform, Vinl or Vinh, in [Model] or in [Model Spec]. In every model the strict parser refuses a Vinl at or above its Vinh, in [Model] and in each column of [Model Spec], and the writer refuses to write one. `tests/cases/ibis/` holds one file for each refusal, made by `generate.py` from the writer's output. The vt_tables bench reads the file through `read_tables`, which makes the same table and waveform checks but needs neither [Ramp] nor any particular waveform, so a fault in one part of the file fails the figures of that part. pyibis-ami 10.1.0 skips the waveform keywords, so only the strict parser compares the waveforms with what was written.

## Playback

The bench plays one column back at a time. Enable pin and polarity come from the Liberty three_state attribute of PAD, not from the pad file. Liberty writes an inversion either as a leading ! or as a trailing ' (as in "c2p_en'" of the sg13g2_io pads), and both are read. The model side plays the tables of each mode by the written Enable keyword. It reads the enable pin's level in each mode, as the transistor side sets it from Liberty, through the file's Enable, so a file with the wrong Enable plays its driving tables against the three-stated transistor and fails playback_z. One unseen pad voltage is drawn in every interval of each mode's grid of the corner, with a fixed seed, at least 2 mV (in whole tenths of a millivolt) from every grid point of every corner, so the voltages depend on the sweeps alone and not on the written rows. A row that is not a grid point of the corner (a flat clamp end, or a row of another corner's grid on a Vcc-relative table) can therefore lie near an unseen point, where its value is the corner's sweep interpolated and not a simulated point. The transistor netlist is swept over the unseen voltages through an index source, one DC sweep per mode. The model side is a second ngspice circuit whose pad nodes carry B-source pwl() tables, once with slope extrapolation and once with a flat row added beyond each end. An input pad is played back in its one mode with its clamp tables alone. The models of a [Model Selector] are played back in one session: the transistor deck holds every model's instance, each stepped through its own unseen points by the one index source, and each model then gets its own behavioural deck. Their figures carry the model's prefix (vddio_z_excess, pullup_sum_excess). The bench and `ivwatch playback` print a line with the seconds as each deck loads and each sweep finishes.

The transistor side depends only on signoff's header with every file it includes, the netlist, the deck and the unseen voltages, so it is cached in build/transistor/playback/ under a content key of those (paths replaced by names) and of the libngspice library. signoff copies the build folder into each fault copy, so a fault that changes only the tables costs the behavioural run. In the first runs under signoff a corner's playback took 74 to 107 s when it simulated and 1.7 to 2.0 s when it read the cache, and signoff's header was the same byte for byte between runs (its seed is fixed). figures.json says whether the transistor side was cached, with its key.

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

The V-t tables bench runs once a corner and judges the corner's column of the four waveforms. It reads the written file through `read_tables` and takes each waveform's last row as its end value and its first and last rows as its DC range.

| figure | what | 1.0 is |
| --- | --- | --- |
| end_excess | \|end value - load-line solution of the column's written I-V tables for the waveform's R_fixture and V_fixture\|, worst waveform | 2 % of the waveform's DC range |
| dc_end_excess | \|end value - the transistor's operating point with the final OUT level into the same fixture\|, worst waveform | 2 % of the waveform's DC range |

The operating points come from signoff's header and netlist with the enable pin and polarity from Liberty, one load and four operating points a corner, and are cached in build/transistor/vt_tables/ under a content key like the playback's transistor side. A column of a waveform that is NA, or a file without exactly two waveforms of each edge, fails the bench with the waveform named, unless the pad file leaves that edge out at that corner (see V-t playback). end_excess is the specification's row vt_end and dc_end_excess the project's own row vt_dc_end.

## V-t playback

A simulator does not use the written waveforms as they stand. For each edge and column it solves two switching coefficients, Ku(t) for the pullup and Kd(t) for the pulldown, from the two waveforms of the edge, so that the model reproduces both fixtures. verify/vt_playback.py does the same from the written file alone. At every row time of either waveform of the edge it solves the two equations

    (V_fixture - V) / R_fixture = Ku I_pullup(Vcc - V) + Kd I_pulldown(V) + I_gnd_clamp(V) + I_power_clamp(Vcc - V) + C_comp dV/dt

one for each fixture, with V of a waveform held at its last value beyond its last row and dV/dt from the rows (second order, on the uneven axis). A time at which the two equations are nearly parallel (the sine of their angle below 0.05) is refused with its time, because an error in either row would then move the coefficients by about that error over the sine. gpiov2's rows stay above 0.37. The behavioural model is a subcircuit (spice/decks/vt_buffer.spice) with the four tables as B-sources, the pullup and pulldown multiplied by Ku and Kd from PWL voltage sources, C_comp to ground and a 1 Tohm resistor that gives the pad a DC path behind a line load. The tables extend along their end segments, as pwl() does.

The vt_tables bench plays the corner's column into each fixture of its waveforms and compares the model with the extraction's own transient, which the extraction keeps beside its sweeps in build/extract/CELL/CORNER.waveforms.npz. The vt_playback bench runs the transistor netlist from signoff's header and netlist, and the model, into three loads that no fixture uses. The pad file's `[vt_playback]` table gives them.

| load | elements |
| --- | --- |
| 50 ohm to Vc/2 | 50 ohm to a source at half the corner's Vcc |
| 200 ohm parallel to 10 pF | 200 ohm and 10 pF to ground |
| 50 ohm line of 0.5 ns into 5 pF | a lossless line (an LTRA of zero loss) with 5 pF at its far end |

The transistor deck holds every load behind its own switch, a resistor of 1 uohm when the load is in use and 1 Gohm otherwise, so the netlist is loaded once a corner. ngspice's T element stopped a transistor transient at 13.5 ns at tt with "timestep too small", so the line is an LTRA, which gave the same crossings within 0.2 ps. Each edge starts from the operating point with the first OUT level and the load, and the transistor's swing ends at the operating point with the final OUT level and the load. The window (8 ns at tt, 12 ns at ss, 6 ns at ff, step limit 20 ps) must hold the last 80 % crossing of every edge into every load, and the bench refuses a window whose last tenth is not past the 80 % level. The transistor transients are cached in build/transistor/vt_playback/ under a content key of the header with its includes, the netlist, the deck, the loads, the levels, the window and the step, so a fault on the model side costs only the behavioural runs.

| figure | what | 1.0 is |
| --- | --- | --- |
| fixture_excess | worst \|V_model - V_transistor\| over time, fixtures and held edges, in the extraction's fixtures | 1 % of the waveform's swing |
| timing_excess | worst \|t_model - t_transistor\| at the first crossings of 20, 50 and 80 % of the transistor's swing, over loads and held edges | 10 % of the transistor's delay from time zero to the crossing, or 4 ps |

A crossing is searched from the first sample on the starting side of its level and found by linear interpolation. A model that never crosses a level counts the whole window, and so does a model run that does not converge, so either fails the row with the window over the bound. The worst voltage difference in % of the swing is printed for each load and gates nothing. fixture_excess is the specification's row vt_fixture and timing_excess its row vt_timing.

In `signoff run signoff/gpiov2.toml` the worst crossings were 0.513 of the bound at tt (falling into 50 ohm to Vc/2, at 50 %), 0.773 at ss (falling into the line, at 80 %) and 0.762 at ff (rising into 50 ohm to Vc/2, at 50 %), and the fixture figure was at most 0.377. Before it was left out, the ff falling edge gave 2.163 in `signoff sim signoff/gpiov2.toml vt_playback --corner ff`: into 50 ohm to Vc/2 the transistor sits on a plateau at 2.50 V, the 50 % level, until 1.20 ns, while the model's plateau lies at 2.32 V and crosses at 0.94 ns. The pulldown's drive follows the pad voltage through the pre-driver, which coefficients that depend on time alone do not represent, and pybis2spice's own coefficients gave 2.13 there. An edge that misses is left out of the written file. The pad file's `[vt_playback] left_out` names it with its figure, the extraction writes its column NA in both waveforms of the edge and names it in [Notes], and signoff/pending holds a row vt-left-out:CELL:CORNER:EDGE with the same figure (vt-left-out:sky130_fd_io__top_gpiov2:ff:falling). The benches judge the edges that the file holds and refuse an edge that is NA without that entry, and a test holds the pad file and the pending list to the same edges.

### pybis2spice

pybis2spice 1.3.0rc13, which reads the file through ecdtools 0.7.0, is run as a client that nobody here wrote. The vt_playback bench converts the corner's column into its ngspice subcircuit with the outside trigger (stimulus TRIG), runs it into 50 ohm to Vc/2 for each edge and compares its crossings with the transistor's the same way. A conversion or a run that fails stops the bench, so reading and running gate CI. Its figure gates nothing, because the converter makes its own choices. It adds a package of 1 nH, 0.1 pF and 10 mohm where the file gives zero, its pin is read behind that package, and it subtracts the clamp tables from [Pullup] and [Pulldown] a second time. Its TRIG subcircuit reads a parameter `delay` that it never declares, so the deck sets `.param delay=0`. Its RISE and FALL subcircuits lose the newline after the port list, and its ALL subcircuit declares V17, V18, V37 and V38 twice, so neither runs. The converter solves both edges of a column whatever the stimulus and writes an NA column as NaN, so a column with an edge left out is not given to it at all and stands in signoff/pending as pybis2spice:CELL:CORNER (pybis2spice:sky130_fd_io__top_gpiov2:ff).

In a clone with an empty transistor cache, `signoff sim signoff/gpiov2.toml vt_playback --corner C`, one corner at a time with one ngspice thread, spent 133 s (tt), 169 s (ss) and 189 s (ff) on the transistor side and took 4.5 s at each corner once the cache held it. The fixture figure of the vt_tables bench took 1.0 s at ss.

`ivwatch vt PAD --corner C` runs both V-t benches outside signoff, with the kit's model library sections as the header and the kit file's OSDI files loaded, into build/vt/CELL/CORNER/. `make reports` runs it at every corner, and the report's V-t playback section and reports/sky130_fd_io__top_gpiov2_vt_playback_tt.png come from those runs.

## The sg13g2_io pads

The three bidirectional pads of the ihp-sg13g2 kit, sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA, run through the same flow as gpiov2. Each cell is written as one I/O model into its own .ibs (build/ibis/sg13g2_iopadinout4ma.ibs and so on) with I-V tables, [Ramp], C_comp by AC and by charge, and V-t tables into both fixtures. Each is played back against the transistor netlist, its V-t tables are played into the three loads of gpiov2, and its regression summaries are accepted in tests/cases/CELL/ and gated by CI. `ivwatch report` writes its report to reports/CELL.md. An extraction of one cell with empty caches takes about 20 s on 8 cores (`ivwatch extract`).

The TriOut and Out pads use the same drivers as the InOut pad of their strength (sg13g2_Clamp_N2N2D and sg13g2_Clamp_P2N2D at 4 mA, N8N8D and P8N8D at 16 mA, N15N15D and P15N15D at 30 mA) and are not extracted, and signoff/pending lists them (plan:sg13g2-io). A TriOut pad lacks only the input buffer of its InOut pad, and an Out pad drives the gates through sg13g2_GateLevelUpInv with no enable. The input and analog pads are described in The sg13g2_io input and analog pads.

### Corners

| IBIS column | corner | MOSFET and diode sections | resistor section | Liberty file | vdd | iovdd = Vcc | temperature |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ | typ | mos_tt, dio_tt | res_typ | sg13g2_io_typ_1p2V_3p3V_25C.lib | 1.20 V | 3.30 V | 25 C |
| min | slow | mos_ss, dio_ss | res_wcs | sg13g2_io_slow_1p08V_3p0V_125C.lib | 1.08 V | 3.00 V | 125 C |
| max | fast | mos_ff, dio_ff | res_bcs | sg13g2_io_fast_1p32V_3p6V_m40C.lib | 1.32 V | 3.60 V | -40 C |

The corners are named typ, slow and fast on the command line and in signoff. The kit's Liberty files for a higher core supply (typ at 1.5 V, slow at 1.35 V, fast at 1.65 V) are not used.

### Pins and modes

| pin | function | level |
| --- | --- | --- |
| vss, iovss | core and pad ground | 0 V |
| vdd | core supply | the corner's vdd |
| iovdd | pad supply, Vcc of the model | the corner's iovdd |
| c2p_en | output enable, active high | vdd to drive, 0 V for three-state |
| c2p | data | 0 V or vdd |
| p2c | input buffer output | left open, watched for Vinl and Vinh |
| pad | pad | swept, or driven through the fixture |

| mode | c2p_en | c2p | pad range |
| --- | --- | --- | --- |
| driving low | vdd | 0 | -Vtyp to 2 Vtyp |
| driving high | vdd | vdd | Vc - 2 Vtyp to Vc + Vtyp |
| three-state | 0 | 0 | vlow to Vc - vlow |
| three-state, data high | 0 | vdd | the same, coarse grid only |

Vtyp is 3.3 V and vlow is -3.6 V, as for gpiov2. Playback takes the enable from the Liberty three_state attribute "c2p_en'", whose trailing ' marks the inversion.

### Fixtures

| cell | R_fixture and R_load | step limit | transient window | V-t playback window (typ, slow, fast) |
| --- | --- | --- | --- | --- |
| sg13g2_IOPadInOut4mA | 200 ohm | 5 ps | 20 ns | 40, 60, 30 ns |
| sg13g2_IOPadInOut16mA | 50 ohm | 10 ps | 20 ns | 15, 20, 12 ns |
| sg13g2_IOPadInOut30mA | 50 ohm | 10 ps | 20 ns | 12, 20, 12 ns |

V_fixture of the fixture to Vcc is the column's iovdd. The V-t playback runs at a step limit of 10 ps for every cell. Into 50 ohm the 4 mA driver swings only 0.2 V, 6 % of Vcc at typ, which is too little for [Ramp] to tell a switching pad from one that does not switch, so its fixtures are 200 ohm. At a 10 ps step limit, halving the step moved the 4 mA pad's fast falling edge into 200 ohm to 0 V by 0.104 % of its swing, past the 0.1 % limit (`ivwatch timestep`), so its transients run at 5 ps. At 5 ps the largest move was 0.048 % at typ (`ivwatch timestep sg13g2_IOPadInOut4mA`). The 16 mA and 30 mA pads moved by at most 0.054 % and 0.039 % at 10 ps. The 30 mA pad's V-t playback window at typ is 12 ns, because with 15 ns its falling edge into the line stopped with "timestep too small" at 15.6 ns, long after the edge had settled.

The switch check runs into 1 kohm to Vc/2, as for gpiov2. The 4 mA pad, the weakest, sits at 0.427 V with c2p low and 2.522 V with c2p high at slow (tests/extract/test_switch_check_ihp.py), 2.095 V apart where 1.5 V is needed.

### Measured thresholds

The Liberty input_voltage (pad) group gives the rails (vil 0 V, vih 3.3 V), so Vinl and Vinh are measured. The pad file's `[thresholds]` names the output (p2c) and its supply (vdd). With the output off, each corner's session sweeps the pad from 0 V to Vc and back in 5 mV steps. It then locates each threshold in 0.5 mV steps over the 50 mV below the coarse point (rising) or above it (falling). Vinl is the highest pad voltage at which p2c stays within 10 % of vdd from its low rail on the falling sweep. Vinh is the lowest at which p2c stays within 10 % of vdd from its high rail on the rising sweep. [Model] takes the typ values and [Model Spec] the three columns, and [Notes] say how they were found and that no hysteresis was found.

| corner | Vinl | Vinh | p2c at half of vdd, both directions |
| --- | --- | --- | --- |
| typ | 0.5880 V | 0.5895 V | 0.5887 V |
| slow | 0.5600 V | 0.5615 V | 0.5606 V |
| fast | 0.6125 V | 0.6150 V | 0.6137 V |

The values come from `ivwatch extract` of each cell and are the same for all three cells. `ivwatch trip CELL --corner typ` checks them against a transient. The pad moves from the rail to 15 mV before the threshold, holds for 1 us, and ramps at 1 V/ms across 30 mV, and the pad voltage where p2c enters its band must agree with the DC value within 10 mV. Both thresholds of every cell agreed within 0.1 mV at typ. `make ihp`, which `make check` runs, makes this check. The ramp check is not run at slow or fast.

### Diode transit time

The extraction simulates the antenna diode as dantenna_tt0, with tt = 0 (see Kits). `ivwatch diode CELL --corner typ` prepares its own netlist with the copy's tt at a hundredth of the kit's value (7.009 ns instead of 0, on darea and dperim, since dcorner has no tt), runs the corner's four waveforms in the extraction's fixtures and compares them with the extraction's. The comparison gates nothing. The kit's own 700.9 ns is not simulated, because the transients with it are stiff.

| cell | largest move at typ (% of swing) | waveform |
| --- | --- | --- |
| sg13g2_IOPadInOut4mA | 0.0078 | falling into 200 ohm to Vcc |
| sg13g2_IOPadInOut16mA | 0.00039 | rising into 50 ohm to Vcc |
| sg13g2_IOPadInOut30mA | 0.0016 | rising into 50 ohm to 0 V |

The figures are those of the `ivwatch diode` runs that the reports record. The comparison was not run at slow or fast.

### Playback figures

The I-V playback figures come from `ivwatch playback CELL --corner C`, where 1.0 is the bound, and no corner had a miss. C_comp is the AC value.

| cell | corner | low_excess | high_excess | z_excess | sum_excess | C_comp |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadInOut4mA | typ | 0.393 | 0.384 | 0.393 | 0.393 | 0.122 pF |
| sg13g2_IOPadInOut4mA | slow | 0.338 | 0.392 | 0.390 | 0.392 | 0.127 pF |
| sg13g2_IOPadInOut4mA | fast | 0.440 | 0.347 | 0.422 | 0.441 | 0.117 pF |
| sg13g2_IOPadInOut16mA | typ | 0.345 | 0.434 | 0.441 | 0.442 | 0.171 pF |
| sg13g2_IOPadInOut16mA | slow | 0.305 | 0.460 | 0.457 | 0.465 | 0.179 pF |
| sg13g2_IOPadInOut16mA | fast | 0.395 | 0.395 | 0.475 | 0.475 | 0.163 pF |
| sg13g2_IOPadInOut30mA | typ | 0.322 | 0.317 | 0.480 | 0.469 | 0.228 pF |
| sg13g2_IOPadInOut30mA | slow | 0.351 | 0.303 | 0.420 | 0.431 | 0.239 pF |
| sg13g2_IOPadInOut30mA | fast | 0.318 | 0.424 | 0.372 | 0.454 | 0.217 pF |

### The left-out edge

The 16 mA pad's fast rising edge is left out of its V-t tables, and both [Rising Waveform] columns are NA at max. Into the 50 ohm line of 0.5 ns into 5 pF the pad rises slowly through its 80 % level after the reflection returns. The model, 0.9 % of the swing away, crosses 80 % at 2788 ps, where the transistor crosses at 3422 ps, and the timing figure is 1.851 (`ivwatch vt sg13g2_IOPadInOut16mA --corner fast`, and the same in signoff). The edge stands in signoff/pending as vt-left-out:sg13g2_IOPadInOut16mA:fast:rising. pybis2spice is not run at fast for that cell, because it would turn the NA column into NaN sources, and this stands as pybis2spice:sg13g2_IOPadInOut16mA:fast.

### Sign-off

Each cell has its own signoff configuration, signoff/sg13g2_IOPadInOut4mA.toml, signoff/sg13g2_IOPadInOut16mA.toml and signoff/sg13g2_IOPadInOut30mA.toml. Each includes signoff/sg13g2_io.limits.toml, which holds the specification's rows for the kit ihp-sg13g2 (kind models) and is not locked yet. Each configuration adds the project's own rows and runs the playback, ramp, vt_tables and vt_playback benches at typ, slow and fast.

| row | figure | from |
| --- | --- | --- |
| playback_low, playback_high, playback_z, sum_back | low_excess, high_excess, z_excess, sum_excess | the specification |
| vt_end, vt_fixture, vt_timing | end_excess, fixture_excess, timing_excess | the specification |
| ramp_rate, ramp_end, c_comp_charge | rate_excess, end_excess, c_comp_excess of the ramp bench | the project |
| vt_dc_end | dc_end_excess | the project |

The 16 mA configuration also plants four faults in a copy of the project. The 4 mA and 30 mA configurations plant none.

| fault | what it does | caught by |
| --- | --- | --- |
| enable_taken_as_active_low_in_sweep_plan | the three-state sweep takes the enable level of the driving sweeps | playback_z |
| enable_written_active_low | the writer gives every driven model Enable Active-Low | playback_z |
| osdi_load_left_out | no extraction session loads the kit's OSDI files | the extraction must print "Unknown model type psp103va" |
| sub_row_left_out | the sub! row is removed from netlist.toml | the extraction must print "node sub! of XR in subcircuit sg13g2_SecondaryProtection is not declared global" |

`make check` runs `signoff run` on each of the three configurations after `make ihp`. In the last signoff runs of the three configurations on this machine (build/signoff/CELL/report.json) every row was met with the verdict PASS. The worst vt_timing figures were 0.411 (4 mA, fast), 0.507 (16 mA, fast) and 0.459 (30 mA, typ), and the 16 mA configuration caught each of its four faults. playback_z rose to 495.6 at fast under enable_written_active_low and to 493.9 under enable_taken_as_active_low_in_sweep_plan.

## The sg13g2_io input and analog pads

sg13g2_IOPadIn is the kit's input pad: the DCN and DCP diodes on pad and sg13g2_LevelDown, whose secondary protection and inverter drive p2c in the vdd domain. sg13g2_IOPadAnalog has no buffer: it holds the large clamps sg13g2_Clamp_N20N0D and sg13g2_Clamp_P20N0D, whose gates an rppd resistor holds off, the same two diodes, and the secondary protection, whose resistor leads to padres, the core-side analog pin. Both run through the kit file, the OSDI loading, the netlist rows and the corner job of the bidirectional pads, at typ, slow and fast, and each cell gets its own .ibs, regression summaries in tests/cases/CELL/, report and signoff configuration.

| cell | pad file | model | Model_type | tables | thresholds | pins held |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadIn | pads/sg13g2_IOPadIn.toml | sg13g2_iopadin | Input | [GND Clamp], [POWER Clamp], C_comp | Vinl and Vinh measured on p2c | p2c open |
| sg13g2_IOPadAnalog | pads/sg13g2_IOPadAnalog.toml | sg13g2_iopadanalog | Terminator | [GND Clamp], [POWER Clamp], C_comp | none | padres open |

An analog pin has no threshold, so the analog pad is written as a Terminator, a Model_type of IBIS Version 5.0 (Section 6, [Model]). pyibis-ami 10.1.0 reads the written file with no complaint (`ivwatch check sg13g2_IOPadAnalog`), so no refusal of the type stands in signoff/pending.

Each pad is swept from vlow to Vc - vlow on the flow's grid and refinement rule, and the clamps are chopped as for every pad. C_comp comes from an AC analysis at Vtyp/2 and again from the charge on a slow ramp of 0.1 Vtyp around it. The on-die structure fit finds no termination on either pad: the fitted conductance on 0.1 Vc to 0.9 Vc stays at or below 2.3 nS at every corner (2.26 nS for the analog pad at slow, in the reports), and tests/extract/test_structures.py fits the analog pad's own typ sweep with 9.9 uS and 10.1 uS to ground added on either side of the 10 uS threshold. No netlist row of the kit asks for the sensitivity sweeps, so the pads have none.

sg13g2_IOPadIn's Vinl and Vinh are measured on p2c as for the bidirectional pads, without an output to turn off, and take the place of the Liberty input_voltage (pad) group, which gives the rails. `ivwatch extract sg13g2_IOPadIn` found typ 0.5880 and 0.5895 V, slow 0.5600 and 0.5615 V and fast 0.6125 and 0.6150 V, the values of the bidirectional pads, and no hysteresis. `ivwatch trip sg13g2_IOPadIn --corner typ` ramped the pad at 1 V/ms across each of them, and p2c entered its band at 0.5880 V falling and 0.5894 V rising, within 0.1 mV of the DC values. An exchange of Vinl and Vinh would move each by only about 1.1 mV, inside the ramp check's 10 mV, so the writer and the strict reader refuse a Vinl at or above its Vinh and name the model.

Playback of each corner (`ivwatch playback CELL --corner C`, 1.0 is the bound) found no miss.

| cell | corner | z_excess | sum_excess | C_comp by AC | C_comp by charge |
| --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadIn | typ | 0.435 | 0.436 | 105.8 fF | 105.8 fF |
| sg13g2_IOPadIn | slow | 0.445 | 0.446 | 109.7 fF | 109.8 fF |
| sg13g2_IOPadIn | fast | 0.372 | 0.373 | 101.6 fF | 101.6 fF |
| sg13g2_IOPadAnalog | typ | 0.399 | 0.368 | 255.9 fF | 256.0 fF |
| sg13g2_IOPadAnalog | slow | 0.422 | 0.458 | 270.1 fF | 270.2 fF |
| sg13g2_IOPadAnalog | fast | 0.449 | 0.432 | 243.8 fF | 243.9 fF |

The input pad's diodes are weak, so its clamp tables lie near the 50 uA floor over much of the range. At typ sg13g2_IOPadIn draws -1.00 mA at -3.3 V, -77.2 uA at -1.0 V, 90.2 uA at 4.3 V and 1.24 mA at 6.6 V, and sg13g2_IOPadAnalog -85.4 mA, -5.65 mA, 13.3 mA and 207 mA. The report of sg13g2_IOPadIn sets these currents and C_comp beside the pad pin's capacitance in the kit's Liberty of the same corner, which is 220.7 fF at typ (220.9 fF at slow, 220.5 fF at fast), 2.09 to 2.17 times the AC C_comp. This is a fact about the kit's library, and it gates nothing. The kit's Liberty gives the analog pad's pin no capacitance.

Both cells' extraction, the playback at typ, slow and fast and the trip check at typ took 38 s with empty caches on 2 cores (`taskset -c 0,1`, `ivwatch --build` into an empty folder, nothing else running), against a budget of 2 minutes.

### Sign-off

signoff/sg13g2_IOPadIn.toml and signoff/sg13g2_IOPadAnalog.toml each include signoff/sg13g2_io_input.limits.toml, the specification's rows for these pads: playback_z (z_excess) and sum_back (sum_excess), each at most 1.0 at typ, slow and fast. It is not locked yet. Each runs the playback bench at every corner and plants its faults.

| fault | configuration | what it does | caught by |
| --- | --- | --- | --- |
| power_clamp_gnd_relative | both | the writer gives the [POWER Clamp] axis as the pad voltage of each row instead of Vcc less it | playback_z |
| vinl_vinh_exchanged | sg13g2_IOPadIn | the measured Vinl and Vinh are exchanged on their way into the model | `make ibis PAD=sg13g2_IOPadIn` stops with the writer's "[Model] sg13g2_iopadin: Vinl 0.5895 V is not below Vinh 0.588 V in the typ column" |
| vinl_written_into_terminator | sg13g2_IOPadAnalog | the writer writes Vinl and Vinh, as NA, into every model type | `make ibis PAD=sg13g2_IOPadAnalog` stops with the strict reader's "[Model] sg13g2_iopadanalog: Vinl is not allowed in a Terminator model" |
| clamp_sub_rows_left_out | sg13g2_IOPadAnalog | the sub! row narrowed to the secondary protection's resistor, as it was before the analog pad | `make ibis PAD=sg13g2_IOPadAnalog` stops with "node sub! of XRoff in subcircuit sg13g2_Clamp_" |

`make check` runs both configurations after `make ihp-inputs`.

## Liberty

The ten signal pads of the ihp-sg13g2 kit are also written as Liberty, one library a corner, so that OpenSTA times a design through them and Yosys maps a design that instantiates them. `ivwatch liberty ihp-sg13g2` characterises every cell at typ, slow and fast and writes build/liberty/sg13g2_io_typ.lib, sg13g2_io_slow.lib and sg13g2_io_fast.lib. The cells keep the kit's names, so a design can use either the kit's library or these.

| cell | pins | arcs |
| --- | --- | --- |
| sg13g2_IOPadIn | pad input, p2c output (function pad) | pad to p2c, combinational |
| sg13g2_IOPadOut4mA, 16mA, 30mA | c2p input, pad output (function c2p) | c2p to pad, combinational |
| sg13g2_IOPadTriOut4mA, 16mA, 30mA | c2p and c2p_en inputs, pad three-state output (three_state !c2p_en) | c2p to pad; c2p_en to pad, three_state_enable |
| sg13g2_IOPadInOut4mA, 16mA, 30mA | as TriOut with pad inout, and p2c output | as TriOut, and pad to p2c |

vdd, vss, iovdd and iovss are pg_pins. Every arc is positive_unate and has cell_rise, cell_fall, rise_transition and fall_transition on input transition (index_1, ns) and load (index_2, pF). The pins and kinds are in the kit file's `[library]` section, with the LEF file that gives each cell's area.

### Header

The supplies (voltage_map), nom_process, nom_voltage, nom_temperature, operating_conditions and the input_voltage and output_voltage groups come from the kit's Liberty header of the same corner, as do current_unit and leakage_power_unit. The units are ns, pF, V and kohm. Delays run from 50 % to 50 % of each pin's own supply (vdd for c2p, c2p_en and p2c, iovdd for pad), and slews from 10 % to 90 %, the kit's own thresholds. A delay is written as measured and can be negative. With a slow pad edge p2c crosses its 50 % point before the pad does, because the input buffer switches at about 0.59 V of the pad's 3.3 V.

### Grids

| arc | input transition (ns) | load (pF) |
| --- | --- | --- |
| c2p and c2p_en to pad | 0.02, 0.06687, 0.2236, 0.7477, 2.5 | five points, evenly from 1 to 10 (TriOut, InOut and Out4mA), 1 to 15 (Out16mA) or 2 to 30 (Out30mA) |
| pad to p2c | 0.12, 0.1994, 0.2789, 0.4635, 0.6481, 1.077, 1.506, 2.503, 3.5 | 0.024, 0.078, 0.132, 0.186, 0.24 |

Every grid spans the kit's own index range of the cell, so no kit entry lies outside it. The transitions are spaced evenly on a log axis and the loads on a linear one. The pad transitions of the pad-to-p2c arc hold the midpoints too, because the rising delay crosses zero near a pad edge of 0.6 ns and bends there: halfway between the five first points (1.077 ns at 0.105 pF) signoff found it 5.6 ps from the straight line between its neighbours at typ, where 2.4 ps were allowed.

### Characterisation

Each cell and corner is one libngspice session on the prepared netlist of the IBIS flow, with the OSDI files and the rows of netlist.toml. Every input is a PWL source, every output carries a load capacitor, and the pad has a fixture of its own: an ideal source behind a switch (1 ohm closed, 1 Tohm open). Each edge of each grid point is one transient from the DC operating point, with a straight-ramp input from 0.5 ns.

| arc | before the edge | the edge |
| --- | --- | --- |
| c2p to pad | c2p_en at vdd, switch open | c2p ramps |
| c2p_en to pad | c2p at the final level, the pad held at the other rail through the switch, released 0.1 ns before the edge | c2p_en ramps up |
| pad to p2c | any driver off, switch closed | the pad source ramps |

The window after the input ramp is 3 ns, or three times the cell's settle_ns_per_pf times the load where that is longer. It doubles, up to five tries, until the output has crossed all three levels and ends within 2 % of its rail. An edge that still has not settled stops the run with the cell, corner, arc, edge and point, and nothing is filled in. An edge of the pad runs at reltol = 1e-3, the setting of signoff's own arc runs, with the step limit at a sixtieth of the window. An edge of p2c runs at the sweeps' reltol = 1e-4 with a hundredth of the window, because its slews of tens of ps moved by up to 7 % at 1e-3. Each grid point, both edges together, is cached by content in build/raw/liberty/, so a fault in the writer simulates nothing again.

The capacitance of c2p and c2p_en, of the input pad and of a three-state or bidirectional pad with its driver off is the charge drawn over the swing on a 10 ns ramp, the mean of the rising and the falling ramp. A core pin is ramped with the pad held at 0 V through the switch. For every TriOut and InOut cell the run also takes the disabled pad's current at 0 V and at Vc with c2p low and high, and it stops when one reaches 1 uA, because such a pad would not float.

With empty caches `ivwatch liberty ihp-sg13g2` ran 1665 grid points of two edges each and took 699 s on 2 cores in the clean-clone CI of the commit that added it, alone on the machine, and 712 s under `taskset -c 0,1` while signoff ran on six other cores, over its budget of 10 minutes. signoff/pending names the excess. The libraries it wrote were byte for byte those of the runs that had filled the cache before.

### Against the kit's tables

`ivwatch kit-tables ihp-sg13g2` reads each written library and the kit's library of the same corner. For every cell, arc (combinational and three_state_enable) and table kind it takes each entry of the kit's table whose index lies inside the written grid, interpolates the written table there (bilinearly, never past the grid), and prints the median and worst relative error per cell and arc, and the median over every entry of the corner. A kit entry outside the written grid is counted and named. `make check` fails when a corner's median exceeds 25 %, because the netlist has no parasitics. signoff's reference check does not cover these cells, because the kit ships none of its cells at the corner.

On the libraries of the commit that added them, the median was 5.8 % at typ, 6.1 % at slow and 5.9 % at fast, over 3192 kit entries a corner and none outside the grids (`ivwatch kit-tables ihp-sg13g2`). The kit's delays lie above ngspice's for the pad arcs, by up to 19 % for the enable fall at 0.02 ns and 1 pF. The rising pad-to-p2c delay of sg13g2_IOPadIn is the one far case: at 3.5 ns and 0.024 pF the kit gives 83 ps where the run gives -790 ps at typ. reports/sg13g2_io_liberty.md names these points.

### Mapping in Yosys

`ivwatch map ihp-sg13g2` maps a small design (src/odpad_ivwatch/verify/designs/pad_counter.v, a 4-bit counter whose three inputs pass through sg13g2_IOPadIn and whose four outputs pass through sg13g2_IOPadOut16mA) with each written library read as -lib and the kit's standard cells of the same corner, and fails unless `stat -liberty` counts the seven pads with their area.

### Sign-off

signoff/sg13g2_io_liberty.toml includes signoff/sg13g2_io_liberty.limits.toml, the specification's corners, and names each corner's library, every written cell, the prepared netlist as schematic and the committed typ library, liberty/sg13g2_io_typ.lib, as a rebuilt view. signoff's liberty check reads each library in OpenSTA and Yosys and compares its pins, area, conditions and senses with the netlist, its logic check drives every cell through its input vectors, and its arcs check runs its own ngspice transients at a grid point and between points of every table.

| fault | part | fails |
| --- | --- | --- |
| the pad loads written in fF under a pF unit | extract/liberty_assemble.py | arcs |
| cell_rise and cell_fall exchanged in the writer | liberty/write.py | arcs |
| the pad capacitance of a three-state pad measured with its driver on | extract/characterise.py | arcs |
| the kit comparison reading index_1 as the load | verify/kit_tables.py | `make unit TESTS=tests/verify/test_kit_tables.py` fails the hand-made case |

Each library fault names the one arcs item that it must fail (sg13g2_IOPadOut16mA's rising c2p-to-pad delay at typ, or the capacitance of sg13g2_IOPadTriOut16mA's pad), so that signoff simulates that item alone and not the whole check again.

Three items of signoff cannot pass on these pads, and each stands in signoff/pending with a reason that starts with 'tool:', with the project's own check beside it:

| item | why signoff cannot serve it | own check |
| --- | --- | --- |
| logic: the z state of the six TriOut and InOut cells | the check pulls a disabled pad with a conductance that it scales as about 0.32 pF over its step time, so a pad of 0.11 to 0.24 pF reaches the same 66 to 80 % of the rail whatever step_ns is | `ivwatch liberty` stops when a disabled pad draws 1 uA or more at 0 V or at Vc with c2p low or high; every one draws at most 6.6 nA |
| arcs: sg13g2_IOPadTriOut30mA's enable fall slew between points at typ | the check's first deck stops on an operating point, and its retry deck runs at ngspice's default trtol of 7, which moves the slew from 481.6 ps to 507.3 ps | tests/extract/test_liberty_points.py runs the point again and holds the four tables to it within 5 % or 2 ps |
| faults: the pad capacitance measured with the driver on | the arcs check compares the capacitance of input pins alone, so no item holds a three-state pad's | tests/extract/test_liberty_points.py holds two three-state pads' capacitance to a 0.33 V ramp around Vc/2 within 10 %, and catches the fault |

With these rows open, `signoff run signoff/sg13g2_io_liberty.toml` ends in SIGNOFF OPEN, not PASS.

The three_state_disable arcs are not written. Into a load capacitor alone the disabled pad never moves, signoff does not simulate that timing type, and the kit's own disable tables repeat the delay as the transition, so they come with the timed paths and stand in signoff/pending until then.

## Regression

The extraction writes one summary a corner to build/summary/CELL/CORNER.json once the model has been written and read back. It deletes the old folder before it simulates anything, so a failed extraction leaves no summary behind. A summary holds the four tables of the corner after subtraction and before row choice, at every 50 mV point of each table's span on the table's own axis. These spans depend only on Vtyp, the corner's Vc and the lowest pad voltage, so every run has the same voltages. The written rows of the corner's column are added for information. So are the corner's process, supplies and temperature, the settings, ngspice's version, and the content hash of every model file the deck reads, of every OSDI file loaded, of the prepared netlist, of the pad file, of the corner's Liberty file, of the deck and of libngspice. Currents are kept to seven significant digits and hashes to 16 hex digits. An output pad's summary also holds its four waveforms on a fixed time grid that depends only on the corner's window (0.1 ns steps to 5 ns, 0.5 ns steps to 20 ns, then 2 ns steps), with voltages to six digits, the DC start and end and the settle figure. A waveform value has moved when it differs from the accepted one by more than 1 % of the accepted waveform's swing, and regress prints it by corner, edge, fixture and time.

The accepted summaries live in tests/cases/CELL/ and are committed. Only `ivwatch accept PAD` writes them. It copies build/summary/CELL/ over them and prints every value it replaced, by table and pad voltage, and every input that changed. It refuses a folder that lacks a corner, holds a garbled file, or comes from a re-run under a requested change.

`ivwatch regress PAD` compares build/summary/CELL/ with tests/cases/CELL/ point by point. A value has moved when it differs from the accepted one by more than the playback bound of the accepted value (5 % of it or 50 uA, whichever is larger). `--tolerance X` scales that bound. The command prints every moved value with its table, pad voltage and table voltage, then one line for each run of moved points, then every input, condition or setting whose value or hash differs. It exits with 1 when anything moved and with 2 when it cannot compare, for example on a missing corner, a garbled or cut-short summary, or a table whose grid differs from the accepted one. Summaries on different grids are never interpolated. With nothing changed it prints that nothing moved.

With `--temp`, `--process`, `--reltol` or `--gmin` (and `--corner` to choose corners), regress first runs the sweeps of the chosen corners again under that change (without the scaled-multiplier sweeps, which no summary holds), in their own build folder build/regress/CELL/LABEL/ with its own cache, and compares those summaries. The summary records the requested change, so the printout names it beside the moved tables. `--report FILE` writes the comparison as markdown. The committed example is reports/sky130_fd_io__top_gpiov2_regress_tt_temp100.md, made by `make reports`.

In that example every table of tt moved, and both clamp tables weakened when hot ([GND Clamp] at -0.75 V from -64.8 mA to -5.5 mA). That current flows through the drain-bulk junctions of the output NMOS devices, whose kit models conduct less at 100 C.

`make check` runs `ivwatch regress` after the extraction of every pad (gpiov2, both test pads in `make cases`, xres4v2 in `make inputs` and the sg13g2_io pads in `make ihp`), so CI fails on any move. `.ci/run` then fails when tests/cases/ differs from the commit. When a change of the kit, the method or the settings moves a table on purpose, run `make ibis`, then `ivwatch accept PAD`, read what it printed and commit the new summaries with the change.

## Performance

`ivwatch perf PAD` extracts the pad with an empty cache into build/perf/ and then runs the hand flow, one `ngspice -b` process a corner that loads `.lib` of the kit's models and the whole kit netlist (with the substitutions of netlist.toml) and runs `dc` over exactly the points that the extraction kept. Both flows run three corners at a time with one ngspice thread each. The limit of a corner is one load plus its sweep points, taken from the extraction's own load and sweep times. The command also compares the hand flow's currents with the extraction's at every point and fails when any differs by more than 1e-6 of the current or 1 pA.

reports/sky130_fd_io__top_gpiov2_performance.md holds the last run. In that run (8 cores, 3 workers) the extraction took 312 s, the hand flow 169 s and the limit 174 s. The extraction's sweep part runs at the limit, and the rest of its time goes to the C_comp measurements, the scaled-multiplier sweeps and the ramp transients, which the hand flow does not make. The currents of both flows agreed within 6e-17 A at all 3112 points. An extraction whose sweeps and transients are all in the cache took 2 s (the extraction of `make reports` in reports/sky130_fd_io__top_gpiov2.md).

## Cache

A corner's raw sweeps and its transients are kept in build/raw/ under two keys. Both hold the content hashes of every file the corner's `.lib` sections read, named by their place under `$PDK_ROOT`, of every OSDI file where the kit has them, the prepared netlist (by content, not path), the corner's Liberty file, the deck text with the kit's and the netlist's paths replaced by names, the settings and the libngspice library. A copy of the kit or of the tree elsewhere therefore finds the same cache, and an edited model file misses it. The sweep key adds the pad file without its `[transients]`, `[ramp]`, `[ibis]` and `[vt_playback]` tables and the sweep plan with every mode's levels and the multipliers of the sensitivity sweeps. The transient key adds the pad file without those tables, the levels, the corner's own four fixtures with its window and step, and the probe times of the node voltages. A new window therefore runs the transients of its corner alone, and a change to the three-state sweep's levels runs the sweeps alone. A change to subtraction, row choice, ramp measurement or the writer simulates nothing. The worker of a corner loads the deck once and runs whatever of the two its cache lacks.

## Sign-off

`make check` runs `signoff run` on eight configurations, one for gpiov2, one for xres4v2, one for each sg13g2_io pad and one for the sg13g2_io libraries. Each runs the project's command benches at every corner of the limits it includes, and signoff then plants each fault of the configuration's list (from tests/faults/) in a copy of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

`signoff run signoff/gpiov2.toml` runs four benches at every corner of the locked specification, signoff/gpiov2.limits.toml.

| bench | rows |
| --- | --- |
| benches/playback.py | the four playback rows, playback_low, playback_high, playback_z and sum_back |
| benches/ramp.py | the project's own rows ramp_rate, ramp_end and c_comp_charge in signoff/gpiov2.toml |
| benches/vt_tables.py | vt_end of signoff/gpiov2_vt.limits.toml (the end of every written waveform against the load line of the written I-V tables), the project's row vt_dc_end (the same end against the transistor's own DC operating point) and vt_fixture of signoff/gpiov2_vt_playback.limits.toml (the switching-coefficient model played into each fixture) |
| benches/vt_playback.py | vt_timing of signoff/gpiov2_vt_playback.limits.toml (the transistor and the model in three loads that no fixture uses), and pybis2spice's subcircuit in one of those loads |

The locked limits file is copied unchanged from the specification and must not be edited. signoff/gpiov2_vt.limits.toml and signoff/gpiov2_vt_playback.limits.toml hold the V-t rows as the specification gives them and are not locked yet.

`signoff run signoff/xres4v2.toml` runs the playback bench for xres4v2's three models at every corner of signoff/xres4v2.limits.toml, which holds the specification's six rows as it gives them and is not locked yet. They bound each model's z_excess and sum_excess.

The configurations of the sg13g2_io pads are described in The sg13g2_io pads and The sg13g2_io input and analog pads.

## Faults

Each fault under tests/faults/ is a patch that signoff plants in a copy of the project and its build. Every patch was remade against the stage folders when the package was split, and the part column names the file that it changes.

| fault | part | fails |
| --- | --- | --- |
| pullup left GND-relative | extract/tables.py | playback_high |
| three-state curve subtracted twice | extract/subtract.py | playback_low |
| currents written in mA under an A header | ibis/write.py | playback_low |
| min and max columns exchanged | extract/tables.py | playback_low |
| enable polarity inverted in the sweep plan, so the three-state sweep drives | extract/sweep.py | playback_z |
| three-state current taken as zero | extract/subtract.py | playback_z |
| three-state sweep removed | extract/sweep.py | `make ibis` stops with "three-state sweep is missing" |
| [Pulldown] printed with 101 rows | ibis/write.py | `make ibis` stops with the strict parser's "more than 100 rows" |
| [Ramp] measured from 10 % to 90 % | extract/ramp.py | ramp_rate |
| enable levels exchanged in the pad file, so the pad never switches | pads/sky130_fd_io__top_gpiov2.toml | `make ibis` stops with "the pad did not switch" |
| V_fixture written as 0 V, also for the fixture to Vcc | ibis/write.py | vt_end |
| the min column's waveforms written 1 ns late | extract/waveforms.py | vt_fixture at ss |
| the model side of vt_playback terminated at Vc instead of Vc/2 | spice/loads.py | vt_timing |
| every waveform row after 20 ns dropped by the writer | ibis/write.py | vt_end |
| GND clamp subtraction dropped from the piecewise pulldown | extract/subtract.py | `make unit TESTS=tests/extract/test_piecewise.py` fails the difference report's test |
| termination verdict read under a misspelt key | extract/structures.py | `make unit TESTS=tests/extract/test_structures.py` fails the report's termination test |
| one ff pulldown value (pad 1.65 V) scaled by 1.1 | extract/subtract.py | `make regress` says "moved: ff pulldown at pad 1.650 V" |
| [GND Clamp] written as I(V) instead of I(V) - I(0), so the pull-up's current at 0 V stands in both clamp tables | extract/subtract.py | pullup_z |
| the weak pull-up's join left out of xres4v2_vddio_pullup in the pad file | pads/sky130_fd_io__top_xres4v2.toml | `make ibis PAD=sky130_fd_io__top_xres4v2` stops with "expected a pull-up to VDDIO, found none" |
| rising and falling trip points exchanged | extract/input_models.py | `make trip` says "differ from the transient ramp by more than 10 mV" |
| enable polarity inverted in the sweep plan of sg13g2_IOPadInOut16mA, the patch of the fifth row | extract/sweep.py | playback_z |
| Enable written Active-Low for every driven model | extract/assemble.py | playback_z |
| the kit's OSDI files left out of every extraction session | extract/job.py | `make ibis PAD=sg13g2_IOPadInOut16mA` stops with "Unknown model type psp103va" |
| the row that ties sub! to 0 V removed | netlist.toml | `make ibis PAD=sg13g2_IOPadInOut16mA` stops with "node sub! of XR in subcircuit sg13g2_SecondaryProtection is not declared global" |

| [POWER Clamp] axis written as the pad voltage, GND-relative | extract/assemble.py | playback_z of sg13g2_IOPadIn and of sg13g2_IOPadAnalog |
| measured Vinl and Vinh exchanged | extract/extraction.py | `make ibis PAD=sg13g2_IOPadIn` stops with the writer's refusal of Vinl at or above Vinh |
| Vinl and Vinh written into every model type | ibis/write.py | `make ibis PAD=sg13g2_IOPadAnalog` stops with the strict reader's "Vinl is not allowed in a Terminator model" |
| the sub! row narrowed to the secondary protection's resistor | netlist.toml | `make ibis PAD=sg13g2_IOPadAnalog` stops with "node sub! of XRoff in subcircuit sg13g2_Clamp_" |

signoff/gpiov2.toml plants the first seventeen faults, signoff/xres4v2.toml the next three (gnd_clamp_without_zero_current, pullup_join_left_out and trip_points_exchanged), signoff/sg13g2_IOPadInOut16mA.toml the next four (enable_taken_as_active_low_in_sweep_plan, enable_written_active_low, osdi_load_left_out and sub_row_left_out), signoff/sg13g2_IOPadIn.toml power_clamp_gnd_relative and vinl_vinh_exchanged, and signoff/sg13g2_IOPadAnalog.toml power_clamp_gnd_relative, vinl_written_into_terminator and clamp_sub_rows_left_out.
