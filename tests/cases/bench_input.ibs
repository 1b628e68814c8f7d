[IBIS Ver]      5.0
[File Name]     bench_input.ibs
[File Rev]      1.0
[Source]        Test case of the bench tests, in the layout of an
                input file with one Input model.
[Notes]         Every column differs from the others; the tables are short.
|
[Component]     sg13g2_IOPadIn
[Manufacturer]  IHP SG13G2 open PDK (sg13g2_io)
[Package]
| variable      typ         min         max
R_pkg           0           0           0
L_pkg           5.3nH       5.3nH       5.3nH
C_pkg           0           0           0
|
[Pin]   signal_name   model_name
pad     pad           in
iovdd   iovdd         POWER
iovss   iovss         GND
|
[Model]       in
Model_type    Input
Vinl = 0.560V
Vinh = 0.620V
| variable          typ            min            max
C_comp              0.12400pF      0.11800pF      0.13100pF
|
[Temperature Range] 25.0           125.0          -40.0
[Voltage Range]     3.300V         3.000V         3.600V
|
[GND Clamp]
| Voltage I(typ)         I(min)         I(max)
-3.60     -180.000000m   -140.000000m   -220.000000m
-1.20     -41.000000m    -30.000000m    -52.000000m
-0.60     -0.300000m     -0.800000m     -0.100000m
0.00      0.000000m      0.000000m      0.000000m
3.00      0.001000m      0.002000m      0.000500m
3.30      0.001100m      0.002200m      0.000600m
3.60      0.001200m      0.002400m      0.000700m
7.20      0.002500m      0.003100m      0.001900m
|
[POWER Clamp]
| Voltage I(typ)         I(min)         I(max)
-4.20     198.000000m    155.000000m    243.000000m
-1.10     35.000000m     26.000000m     44.000000m
-0.60     0.400000m      1.000000m      0.200000m
0.00      0.000000m      0.000000m      0.000000m
3.00      0.000000m      0.000000m      0.000000m
7.20      -0.000400m     -0.000900m     -0.000200m
|
[End]
