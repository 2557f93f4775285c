* test pad: clamp diodes, a push-pull driver and 1 kohm from PAD to Vcc (VDDIO)

.subckt test_pad_r1k_vcc PAD OUT OE_N VDDIO VCCD VSSIO

* termination
Rterm PAD VDDIO 1k

* clamp diodes and pad capacitance
Dgnd VSSIO PAD clamp
Dpower PAD VDDIO clamp
Cpad PAD VSSIO 1p

* gate drive at VDDIO level: OUT and the active-low OE_N as shares of VCCD
Bgaten gaten VSSIO v = v(VDDIO,VSSIO) * (1 - min(max(v(OUT,VSSIO)/v(VCCD,VSSIO), 0), 1))
+ * (1 - min(max(v(OE_N,VSSIO)/v(VCCD,VSSIO), 0), 1))
Bgatep gatep VSSIO v = v(VDDIO,VSSIO) * (1 - min(max(v(OUT,VSSIO)/v(VCCD,VSSIO), 0), 1)
+ * (1 - min(max(v(OE_N,VSSIO)/v(VCCD,VSSIO), 0), 1)))

* driver; its bulk junctions carry no current, so the clamp diodes alone clamp
Mdown PAD gaten VSSIO VSSIO drivern w=180u l=1u
Mup PAD gatep VDDIO VDDIO driverp w=450u l=1u

.model clamp d (is=1e-15 n=1.0 rs=2 cjo=0.3p)
.model drivern nmos (level=1 vto=0.7 kp=1e-4 lambda=0.05 is=0)
.model driverp pmos (level=1 vto=-0.7 kp=4e-5 lambda=0.05 is=0)
.ends test_pad_r1k_vcc
