* fixture source, left open through Rfixture, and the playback loads, each behind its own switch
Vdrive pad_drive 0 dc 0 pwl(0 0 1 0)
${loads}
