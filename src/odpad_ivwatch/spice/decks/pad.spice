* odpad_ivwatch pad fixture: ${cell} at ${corner}

${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} gmin=${gmin} trtol=${trtol} num_threads=1

* supplies
${supplies}

* static inputs
${levels}

* enable and data, altered for each mode; the data pulse is set for each edge
${controls}

* pad current is -i(vpad), positive into the pad
Vpad ${pad_node} pad_fixture dc 0

* fixture branch: a few micro-ohms for DC sweeps, R_load for transients
Rfixture pad_fixture pad_drive ${r_short}
${drive}

Xdut ${ports} ${cell}

.end
