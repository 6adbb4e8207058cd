loipix startup: baseline settling after a 10 us supply ramp, from OUT at either rail
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp_from=0 out_start=0
.ic v(xpixel.out)={out_start}

.options abstol=1e-15 chgtol=1e-20 vntol=1e-7
.control
save v(xpixel.out)

* from ground
tran 20n 400u uic
meas tran out_final avg v(xpixel.out) from=380u to=400u
let outside = abs(v(xpixel.out) - out_final) > 5m
let settle_low_us = vecmax(outside*time)*1e6

* from OUT at the supply
alterparam out_start=1.2
reset
tran 20n 400u uic
meas tran out_final_high avg v(xpixel.out) from=380u to=400u
let outside = abs(v(xpixel.out) - out_final_high) > 5m
let settle_high_us = vecmax(outside*time)*1e6

let settle_us = settle_low_us > settle_high_us ? settle_low_us : settle_high_us
print settle_us settle_low_us settle_high_us
.endc
.end
