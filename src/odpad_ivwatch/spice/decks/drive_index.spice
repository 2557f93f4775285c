* pad drive stepped through a list of voltages by an index source
Vindex index 0 dc 0
Bdrive pad_drive 0 v = pwl(v(index),
${table})
