loipix threshold: pulse threshold of a noiseless pixel against its static threshold, at trim codes 3 and 4
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param charge=1000
Xcharge IN loipix_charge charge_e={charge} start=5u
.csparam half_vdd={vdd/2}
.csparam vth_nominal={vbl+vth_offset}

.control
save v(hit) v(xpixel.out) v(vth)

* gain from 1000 e-
tran 5n 8u
meas tran out_rest avg v(xpixel.out) from=4u to=5u
meas tran out_peak max v(xpixel.out) from=5u to=8u
let gain_v_per_e = (out_peak - out_rest)/1000
set gain = "$&gain_v_per_e"

* Vectors live in the plot that made them, and every tran starts a new one, so the search
* keeps its state in shell variables.

foreach code 3 4
  alterparam code=$code

* static threshold: VTH falls at 2 mV/us until HIT rises
  alterparam charge=0
  reset
  let top = vth_nominal + 0.045
  let bottom = vth_nominal - 0.045
  alter @vthreshold[pwl] = [ 0 $&top 3u $&top 48u $&bottom ]
  tran 10n 48u
  meas tran vth_trip find v(vth) when v(hit)=half_vdd rise=1
  let static_e = (vth_nominal - vth_trip)/$gain
  set static_$code = "$&static_e"
  echo "static_code{$code}_e = $&static_e"

* pulse threshold: the smallest charge that fires, by bisection to 2.3 e-
  set low = 50
  set high = 350
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam charge=$middle
    reset
    tran 5n 8u
    meas tran hit_peak max v(hit) from=5u to=8u
    if hit_peak > half_vdd
      set high = $middle
    else
      set low = $middle
    end
  end
  let pulse_e = ($low + $high)/2
  set pulse_$code = "$&pulse_e"
  echo "pulse_code{$code}_e = $&pulse_e"
end

* the nominal pixel trims to the code whose static threshold lies nearer 200 e-
let step_e = $static_4 - $static_3
let pulse_threshold_e = $pulse_3
if abs($static_4 - 200) < abs($static_3 - 200)
  let pulse_threshold_e = $pulse_4
end
let centre_error_steps = abs(pulse_threshold_e - 200)/step_e
let agreement_3 = abs($pulse_3 - $static_3)/step_e
let agreement_4 = abs($pulse_4 - $static_4)/step_e
let pulse_static_steps = (agreement_3 + agreement_4 + abs(agreement_3 - agreement_4))/2
print step_e pulse_threshold_e centre_error_steps pulse_static_steps
.endc
.end
