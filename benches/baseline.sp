loipix baseline: OUT at rest over 0 to 70 C and 0 to 10 pA of leakage, at the corner's process and supply
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
* Each operating point is the end of the simulator's start-up transient, which outlasts the
* start-up of the replica loop.
foreach leakage 0 1e-11
  alterparam ileak=$leakage
  reset
  foreach celsius 0 27 70
    option temp=$celsius
    op
    let out_settled = v(xpixel.out)
    set out_{$celsius}_{$leakage} = "$&out_settled"
  end
end

let dry = vector(3)
let wet = vector(3)
let dry[0] = $out_0_0
let dry[1] = $out_27_0
let dry[2] = $out_70_0
let wet[0] = $out_0_1e-11
let wet[1] = $out_27_1e-11
let wet[2] = $out_70_1e-11
let highest = (vecmax(dry) + vecmax(wet) + abs(vecmax(dry) - vecmax(wet)))/2
let lowest = (vecmin(dry) + vecmin(wet) - abs(vecmin(dry) - vecmin(wet)))/2
let shift_mv = (highest - lowest)*1000
let leakage_shift_mv = vecmax(abs(wet - dry))*1000
let temperature_shift_mv = (vecmax(dry) - vecmin(dry))*1000
print shift_mv leakage_shift_mv temperature_shift_mv
.endc
.end
