* odpad_ivwatch behavioural playback: ${model} column ${column} at ${corner}
* Each pad node carries the B-source tables of one mode under one extrapolation convention.

Vindex index 0 dc 0
Bdrive drive 0 v = pwl(v(index),
${table})

${pads}

.end
