loipix hits: missed, false, double and out-of-order hits over a charge sequence, at both middle trim codes
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* no charge from 5 to 20 us, then 300, 1000 and 3000 e-
Xcharge300 IN loipix_charge charge_e=300 start=20u
Xcharge1000 IN loipix_charge charge_e=1000 start=30u
Xcharge3000 IN loipix_charge charge_e=3000 start=42u

.control
save v(hit) v(xpixel.out)
tran 5n 55u
wrdata hits_code3.txt v(hit) v(xpixel.out)
alterparam code=4
reset
tran 5n 55u
wrdata hits_code4.txt v(hit) v(xpixel.out)
.endc
.end
