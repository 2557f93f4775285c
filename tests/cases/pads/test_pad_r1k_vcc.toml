# Test pad of the project: clamp diodes, a push-pull driver held off and 1 kohm from PAD to Vcc (VDDIO).
# It runs at the operating points of sky130_fd_io__top_gpiov2, whose Liberty headers give the corners.

kit = "sky130"
cell = "test_pad_r1k_vcc"
pad = "PAD"
component = "test_pad_r1k_vcc"
model = "r1k_vcc"
netlist = "test_pad_r1k_vcc.spice"
models = "own"
liberty_cell = "sky130_fd_io__top_gpiov2"
liberty_input_voltage = "GENERAL_IO_VDDIO_VOLTAGE"
open = []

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
