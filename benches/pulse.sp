loipix pulse: charge gain, arrival time and time over threshold at 1000 e-
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Xcharge IN loipix_charge charge_e=1000 start=5u

.control
save v(hit) v(xpixel.out) v(in)
tran 2n 15u
wrdata pulse_wave.txt v(hit) v(xpixel.out)
meas tran in_lowest min v(in) from=5u to=6u
meas tran in_rest find v(in) at=4.9u
let in_dip_mv = (in_rest - in_lowest)*1000
print in_dip_mv
.endc
.end
