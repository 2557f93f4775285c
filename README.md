# odpad_ivwatch

odpad_ivwatch characterises the I/O pads of open kits with ngspice and writes IBIS models from its own simulations. For each pad it sweeps the transistor netlist in its driving-low, driving-high and three-state modes at the typ, min and max corners, subtracts the three-state current from the driving curves over the whole pad range, chops the clamp tables and writes [Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] with typ, min and max columns into one .ibs file. In the same ngspice session it first checks that the pad switches, and after the sweeps it steps OUT rising and falling into 50 ohm to ground and into 50 ohm to Vcc. These four transients give the [Rising Waveform] and [Falling Waveform] tables and [Ramp]. It also ramps the three-stated pad slowly for a second measure of C_comp. The written file is read back by the project's strict IBIS parser and by pyibis-ami. Beside the written tables it computes the piecewise subtraction of s2ibis and reports where it would count clamp current twice, fits the three-state curve for terminations, and reports how far [GND Clamp] moves when the one substituted kit device is scaled. The tables are then played back as a behavioural model in ngspice and compared with the transistor netlist at pad voltages that no sweep used, the ramp, its DC ends and C_comp are simulated again and compared with the file, and each waveform's end is compared with the load line of the written I-V tables. The written waveforms are played back the way a signal-integrity simulator uses them, through switching coefficients, in their own fixtures and at three loads that no fixture uses, and pybis2spice converts the file and runs it as a client that nobody here wrote. A pad file without an enable and a data pin is an input pad, which is written as an Input model with its clamp tables alone, or as several Input models of one pin under a [Model Selector]. For an input pad the extraction also sweeps the pad up and down for the buffer's trip points and checks the on-die structure that the pad file states for each model.

The first pad is `sky130_fd_io__top_gpiov2` of the sky130 kit, in its strong push-pull mode. The design, its limits and what is not built yet are in [doc/guide.md](doc/guide.md), [doc/design_review.rst](doc/design_review.rst) and [signoff/pending](signoff/pending). The last extraction, playback, ramp check and time step check are summarised in [reports/sky130_fd_io__top_gpiov2.md](reports/sky130_fd_io__top_gpiov2.md). The second pad is the kit's reset input pad `sky130_fd_io__top_xres4v2`, written as three Input models under one [Model Selector]: xres4v2_vddio and xres4v2_vcchib in its two threshold modes (EN_VDDIO_SIG_H at VDDIO or at 0 V), and xres4v2_vddio_pullup with its weak pull-up joined to the pad, which lands in [POWER Clamp]. Its report is [reports/sky130_fd_io__top_xres4v2.md](reports/sky130_fd_io__top_xres4v2.md). Two termination test pads of the project (clamp diodes with 1 kohm to GND or to Vcc) run through the same flow as input pads, and their reports are beside it. [reports/playback_misses.md](reports/playback_misses.md) lists every playback miss of every pad and model.

Beside the sky130 pads stand the three bidirectional pads of the ihp-sg13g2 kit's sg13g2_io library, each written as an I/O model into its own .ibs with its own report: `sg13g2_IOPadInOut4mA` ([reports/sg13g2_IOPadInOut4mA.md](reports/sg13g2_IOPadInOut4mA.md)), `sg13g2_IOPadInOut16mA` ([reports/sg13g2_IOPadInOut16mA.md](reports/sg13g2_IOPadInOut16mA.md)) and `sg13g2_IOPadInOut30mA` ([reports/sg13g2_IOPadInOut30mA.md](reports/sg13g2_IOPadInOut30mA.md)). Their Vinl and Vinh are measured on the input buffer's output, because the kit's Liberty gives only the rails. The TriOut and Out pads of the library use the same drivers and are not extracted, and neither are the Input and Analog pads. The kit's diode models (dantenna and dpantenna) carry the remark that they are designed for the reverse direction, and that dpantenna's bipolar effect in the forward direction is not modelled. The [Notes] of every ihp-sg13g2 model repeat it, because the forward currents of the clamp tables come from those models. What belongs to a kit and not to a pad (its netlist, model libraries, OSDI files, Liberty files and corners) is in [kits/](kits), one file a kit.

## Set-up and use

You need a machine with the sky130A kit and the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.13 with its venv module, libngspice, and the `signoff` command. Two commands do all the set-up:

```sh
make ibis     # creates .venv, installs what the package imports, writes build/ibis/sky130_fd_io__top_gpiov2.ibs
make check    # runs the tests, every pad's extraction, both IBIS parsers, then signoff of every pad
```

`make ibis PAD=sky130_fd_io__top_xres4v2` writes build/ibis/sky130_fd_io__top_xres4v2.ibs with its three models. `make check` runs `make inputs` for it (extraction, regression gate, both parsers and `ivwatch trip` at tt) and `make ihp` for the three sg13g2_io pads (extraction, regression gate, both parsers and `ivwatch trip` at typ for each). It then runs `signoff run signoff/gpiov2.toml`, `signoff run signoff/xres4v2.toml` and `signoff run` on each of the three sg13g2_io configurations, all of which must end in SIGNOFF PASS. `make ibis PAD=sg13g2_IOPadInOut16mA` writes build/ibis/sg13g2_iopadinout16ma.ibs, because IBIS requires the file name in lower case.

