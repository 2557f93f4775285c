# Regression of sky130_fd_io__top_gpiov2: tt with the temperature 100 C

This report was written by `ivwatch regress sky130_fd_io__top_gpiov2 --corner tt --temp 100 --report reports/sky130_fd_io__top_gpiov2_regress_tt_temp100.md` on 2026-12-20 with ngspice-45, on 8 cores in 0 s. The sweeps of tt were run again with the temperature 100 C into build/regress/sky130_fd_io__top_gpiov2/tt_temp100, tt in 207 s on one core (read from that folder's cache by this command). The fresh summaries were compared with the accepted ones in tests/cases/sky130_fd_io__top_gpiov2/ point by point on the 50 mV grid of every table, before row choice. A value has moved when it differs from the accepted value by more than 1 playback bound (5 % of the accepted current or 50 uA, whichever is larger). Where the summaries hold the output waveforms, they were compared on their fixed time grid, and a waveform value has moved when it differs by more than 1 % of the accepted waveform's swing.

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

851 of 1294 values moved. Every table moved somewhere.

## Moved waveforms

| corner | waveform | time (ns) | values moved | largest move at (ns) | accepted (V) | now (V) | swing (V) | of the tolerance |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | rising waveform into 50 ohm to 0 V | 1.1 to 1.1 | 1 | 1.1 | -0.0463635 | -0.0246657 | 1.513 | 1.43 |
| tt | rising waveform into 50 ohm to 0 V | 1.3 to 1.4 | 2 | 1.3 | -0.00407568 | -0.0463939 | 1.513 | 2.8 |
| tt | rising waveform into 50 ohm to 0 V | 1.6 to 200.0 | 155 | 2.9 | 0.893136 | 0.415367 | 1.513 | 31.6 |
| tt | rising waveform into 50 ohm to Vcc | 0.0 to 1.4 | 15 | 1.1 | 2.81576 | 1.92319 | 2.573 | 34.7 |
| tt | falling waveform into 50 ohm to 0 V | 0.0 to 1.4 | 15 | 1.0 | 0.361113 | 0.901583 | 1.513 | 35.7 |
| tt | falling waveform into 50 ohm to Vcc | 1.2 to 1.2 | 1 | 1.2 | 3.31668 | 3.3432 | 2.573 | 1.03 |
| tt | falling waveform into 50 ohm to Vcc | 1.6 to 200.0 | 155 | 7.5 | 1.36125 | 1.95467 | 2.573 | 23.1 |

## Changed inputs

| corner | input | accepted | now |
| --- | --- | --- | --- |
| tt | change temp | absent | 100.0 |
| tt | conditions temp_c | 25.0 | 100.0 |
| tt | inputs deck | bbd00f7d9c5a34d4 | fd4b183d81bcfe14 |
