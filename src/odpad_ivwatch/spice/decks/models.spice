* odpad_ivwatch input models of ${cell} at ${corner}: ${names}

${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} gmin=${gmin} trtol=${trtol} num_threads=1

* supplies, shared by every instance
${supplies}

* the index source of playback; the sweeps leave it at 0
Vindex index 0 dc 0

${instances}

.end
