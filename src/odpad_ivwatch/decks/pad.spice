* odpad_ivwatch pad fixture: ${cell} at ${corner}

${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} gmin=${gmin} num_threads=1

* supplies
${supplies}

* static inputs
${levels}

* enable and data, altered for each mode
Venable ${enable_node} 0 dc 0
Vdata ${data_node} 0 dc 0

* pad current is -i(vpad), positive into the pad
Vpad ${pad_node} pad_drive dc 0
${drive}

Xdut ${ports} ${cell}

.end
