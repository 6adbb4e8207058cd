loipix startup: baseline settling after a 10 us supply ramp, from OUT at either rail
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp_from=0 out_start=0
.ic v(xpixel.out)={out_start}

.control
save v(xpixel.out)

* from ground
tran 20n 400u uic
meas tran out_final avg v(xpixel.out) from=380u to=400u
let outside = abs(v(xpixel.out) - out_final) > 5m
let settle_low_us = vecmax(outside*time)*1e6
print settle_low_us

* from OUT at the supply
alterparam out_start=1.2
reset
tran 20n 400u uic
meas tran out_final avg v(xpixel.out) from=380u to=400u
let outside = abs(v(xpixel.out) - out_final) > 5m
let settle_high_us = vecmax(outside*time)*1e6
print settle_high_us

let low = tran1.settle_low_us
let settle_us = (low + settle_high_us + abs(low - settle_high_us))/2
print settle_us
.endc
.end
