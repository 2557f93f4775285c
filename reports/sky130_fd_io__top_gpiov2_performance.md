# sky130_fd_io__top_gpiov2: extraction time against the hand flow

The three corners of sky130_fd_io__top_gpiov2 were extracted with an empty cache and then swept again as the hand flow, which is one `ngspice -b` run a corner with `.lib` of the kit's models, `.include` of the whole kit netlist with the substitutions of netlist.toml, the extraction's fixture and one `dc` command for each coarse span and each fine run of the extraction. The limit of a corner is one load plus the points, taken from the extraction's own load and sweep times. Both flows ran 3 corners at a time with one ngspice thread each, on 8 cores.

The record was made by `ivwatch perf sky130_fd_io__top_gpiov2 --workers 3 --report reports/sky130_fd_io__top_gpiov2_performance.md` on 2026-12-20 with ngspice-45 (libngspice for the extraction, the ngspice program for the hand flow).

## Time by corner

| corner | extraction load (s) | extraction sweeps (s) | extraction other work (s) | extraction (s) | hand flow load (s) | hand flow sweeps (s) | hand flow (s) | limit (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 38.3 | 42.8 | 67.0 | 148.1 | 38.2 | 43.1 | 81.7 | 81.1 |
| ss | 38.0 | 42.3 | 64.1 | 144.4 | 38.2 | 43.6 | 82.1 | 80.3 |
| ff | 37.9 | 136.2 | 135.7 | 309.8 | 42.9 | 125.4 | 168.6 | 174.1 |

Other work is the sweeps with a scaled multiplier, C_comp by AC and by charge, and the ramp transients.

## Totals and ratios

The wall clock of the extraction is the whole `extract` call, with netlist preparation, tables and writing. The wall clock of the hand flow runs from the first launch to the last exit. The limit's wall clock is its largest corner when every corner has its own worker.

| figure | extraction | hand flow | limit | hand / extraction | extraction / limit | hand / limit |
| --- | --- | --- | --- | --- | --- | --- |
| wall clock (s) | 312.1 | 168.7 | 174.1 | 0.54 | 1.79 | 0.97 |
| sum over corners (s) | 602.3 | 332.4 | 335.4 | 0.55 | 1.80 | 0.99 |

The extraction also measures C_comp, repeats the three-state sweep with the substituted device scaled and simulates the ramp transients, none of which the hand flow does. Its sweep part (load and sweeps, the limit column) is the like-for-like figure, and hand / limit compares the hand flow with it.

The hand flow finished under the limit. Its loads took 39.8 s on average against 38.1 s in the extraction, whose load time also covers starting libngspice through InSpice, and its sweeps took 70.7 s against 73.7 s.

## Same points

The hand flow's currents were compared with the extraction's kept currents at all 3112 points, with a tolerance of 1e-06 of the current or 1e-12 A, whichever is larger. The largest difference was 5.55e-17 A at 0.040 V in the high sweep at ff, which is 5.45e-10 of the tolerance there.
