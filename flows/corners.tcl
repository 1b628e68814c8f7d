# Corners of the sg13g2_io pads

define_corner typ -column typ -mos mos_tt -dio dio_tt -res res_typ -vdd 1.20 -iovdd 3.30 -temp 25
define_corner min -column min -mos mos_ss -dio dio_ss -res res_wcs -vdd 1.08 -iovdd 3.00 -temp 125
define_corner max -column max -mos mos_ff -dio dio_ff -res res_bcs -vdd 1.32 -iovdd 3.60 -temp -40
