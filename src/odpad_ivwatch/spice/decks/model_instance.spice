* ${model}: ${description}
${levels}
Vpad_${tag} pad_${tag} pad_fixture_${tag} dc 0
Rfixture_${tag} pad_fixture_${tag} pad_drive_${tag} ${r_short}
${drive}
Xdut_${tag} ${ports} ${cell}
