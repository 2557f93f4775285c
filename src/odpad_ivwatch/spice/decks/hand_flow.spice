* hand flow: every DC sweep of the extraction in one batch run
.control
set numdgt=15
set wr_singlescale
set wr_vecnames
shell touch ${loaded}
${sweeps}
shell touch ${finished}
quit
.endc
