* Test pad: 2 pF from PAD to VSSIO, with a 1 Gohm path for DC
.subckt test_capacitor_pad PAD OE_N OUT VDDIO VCCD VSSIO
C1 PAD VSSIO 2p
Rleak PAD VSSIO 1g
Renable OE_N VSSIO 1meg
Rdata OUT VSSIO 1meg
Rio VDDIO VSSIO 1meg
Rcore VCCD VSSIO 1meg
.ends test_capacitor_pad
