loipix baseline: OUT at rest over 0 to 70 C and 0 to 10 pA of leakage, at the corner's process and supply
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options abstol=1e-15 chgtol=1e-20 vntol=1e-7
.control
save v(xpixel.out)
alterparam ileak=0
reset
dc temp 0 70 35
let dry = v(xpixel.out)
alterparam ileak=1e-11
reset
dc temp 0 70 35
let wet = v(xpixel.out)
let highest = vecmax(dry) > vecmax(wet) ? vecmax(dry) : vecmax(wet)
let lowest = vecmin(dry) < vecmin(wet) ? vecmin(dry) : vecmin(wet)
let shift_mv = (highest - lowest)*1000
let leakage_shift_mv = (wet[1] - dry[1])*1000
let temperature_shift_mv = (vecmax(dry) - vecmin(dry))*1000
print shift_mv leakage_shift_mv temperature_shift_mv
.endc
.end
