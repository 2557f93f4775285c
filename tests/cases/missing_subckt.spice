* Test netlist whose top cell uses a subcircuit that is defined nowhere
.subckt test_broken_pad PAD VSSIO
Xinner PAD VSSIO test_not_defined
.ends test_broken_pad
