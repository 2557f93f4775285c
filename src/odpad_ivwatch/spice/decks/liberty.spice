* odpad_ivwatch Liberty arcs: ${cell} at ${corner}

${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} gmin=${gmin} trtol=${trtol} num_threads=1

* supplies
${supplies}

* inputs, each a straight-ramp PWL set for every point
${inputs}

* pad fixture: a source that drives the pad through a switch, closed while it drives or precharges
Vpadsource pad_source 0 dc 0 pwl(0 0 1 0)
Vpadswitch pad_switch 0 dc 0 pwl(0 0 1 0)
Spad ${pad_node} pad_source pad_switch 0 padswitch
* ron of 1 ohm charges 30 pF in 30 ps and keeps the current step of a closing switch finite
.model padswitch sw vt=0.5 vh=0 ron=1 roff=1e12

* loads, set for every point
${loads}

Xdut ${ports} ${cell}

.end
