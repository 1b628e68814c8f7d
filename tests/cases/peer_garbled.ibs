[IBIS Ver]      5.0
[File Name]     peer_garbled.ibs
[File Rev]      1.0
[Source]        Test case of the peer parser tests, written in the layout of
                lib/wobbl/ibis.tcl with a second model and a selector.
[Notes]         The I(min) current at 0.75 V in [Pulldown] is garbled.
|
[Component]     sg13g2_IOPadInOut30mA
[Manufacturer]  IHP SG13G2 open PDK (sg13g2_io)
[Package]
| Only the lead inductance of the SSTL noise reference is carried;
| R_pkg and C_pkg are zero.
| variable      typ         min         max
R_pkg           0           0           0
L_pkg           5.3nH       5.3nH       5.3nH
C_pkg           0           0           0
|
[Pin]   signal_name   model_name
pad     pad           pad_select
iovdd   iovdd         POWER
iovss   iovss         GND
|
[Model Selector] pad_select
inout30ma       bidirectional, 30 mA driver
input30ma       input only, driver held off
|
[Model]       inout30ma
Model_type    I/O
Polarity      Non-Inverting
Enable        Active-High
Vinl = 0.560V
Vinh = 0.620V
| C_comp is sorted: min holds the smallest and max the largest value.
| variable          typ            min            max
C_comp              0.22680pF      0.21739pF      0.23682pF
|
[Temperature Range] 25.0           125.0          -40.0
[Voltage Range]     3.300V         3.000V         3.600V
|
[Pulldown]
| Voltage I(typ)         I(min)         I(max)
-3.60     -32.339251m    -24.793388m    -40.273186m
-0.90     -26.828534m    -17.539680m    -36.918611m
0.00      0.000000m      0.000000m      0.000000m
0.75      19.905809m     11.98I060m     29.504126m
3.30      30.016326m     17.889960m     45.208831m
7.20      31.207711m     18.702004m     46.958202m
|
[Pullup]
| Voltage I(typ)         I(min)         I(max)
-4.20     38.604117m     25.112093m     52.908371m
0.00      0.000000m      0.000000m      0.000000m
1.60      -22.401873m    NA             -31.772018m
3.30      -34.809112m    -21.900734m    -48.130559m
7.20      -36.411006m    -22.813970m    -50.772181m
|
[GND Clamp]
| Voltage I(typ)         I(min)         I(max)
-3.60     -152.300000m   -94.424000m    -208.654000m
-0.60     -0.020000m     -0.010400m     -0.030400m
0.00      0.000000m      0.000002m      -0.000003m
3.30      0.000300m      0.000186m      0.000411m
7.20      0.000301m      0.000187m      0.000412m
|
[POWER Clamp]
| Voltage I(typ)         I(min)         I(max)
-4.20     173.400000m    107.510000m    237.558000m
-0.60     0.010000m      0.006200m      0.013700m
0.00      0.000000m      0.000002m      -0.000003m
7.20      0.000000m      0.000002m      -0.000003m
|
[Ramp]
| variable          typ            min            max
dV/dt_r             0.4659/0.4475n 0.2786/0.6520n 0.7147/0.3501n
dV/dt_f             0.4690/0.4888n 0.2794/0.6734n 0.7034/0.3816n
R_load = 50
|
[Model]       input30ma
Model_type    Input
Polarity      Non-Inverting
Vinl = 0.550V
Vinh = 0.640V
| C_comp is sorted: min holds the smallest and max the largest value.
| variable          typ            min            max
C_comp              0.11830pF      0.11274pF      0.12411pF
|
[Temperature Range] 25.0           125.0          -40.0
[Voltage Range]     3.300V         3.000V         3.600V
|
[GND Clamp]
| Voltage I(typ)         I(min)         I(max)
-3.60     -150.100000m   -93.062000m    -205.637000m
-0.60     -0.019000m     -0.009780m     -0.029030m
0.00      0.000000m      0.000002m      -0.000003m
3.30      0.000280m      0.000174m      0.000384m
7.20      0.000282m      0.000175m      0.000386m
|
[POWER Clamp]
| Voltage I(typ)         I(min)         I(max)
-4.20     171.900000m    106.578000m    235.503000m
-0.60     0.009000m      0.005580m      0.012330m
0.00      0.000000m      0.000002m      -0.000003m
7.20      0.000000m      0.000002m      -0.000003m
|
[End]
