* pad drive for DC sweeps and the AC analysis
Vdrive pad_drive 0 dc 0 ac 1
