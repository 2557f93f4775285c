Vdrive_${tag} pad_drive_${tag} 0 dc 0 ac 1 pwl(0 0 1 0)