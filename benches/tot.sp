loipix tot: time over threshold of ten charges from 300 to 3000 e-, one pulse every 8 us
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Xcharge1 IN loipix_charge charge_e=300 start=10u
Xcharge2 IN loipix_charge charge_e=600 start=18u
Xcharge3 IN loipix_charge charge_e=900 start=26u
Xcharge4 IN loipix_charge charge_e=1200 start=34u
Xcharge5 IN loipix_charge charge_e=1500 start=42u
Xcharge6 IN loipix_charge charge_e=1800 start=50u
Xcharge7 IN loipix_charge charge_e=2100 start=58u
Xcharge8 IN loipix_charge charge_e=2400 start=66u
Xcharge9 IN loipix_charge charge_e=2700 start=74u
Xcharge10 IN loipix_charge charge_e=3000 start=82u

.control
save v(hit)
tran 5n 90u
wrdata tot_wave.txt v(hit)
.endc
.end
