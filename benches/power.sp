loipix power: supply power at rest, bias currents included, from a settled transient
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options abstol=1e-15 chgtol=1e-20 vntol=1e-7
.control
save i(vsupply) v(hit)
tran 10n 40u
meas tran supply_current avg i(vsupply) from=20u to=40u
meas tran hit_at_rest max v(hit) from=20u to=40u
let power_uw = -supply_current*vdd*1e6
let supply_na = -supply_current*1e9
print power_uw supply_na
.endc
.end
