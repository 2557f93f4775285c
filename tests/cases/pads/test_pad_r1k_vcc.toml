# Test pad of the project: clamp diodes, a push-pull driver held off and 1 kohm from PAD to Vcc (VDDIO).
# It runs at the operating points of sky130_fd_io__top_gpiov2, whose Liberty headers give the corners.

cell = "test_pad_r1k_vcc"
pad = "PAD"
component = "test_pad_r1k_vcc"
model = "r1k_vcc"
netlist = "test_pad_r1k_vcc.spice"
models = "own"
liberty_dir = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib"
liberty_input_voltage = "GENERAL_IO_VDDIO_VOLTAGE"
open = []

[corners]
typ = { name = "tt", process = "tt", liberty = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib" }
min = { name = "ss", process = "ss", liberty = "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib" }
max = { name = "ff", process = "ff", liberty = "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib" }

[supplies]
reference = "VDDIO"
core = "VCCD"
pins = { VCCD = "VCCD", VDDIO = "VDDIO", VSSIO = "VSSIO" }

# The driver is held off, so the pad is an input pad: it has no enable and no data pin
[levels]
OE_N = "VCCD"
OUT = "0"

[ibis]
manufacturer = "odpad_ivwatch test case"
copyright = ["The test netlist is part of odpad_ivwatch."]
