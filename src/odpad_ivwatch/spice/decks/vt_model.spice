* odpad_ivwatch V-t playback: ${title}
.options reltol=${reltol} gmin=${gmin} trtol=${trtol} num_threads=1

${subckts}

${instances}

.end
