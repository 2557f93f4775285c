Bdrive_${tag} pad_drive_${tag} 0 v = pwl(v(index),
${table})