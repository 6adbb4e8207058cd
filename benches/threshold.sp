loipix threshold: pulse threshold of a noiseless pixel against its static threshold, at trim codes 3 and 4
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param charge=1000
Xcharge IN loipix_charge charge_e={charge} start=5u
.csparam half_vdd={vdd/2}
.csparam vbl_rest={vbl}

.control
save v(hit) v(xpixel.out) v(xpixel.bl)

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

* Static threshold: VBL, and OUT with it, falls 15 mV and then rises at 2 mV/us until HIT
* rises. BL lags OUT on both ramps, so the threshold is OUT over BL at the rising edge.
  alterparam charge=0
  reset
  let vbl_low = vbl_rest - 0.015
  let vbl_high = vbl_rest + 0.030
  alter @vbaseline[pwl] = [ 0 $&vbl_rest 2u $&vbl_rest 7u $&vbl_low 29.5u $&vbl_high ]
  tran 10n 29.5u 0 50n
  meas tran trip_time when v(hit)=half_vdd rise=1 td=7u
  meas tran out_trip find v(xpixel.out) at=trip_time
  meas tran bl_trip find v(xpixel.bl) at=trip_time
  let static_e = (out_trip - bl_trip)/$gain
  set static_$code = "$&static_e"
  echo "static_code{$code}_e = $&static_e"

* pulse threshold: the smallest charge that fires, by bisection to 1.6 e-; a bound that
* never moves means the threshold lies outside the search, which is an error
  set low = 0
  set high = 400
  set fired = 0
  set missed = 0
  repeat 8
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam charge=$middle
    reset
    alter @vbaseline[pwl] = [ 0 $&vbl_rest 1 $&vbl_rest ]
    tran 5n 8u 0 20n
    meas tran hit_peak max v(hit) from=5u to=8u
    if hit_peak > half_vdd
      set high = $middle
      set fired = 1
    else
      set low = $middle
      set missed = 1
    end
  end
  if $fired = 0
    echo "error: code $code fires at no charge up to 400 e-"
    quit 1
  end
  if $missed = 0
    echo "error: code $code fires at every charge down to 2 e-"
    quit 1
  end
  let pulse_e = ($low + $high)/2
  set pulse_$code = "$&pulse_e"
  echo "pulse_code{$code}_e = $&pulse_e"
end

* middle codes against 200 e-, and the room that 300 e- has above both
let static_mean_e = ($static_3 + $static_4)/2
print static_mean_e
let step_e = $static_4 - $static_3
let middle_error_steps = abs(($pulse_3 + $pulse_4)/2 - 200)/step_e
let margin_300e = 300 - max($pulse_3, $pulse_4)
let agreement_3 = abs($pulse_3 - $static_3)/step_e
let agreement_4 = abs($pulse_4 - $static_4)/step_e
let pulse_static_steps = max(agreement_3, agreement_4)
print step_e middle_error_steps margin_300e pulse_static_steps
.endc
.end
