loipix power: supply power at rest, bias currents included, from a settled transient
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
save i(vsupply) v(hit) v(vdd)
tran 10n 40u
meas tran supply_current avg i(vsupply) from=20u to=40u
meas tran hit_at_rest max v(hit) from=20u to=40u
meas tran supply_voltage avg v(vdd) from=20u to=40u
let power_uw = -supply_current*supply_voltage*1e6
let supply_na = -supply_current*1e9
print power_uw supply_na
.endc
.end
