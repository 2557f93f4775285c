* pad drive for DC sweeps, the AC analysis and the fixture source of transients
Vdrive pad_drive 0 dc 0 ac 1 pwl(0 0 1 0)