`make ibis` also writes one regression summary a corner to `build/summary/sky130_fd_io__top_gpiov2/`. `make check` compares them with the accepted summaries in `tests/cases/sky130_fd_io__top_gpiov2/` through `ivwatch regress` and fails on any table value that moved. `make ibis` also writes the extraction's figures to `build/ibis/sky130_fd_io__top_gpiov2.report.json` and the model as written, at full precision, to `build/ibis/sky130_fd_io__top_gpiov2.written.json`. `make check` also runs `make cases`, which takes both termination test pads of `tests/cases/pads/` through extraction, regression, both parsers and playback, and fails when their misses and the `case:` rows of signoff/pending disagree. `make check` fails when any of its steps fails. `.ci/run` installs the missing system packages, calls `make check`, and then fails when tests/cases/ differs from the commit.

Other commands run from the tree, with `PYTHONPATH=src .venv/bin/python -m odpad_ivwatch`:

| command | does |
| --- | --- |
| `extract PAD` | prepares the netlist, sweeps every corner and steps it into the ramp loads (or reads both caches) and writes build/ibis/CELL.ibs, with the cell's name in lower case |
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
| `plots PAD` | writes PNG plots of every table and corner (written rows, grid points, unseen transistor points, linear and log current) to build/plots/CELL/ |

PAD is a name under pads/ or the path of a pad file, such as `tests/cases/pads/test_pad_r1k_gnd.toml`. `make playback` and `make ramp` run those two at tt, ss and ff for gpiov2. To see the plots of gpiov2 and both test pads, run `make ibis cases playback` and then `make plots`, and open build/plots/. `make regress` extracts gpiov2 and runs the regression gate alone. `make reports` extracts every pad afresh, runs its playback and ramp bench and gpiov2's V-t benches at every corner and the time step check of gpiov2, and rewrites the committed reports, with the regression example that runs tt again at 100 C. It also extracts xres4v2, plays it back at every corner, runs its trip check and writes its report and the same regression example. For each sg13g2_io pad it runs the extraction, the playback, ramp and V-t benches at typ, slow and fast, the time step check, `ivwatch trip` and `ivwatch diode` at typ and the report. A pad whose time step or trip check is unmet still gets its report, which names the check, and the target fails after the last pad. The package is never installed into the venv, so every copy of the tree runs its own sources.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/gpiov2.toml` runs four command benches at every corner of the locked specification, `signoff/gpiov2.limits.toml`: the playback bench (`benches/playback.py`) for the four playback rows, the ramp bench (`benches/ramp.py`) for the project's own rows ramp_rate, ramp_end and c_comp_charge in `signoff/gpiov2.toml`, and the V-t tables bench (`benches/vt_tables.py`). The last judges the end of every written waveform against the load line of the written I-V tables for the vt_end row of `signoff/gpiov2_vt.limits.toml`, and against the transistor's own DC operating point for the project's row vt_dc_end, and plays the switching-coefficient model into each fixture for the vt_fixture row of `signoff/gpiov2_vt_playback.limits.toml`. The fourth bench, `benches/vt_playback.py`, runs the transistor and the model into three loads that no fixture uses for that file's vt_timing row, and pybis2spice's subcircuit into one of them. `signoff run signoff/xres4v2.toml` runs the playback bench for xres4v2's three models at every corner of `signoff/xres4v2.limits.toml` (as the specification gives it, not locked yet), whose six rows bound each model's z_excess and sum_excess. signoff then plants each fault of its configuration's list (from `tests/faults/`) in a copy of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which CI prints. The locked limits file is copied unchanged from the specification and must not be edited. `signoff/gpiov2_vt.limits.toml` and `signoff/gpiov2_vt_playback.limits.toml` hold the V-t rows as the specification gives them and are not locked yet.

Each sg13g2_io pad has its own configuration: `signoff/sg13g2_IOPadInOut4mA.toml`, `signoff/sg13g2_IOPadInOut16mA.toml` and `signoff/sg13g2_IOPadInOut30mA.toml`. Each includes `signoff/sg13g2_io.limits.toml`, which holds the specification's rows playback_low, playback_high, playback_z, sum_back, vt_end, vt_fixture and vt_timing for the kit ihp-sg13g2 and is not locked yet. Each configuration carries the project's own rows ramp_rate, ramp_end, c_comp_charge and vt_dc_end and runs the playback, ramp, vt_tables and vt_playback benches at typ, slow and fast. The benches load the OSDI files that signoff's start-up file names, because libngspice does not read that file. The 16 mA configuration also plants four faults: the enable taken as active low in the sweep plan and the Enable written active low (both caught by playback_z), the OSDI loads left out (the extraction must print "Unknown model type psp103va") and the sub! row left out (the extraction must print "node sub! of XR in subcircuit sg13g2_SecondaryProtection is not declared global"). The 16 mA pad's fast rising edge is left out of its file and stands in signoff/pending (see the guide's section The sg13g2_io pads). The 4 mA and 30 mA configurations plant no faults.

## Peer tools

The written file is read by two parsers. The project's own, `odpad_ivwatch.ibis.parse`, refuses with a line number everything that IBIS 5.0 does not allow and that the checks in `tests/cases/ibis/` name. The peer is the IBIS parser of pyibis-ami 10.1.0, the parser of PyBERT, which `make check` runs through `ivwatch check`. A warning from either fails. The PyPI package named pybis is an openBIS client and reads no IBIS, so it is not used. pybis2spice 1.3.0rc13, with ecdtools 0.7.0 as its IBIS reader, converts the file into ngspice subcircuits in the vt_playback bench (see the guide's V-t playback section). The pyibis-ami wheel ships no .ibs file, so tests/fixtures/ holds no IBIS file from elsewhere, and none was available.
