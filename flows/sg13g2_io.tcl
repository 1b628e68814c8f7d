# Default flow: the sg13g2_io pads

define_corner typ -column typ -mos mos_tt -dio dio_tt -res res_typ -vdd 1.20 -iovdd 3.30 -temp 25
define_corner min -column min -mos mos_ss -dio dio_ss -res res_wcs -vdd 1.08 -iovdd 3.00 -temp 125
define_corner max -column max -mos mos_ff -dio dio_ff -res res_bcs -vdd 1.32 -iovdd 3.60 -temp -40

define_pad sg13g2_IOPadInOut30mA -kind bidirectional -model inout30ma
define_pad sg13g2_IOPadTriOut16mA -kind three-state -model triout16ma
define_pad sg13g2_IOPadOut30mA -kind output -model out30ma
define_pad sg13g2_IOPadOut16mA -kind output -model out16ma
define_pad sg13g2_IOPadOut4mA -kind output -model out4ma -fixture 500 -load_window 200e-9
define_pad sg13g2_IOPadIn -kind input -model in

# The V-t tables stay out of the written files while their playback misses the
# edge limit on unseen loads; the bench proves them from the candidates in build/vt.
foreach cell {sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut16mA sg13g2_IOPadOut30mA sg13g2_IOPadOut16mA
        sg13g2_IOPadOut4mA} {
    if {$cell eq "sg13g2_IOPadOut16mA"} {
        # the three-state 16 mA cell holds the same clamp devices
        sweep_iv $cell -compare sg13g2_IOPadTriOut16mA
    } else {
        sweep_iv $cell
    }
    measure_ccomp $cell
    measure_vt $cell
    write_ibis $cell -waveforms no
    playback $cell
}

# the input cell has clamps, C_comp and thresholds, and no edges
sweep_iv sg13g2_IOPadIn
measure_ccomp sg13g2_IOPadIn
write_ibis sg13g2_IOPadIn
playback sg13g2_IOPadIn
