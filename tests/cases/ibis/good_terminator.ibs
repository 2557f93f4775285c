[IBIS Ver]          5.0
[File Name]         good_terminator.ibs
[File Rev]          1.0
[Date]              1970-01-01
[Source]
Made-up values for the tests of the strict IBIS reader.
[Notes]
A test case of the IBIS reader, written by generate.py in tests/cases/ibis.
[Disclaimer]
The values describe no real pad.
[Copyright]
None.

[Component]         nokit_pad
[Manufacturer]      nokit
[Package]
| The model is of the die alone, with no package, so R, L and C are 0.
|                   typ         min         max
R_pkg               0           0           0
L_pkg               0           0           0
C_pkg               0           0           0

[Pin]   signal_name         model_name          R_pin L_pin C_pin
PAD     PAD                 nokit_term          NA    NA    NA

[Model]             nokit_term
Model_type          Terminator
|                   typ         min         max
C_comp              1.234p      1.100p      1.420p

|                   typ         min         max
[Temperature Range] 25.00       100.0       -40.00
[Voltage Range]     3.300       3.000       3.600

[GND Clamp]
| Voltage  I(typ)  I(min)  I(max)
-3.300              -234.5m     -194.6m     -279.1m
-1.500              -45.67m     -37.91m     -54.35m
-800.0m             -12.34u     -10.24u     -14.68u
0                   0           0           0

[POWER Clamp]
| Voltage  I(typ)  I(min)  I(max)
-3.300              198.7m      160.9m      244.4m
-1.500              38.76m      31.40m      47.67m
-800.0m             2.345u      1.899u      2.884u
0                   0           0           0

[End]
