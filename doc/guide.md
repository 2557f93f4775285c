# User guide

odpad_ivwatch turns a kit's transistor netlist of an I/O pad into the I-V tables of an IBIS model and proves them by playback. You run one extraction for a pad, which simulates every corner in its own libngspice session, and signoff then plays each corner's column of the written model back against the same netlist at pad voltages that no sweep used.

## Flow

| step | module | reads | writes |
| --- | --- | --- | --- |
| corners | corners.py | the pad file and the kit's Liberty headers | one corner per IBIS column |
| netlist | netlist.py | the kit's SPICE netlist and netlist.toml | build/netlist/CELL.spice |
| sweep | session.py, sweep.py, decks/pad.spice | pad file, corner, prepared netlist | raw curves, cached in build/raw/ |
| subtract | subtract.py | raw curves | per-corner tables |
| assemble | tables.py | per-corner tables | typ/min/max tables on one voltage axis |
| write | ibis/write.py | tables, C_comp, pad file | build/ibis/CELL.ibs and CELL.report.json |
| playback | playback.py, benches/playback.py, decks/playback_*.spice | .ibs, raw curves, netlist | the four figures and the miss list |

The prepared netlist holds only the 95 subcircuits that gpiov2 uses. netlist.toml lists its one substitution with the reason. signoff simulates that same file (library key `schematic`).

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

## Playback

The bench plays one column back at a time. Enable pin and polarity come from the Liberty three_state attribute of PAD, not from the pad file. One unseen pad voltage is drawn in every interval of each mode's grid (fixed seed, at least 2 mV from any grid point or row), and the transistor netlist is swept over them through an index source, one DC sweep per mode. The model side is a second ngspice circuit whose pad nodes carry B-source pwl() tables, once with slope extrapolation and once with a flat row added beyond each end.

| figure | what | bound |
| --- | --- | --- |
| low_excess, high_excess, z_excess | worst \|I_model - I_transistor\| / max(0.05 \|I_transistor\|, 50 uA) at the unseen points of the mode, worse convention | 1.0 |
| sum_excess | the same against the swept curves at every grid point of every mode | 1.0 |

Each run folder holds misses.csv (figure, mode, corner, pad voltage, model and transistor current, excess, convention) and figures.json. `ivwatch playback` prints the same list.

## Cache

A corner's raw curves are kept in build/raw/ under a key made of the content hashes of every file the corner's `.lib` section reads, the prepared netlist (by content, not path), the pad file, the deck text, the sweep plan, the settings and the libngspice library. A change to any of them simulates again. A change to subtraction, row choice or the writer does not.

## Faults

Each fault under tests/faults/ is a patch that signoff plants in a copy of the project and its build.

| fault | part | fails |
| --- | --- | --- |
| pullup left GND-relative | tables.py | playback_high |
| three-state curve subtracted twice | subtract.py | playback_low |
| currents written in mA under an A header | ibis/write.py | playback_low |
| min and max columns exchanged | tables.py | playback_low |
| enable polarity inverted | pads/sky130_fd_io__top_gpiov2.toml | playback_z |
| three-state current taken as zero | subtract.py | playback_z |
| three-state sweep removed | sweep.py | `make ibis` stops with "three-state sweep is missing" |
