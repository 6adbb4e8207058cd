loipix tot: time over threshold of ten charges from 300 to 3000 e-, each from a settled pixel, and a train of the same charges
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param charge=0 train=0
Xcharge IN loipix_charge charge_e={charge} start=2u

* the train: one pulse every 8 us, which lifts the held baseline by its duty cycle
Xtrain1 IN loipix_charge charge_e={300*train} start=10u
Xtrain2 IN loipix_charge charge_e={600*train} start=18u
Xtrain3 IN loipix_charge charge_e={900*train} start=26u
Xtrain4 IN loipix_charge charge_e={1200*train} start=34u
Xtrain5 IN loipix_charge charge_e={1500*train} start=42u
Xtrain6 IN loipix_charge charge_e={1800*train} start=50u
Xtrain7 IN loipix_charge charge_e={2100*train} start=58u
Xtrain8 IN loipix_charge charge_e={2400*train} start=66u
Xtrain9 IN loipix_charge charge_e={2700*train} start=74u
Xtrain10 IN loipix_charge charge_e={3000*train} start=82u

.control
save v(hit)

* Each charge starts from the operating point. A pulse lifts BL and BL returns with a time
* constant of tens of microseconds, so pulses close together would not meet the same threshold.
foreach charge 300 600 900 1200 1500 1800 2100 2400 2700 3000
  alterparam charge=$charge
  reset
  tran 5n 9u
  wrdata tot_single_{$charge}.txt v(hit)
end

alterparam charge=0
alterparam train=1
reset
tran 5n 90u
wrdata tot_wave.txt v(hit)
.endc
.end
