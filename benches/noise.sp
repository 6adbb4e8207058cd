loipix noise: output noise from .noise, 1 kHz to 100 MHz, over the gain from a 1000 e- pulse
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the leakage makes its shot noise here only
.param shot_noise=1

Xcharge IN loipix_charge charge_e=1000 start=5u
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input IN 1e15 noisy=0

.control
noise v(xpixel.out) vnoise_input dec 40 1k 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
set filetype=ascii
write noise_devices.raw
setplot noise2
let leakage_noise_uv = onoise_total_r.xsensor.rshot*1e6
print leakage_noise_uv

save v(xpixel.out)
tran 2n 8u
meas tran out_rest find v(xpixel.out) at=4.9u
meas tran out_peak max v(xpixel.out) from=5u to=8u
let gain_v_per_e = (out_peak - out_rest)/1000
echo "$&gain_v_per_e" > gain.txt
.endc
.end
