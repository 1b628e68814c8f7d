[IBIS Ver]      5.0
[File Name]     bench_output.ibs
[File Rev]      1.0
[Source]        Test case of the bench tests, in the layout of an
                output-only file with a split and a combined model.
[Notes]         Every column differs from the others; the tables are short.
|
[Component]     sg13g2_IOPadOut30mA
[Manufacturer]  IHP SG13G2 open PDK (sg13g2_io)
[Package]
| variable      typ         min         max
R_pkg           0           0           0
L_pkg           5.3nH       5.3nH       5.3nH
C_pkg           0           0           0
|
[Pin]   signal_name   model_name
pad     pad           out30ma
iovdd   iovdd         POWER
iovss   iovss         GND
|
[Model Selector] out30ma
out30ma_split     clamp current in the clamp tables
out30ma_combined  clamp current in the pull tables
|
[Model]       out30ma_split
Model_type    Output
Polarity      Non-Inverting
| variable          typ            min            max
C_comp              0.20100pF      0.19200pF      0.21300pF
|
[Temperature Range] 25.0           125.0          -40.0
[Voltage Range]     3.300V         3.000V         3.600V
|
[Pulldown]
| Voltage I(typ)         I(min)         I(max)
-3.60     -31.200000m    -19.100000m    -45.300000m
-0.61     -16.400000m    -10.200000m    -24.100000m
0.00      0.000000m      0.000000m      0.000000m
0.51      15.200000m     9.200000m      22.400000m
3.00      29.700000m     17.700000m     44.800000m
3.30      30.000000m     17.800000m     45.200000m
3.60      30.200000m     18.000000m     45.400000m
7.20      41.300000m     24.600000m     62.100000m
|
[Pullup]
| Voltage I(typ)         I(min)         I(max)
-4.20     27.300000m     16.200000m     41.100000m
-0.60     13.100000m     8.000000m      19.600000m
0.00      0.000000m      0.000000m      0.000000m
1.20      -22.300000m    -13.200000m    -33.800000m
3.00      -31.600000m    -18.900000m    -47.500000m
3.30      -32.000000m    -19.100000m    -48.100000m
3.60      -32.300000m    -19.300000m    -48.600000m
7.20      -40.200000m    -24.100000m    -60.500000m
|
[GND Clamp]
| Voltage I(typ)         I(min)         I(max)
-3.60     -190.000000m   -150.000000m   -230.000000m
-0.60     -0.400000m     -0.900000m     -0.200000m
0.00      0.000000m      0.000000m      0.000000m
3.00      0.001000m      0.002000m      0.000500m
3.30      0.001100m      0.002200m      0.000600m
3.60      0.001200m      0.002400m      0.000700m
7.20      0.001200m      0.002400m      0.000700m
|
[POWER Clamp]
| Voltage I(typ)         I(min)         I(max)
-4.20     205.000000m    160.000000m    250.000000m
-0.60     0.500000m      1.100000m      0.300000m
0.00      0.000000m      0.000000m      0.000000m
3.00      0.000000m      0.000000m      0.000000m
7.20      0.000000m      0.000000m      0.000000m
|
[Ramp]
| variable          typ            min            max
dV/dt_r             0.8295/0.8052n 0.5107/1.1709n 1.1956/0.6091n
dV/dt_f             0.8454/0.9499n 0.5133/1.3763n 1.2202/0.7027n
R_load = 50
|
[Model]       out30ma_combined
Model_type    Output
Polarity      Non-Inverting
| variable          typ            min            max
C_comp              0.20100pF      0.19200pF      0.21300pF
|
[Temperature Range] 25.0           125.0          -40.0
[Voltage Range]     3.300V         3.000V         3.600V
|
[Pulldown]
| Voltage I(typ)         I(min)         I(max)
-3.60     -221.200000m   -169.100000m   -275.300000m
-0.61     -16.800000m    -11.100000m    -24.300000m
0.00      0.000000m      0.000000m      0.000000m
0.51      15.200000m     9.200000m      22.400000m
3.00      29.701000m     17.702000m     44.800500m
3.30      30.001100m     17.802200m     45.200600m
3.60      30.201200m     18.002400m     45.400700m
7.20      41.301200m     24.602400m     62.100700m
|
[Pullup]
| Voltage I(typ)         I(min)         I(max)
-4.20     232.300000m    176.200000m    291.100000m
-0.60     13.600000m     9.100000m      19.900000m
0.00      0.000000m      0.000000m      0.000000m
1.20      -22.300000m    -13.200000m    -33.800000m
3.00      -31.600000m    -18.900000m    -47.500000m
3.30      -32.000000m    -19.100000m    -48.100000m
3.60      -32.300000m    -19.300000m    -48.600000m
7.20      -40.200000m    -24.100000m    -60.500000m
|
[GND Clamp]
| Voltage I(typ)         I(min)         I(max)
-3.60     0.000000m      0.000000m      0.000000m
7.20      0.000000m      0.000000m      0.000000m
|
[POWER Clamp]
| Voltage I(typ)         I(min)         I(max)
-4.20     0.000000m      0.000000m      0.000000m
7.20      0.000000m      0.000000m      0.000000m
|
[Ramp]
| variable          typ            min            max
dV/dt_r             0.8295/0.8052n 0.5107/1.1709n 1.1956/0.6091n
dV/dt_f             0.8454/0.9499n 0.5133/1.3763n 1.2202/0.7027n
R_load = 50
|
[End]
