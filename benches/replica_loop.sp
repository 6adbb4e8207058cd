loipix replica loop: loop gain of the level-shifted replica, opened at the follower gate
.include ../spice/loipix_fb.spice
.include settings.spice

Vsupply VDD 0 {vdd}
Ibias_fb IB_FB 0 {ib_fb}
Vbaseline VBL 0 {vbl}
Vinput IN 0 {vbl}
Voutput OUT 0 {vbl+0.15}

* The follower gate is a few fF against 300 fF on D, so a voltage injection there is exact.
Xcore IN OUT VBL IB_FB BL D DG VDD 0 loipix_fb_core
Vinject DG D dc 0 ac 1

.control
save v(D) v(DG)
ac dec 40 10 100meg
let loop_gain = -v(D)/v(DG)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_db=0 fall=last
meas ac phase_at_crossover find loop_phase when loop_db=0 fall=last
meas ac dc_gain find loop_db at=10
let pm_deg = 180 + phase_at_crossover
let crossover_khz = crossover/1e3
print pm_deg crossover_khz dc_gain
.endc
.end
