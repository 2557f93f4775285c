# odpad_ivwatch

odpad_ivwatch characterises the I/O pads of open kits with ngspice and writes IBIS models from its own simulations. For each pad it sweeps the transistor netlist in its driving-low, driving-high and three-state modes at the typ, min and max corners, subtracts the three-state current from the driving curves over the whole pad range, chops the clamp tables and writes [Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] with typ, min and max columns into one .ibs file. The written tables are then played back as a behavioural model in ngspice and compared with the transistor netlist at pad voltages that no sweep used.

The first pad is `sky130_fd_io__top_gpiov2` of the sky130 kit, in its strong push-pull mode. The design, its limits and what is not built yet are in [doc/guide.md](doc/guide.md), [doc/design_review.rst](doc/design_review.rst) and [signoff/pending](signoff/pending). The last extraction and playback are summarised in [reports/sky130_fd_io__top_gpiov2.md](reports/sky130_fd_io__top_gpiov2.md).

## Set-up and use

You need a machine with the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.13 with its venv module, libngspice, and the `signoff` command. Two commands do all the set-up:

```sh
make ibis     # creates .venv, installs what the package imports, writes build/ibis/sky130_fd_io__top_gpiov2.ibs
make check    # runs the tests, the extraction and then signoff run signoff/gpiov2.toml
```

`make ibis` also writes the extraction's figures to `build/ibis/sky130_fd_io__top_gpiov2.report.json`. `make check` fails when any of its three steps fails. `.ci/run` installs the missing system packages and calls `make check`.

Other commands run from the tree, with `PYTHONPATH=src .venv/bin/python -m odpad_ivwatch`:

| command | does |
| --- | --- |
| `extract PAD` | prepares the netlist, sweeps every corner (or reads the raw-sweep cache) and writes build/ibis/PAD.ibs |
| `playback PAD --corner C` | plays corner C's column back against the transistor netlist and prints its figures and every miss |
| `report PAD` | writes reports/PAD.md from the last extraction and the playback of every corner |

`make playback` runs the playback at tt, ss and ff. The package is never installed into the venv, so every copy of the tree runs its own sources.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/gpiov2.toml` runs the playback bench (`benches/playback.py`) at every corner of the locked specification, `signoff/gpiov2.limits.toml`, and plants each fault of `tests/faults/` in a copy of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which CI prints. The locked limits file is copied unchanged from the specification and must not be edited.

## Peer tools

The strict IBIS parser and its peer come with the next step. The PyPI package named pybis is an openBIS client and reads no IBIS. The nearest IBIS reader that PyPI serves is pyibis-ami, the parser of PyBERT.
