# Regression of sky130_fd_io__top_gpiov2: tt with the temperature 100 C

This report was written by `ivwatch regress sky130_fd_io__top_gpiov2 --corner tt --temp 100 --report reports/sky130_fd_io__top_gpiov2_regress_tt_temp100.md` on 2026-12-20 with ngspice-45, on 8 cores in 1 s. The sweeps of tt were run again with the temperature 100 C into build/regress/sky130_fd_io__top_gpiov2/tt_temp100, tt in 99 s on one core (read from that folder's cache by this command). The fresh summaries were compared with the accepted ones in tests/cases/sky130_fd_io__top_gpiov2/ point by point on the 50 mV grid of every table, before row choice. A value has moved when it differs from the accepted value by more than 1 playback bound (5 % of the accepted current or 50 uA, whichever is larger).

## Moved tables

| corner | table | table voltage (V) | values moved | largest move at pad (V) | accepted (A) | now (A) | change of \|I\| | of the tolerance |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | [Pulldown] | -3.30 to -0.90 | 49 | -1.40 | -6.3806e-02 | -5.3861e-02 | -15.6% | 3.12 |
| tt | [Pulldown] | -0.70 to -0.05 | 14 | -0.05 | -4.8538e-03 | -3.7887e-03 | -21.9% | 4.39 |
| tt | [Pulldown] | 0.05 to 6.60 | 132 | 0.05 | 4.7751e-03 | 3.7238e-03 | -22.0% | 4.4 |
| tt | [Pullup] | -3.30 to -1.90 | 29 | 6.60 | 2.6222e-02 | 2.3674e-02 | -9.7% | 1.94 |
| tt | [Pullup] | -1.35 to -0.90 | 10 | 4.35 | 1.9675e-02 | 2.8233e-02 | +43.5% | 8.7 |
| tt | [Pullup] | -0.80 to -0.05 | 16 | 3.35 | 1.5164e-03 | 1.2655e-03 | -16.5% | 3.31 |
| tt | [Pullup] | 0.05 to 6.60 | 132 | 3.25 | -1.4875e-03 | -1.2416e-03 | -16.5% | 3.31 |
| tt | [GND Clamp] | -3.60 to -0.50 | 63 | -0.75 | -6.4800e-02 | -5.5076e-03 | -91.5% | 18.3 |
| tt | [POWER Clamp] | -3.60 to -0.55 | 62 | 4.25 | 5.5709e-02 | 3.4764e-03 | -93.8% | 18.8 |

507 of 610 values moved. Every table moved somewhere.

## Changed inputs

| corner | input | accepted | now |
| --- | --- | --- | --- |
| tt | change temp | absent | 100.0 |
| tt | conditions temp_c | 25.0 | 100.0 |
| tt | inputs deck | c34dcdb1b858a1df | 61f1bda34b7b86e6 |
