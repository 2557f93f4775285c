# odpad_ivwatch

odpad_ivwatch writes IBIS models of the I/O pads of open kits from its own ngspice simulations and keeps them under regression. It sweeps each pad's transistor netlist in every mode at the typ, min and max corners and writes the I-V tables, and for an output pad also the V-t tables and [Ramp], into one .ibs file. The file is read back by two parsers and played back against the same netlist at pad voltages and into loads that no extraction used. Every corner's tables are kept as a regression summary, and CI fails on any value that moved against the accepted one. The [user guide](doc/guide.md) describes the design and every command, the [design review](doc/design_review.rst) keeps every finding of the reviews with its fix, and [signoff/pending](signoff/pending) lists what is not built yet.

## Pads

| pad | kit | models | report |
| --- | --- | --- | --- |
| `sky130_fd_io__top_gpiov2` | sky130 | gpiov2_strong, an I/O model of the strong push-pull mode | [reports/sky130_fd_io__top_gpiov2.md](reports/sky130_fd_io__top_gpiov2.md) |
| `sky130_fd_io__top_xres4v2` | sky130 | three Input models under one [Model Selector]: xres4v2_vddio and xres4v2_vcchib in the two threshold modes (EN_VDDIO_SIG_H at VDDIO or at 0 V), and xres4v2_vddio_pullup with the weak pull-up joined to the pad | [reports/sky130_fd_io__top_xres4v2.md](reports/sky130_fd_io__top_xres4v2.md) |
| `test_pad_r1k_gnd` | the project's own test case, at gpiov2's corners | r1k_gnd, an Input model of clamp diodes with 1 kohm to GND | [reports/test_pad_r1k_gnd.md](reports/test_pad_r1k_gnd.md) |
| `test_pad_r1k_vcc` | the project's own test case, at gpiov2's corners | r1k_vcc, an Input model of clamp diodes with 1 kohm to Vcc | [reports/test_pad_r1k_vcc.md](reports/test_pad_r1k_vcc.md) |
| `sg13g2_IOPadInOut4mA` | ihp-sg13g2 | sg13g2_inout4ma, an I/O model | [reports/sg13g2_IOPadInOut4mA.md](reports/sg13g2_IOPadInOut4mA.md) |
| `sg13g2_IOPadInOut16mA` | ihp-sg13g2 | sg13g2_inout16ma, an I/O model | [reports/sg13g2_IOPadInOut16mA.md](reports/sg13g2_IOPadInOut16mA.md) |
| `sg13g2_IOPadInOut30mA` | ihp-sg13g2 | sg13g2_inout30ma, an I/O model | [reports/sg13g2_IOPadInOut30mA.md](reports/sg13g2_IOPadInOut30mA.md) |
| `sg13g2_IOPadIn` | ihp-sg13g2 | sg13g2_iopadin, an Input model with Vinl and Vinh measured on p2c | [reports/sg13g2_IOPadIn.md](reports/sg13g2_IOPadIn.md) |
| `sg13g2_IOPadAnalog` | ihp-sg13g2 | sg13g2_iopadanalog, a Terminator model: clamp tables and C_comp, no thresholds | [reports/sg13g2_IOPadAnalog.md](reports/sg13g2_IOPadAnalog.md) |

Each pad is written into its own .ibs file. [reports/playback_misses.md](reports/playback_misses.md) lists every playback miss of every pad and model. The gpiov2 drive modes and the sg13g2_io cells that are not extracted (the TriOut and Out pads) stand in the pending list.

## Set-up and use

You need the sky130A and ihp-sg13g2 kits under `$PDK_ROOT` (default `/opt/pdk`), Python 3.13 with its venv module, libngspice, Yosys, OpenSTA and the `signoff` command. Two commands do all the set-up:

```sh
make models   # creates .venv, installs what the package imports, writes build/ibis/sky130_fd_io__top_gpiov2.ibs and build/liberty/sg13g2_io_*.lib
make check    # runs the tests, every pad's extraction, regression gate and both IBIS parsers, the pad libraries with their checks, then signoff of every configuration
```

`make models` creates .venv, installs what the package imports and extracts one pad, gpiov2 unless `PAD=` names another, into build/ with its model, the extraction's record and one regression summary a corner. It then writes the Liberty libraries of the ten sg13g2_io signal pads at typ, slow and fast (sg13g2_IOPadIn and the Out, TriOut and InOut pads of 4, 16 and 30 mA), compares them with the kit's own tables and maps a small design with each in Yosys. sg13g2_IOPadAnalog has no logic function and the supply, corner and filler cells have no signal pin, so the libraries leave them out. `make check` runs the tests, every pad's extraction with its regression gate against the accepted summaries in tests/cases/ and both parsers, the libraries with their kit comparison and Yosys mapping, and `signoff run` on every configuration, and fails when any of them fails. Every other command and make target is described in the guide's section Commands, and the libraries in its section Liberty. [reports/sg13g2_io_liberty.md](reports/sg13g2_io_liberty.md) reports them, and liberty/sg13g2_io_typ.lib is the committed typ library.

## Sign-off

`make check` ends with `signoff run` on eight configurations: signoff/gpiov2.toml, signoff/xres4v2.toml, signoff/sg13g2_IOPadInOut4mA.toml, signoff/sg13g2_IOPadInOut16mA.toml, signoff/sg13g2_IOPadInOut30mA.toml, signoff/sg13g2_IOPadIn.toml, signoff/sg13g2_IOPadAnalog.toml and, for the libraries, signoff/sg13g2_io_liberty.toml. Each runs the project's benches at every corner of its limits and then plants each fault of its list in a copy of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, [signoff/pending](signoff/pending), which lists what is open. The locked limits file, signoff/gpiov2.limits.toml, is copied unchanged from the specification and must not be edited. The benches, rows and faults of each configuration are given in the guide's section Sign-off.

## Peer tools

The written file is read by the project's strict parser, `odpad_ivwatch.ibis.parse`, and by the IBIS parser of pyibis-ami 10.1.0, the parser of PyBERT. `ivwatch check` runs both, and a warning from either fails. pybis2spice 1.3.0rc13, with ecdtools 0.7.0 as its IBIS reader, converts the file into ngspice subcircuits in the V-t playback bench as a client that nobody here wrote. The guide's sections Reading the file back and pybis2spice give the details.
