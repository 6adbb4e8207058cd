loipix startup: baseline settling after a 10 us ramp of the supply, references and bias currents, and recovery from OUT railed by a large charge
.include ../spice/loipix_pixel.spice
.include sensor.spice
.include pixel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp_from=0 flood=0
Xflood IN loipix_charge charge_e={flood} start=600u

.control
save v(xpixel.out) v(xpixel.bl)

* power-up from ground; the replica loop charges 300 fF on its own node from 1 nA
tran 50n 800u uic
wrdata startup_ramp.txt v(xpixel.out) v(xpixel.bl)

* 30000 e- at 600 us rail OUT
alterparam flood=30000
reset
tran 50n 800u uic
meas tran out_railed max v(xpixel.out) from=600u to=610u
wrdata startup_flood.txt v(xpixel.out) v(xpixel.bl)
.endc
.end
