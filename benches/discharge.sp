loipix discharge: saturation current of Mf with IN at VBL and OUT 150 mV above it, settled from the supply ramp
.include ../spice/loipix_fb.spice
.include settings.spice

Vsupply VDD 0 PWL(0 0 10u {vdd})
Ibias_fb IB_FB 0 PWL(0 0 10u {ib_fb})
Vbaseline VBL 0 PWL(0 0 10u {vbl})
Vinput IN 0 PWL(0 0 10u {vbl})
Voutput OUT 0 PWL(0 0 10u {vbl+0.15})
Xfb IN OUT VBL IB_FB BL VDD 0 loipix_fb

.control
save i(voutput)
tran 1u 1.5m uic
let discharge = -i(voutput)*1e12
meas tran discharge_pa avg discharge from=1.4m to=1.5m
let error = abs(discharge/discharge_pa - 1)
meas tran settle_time when error=0.01 fall=last
let settle_us = settle_time*1e6
print discharge_pa settle_us
.endc
.end
