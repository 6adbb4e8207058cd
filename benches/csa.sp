loipix csa: open-loop DC gain of the charge amplifier
.include settings.spice
.csparam baseline={vbl} level={vbl+0.1}

* supply, bias currents and baseline
Vsupply VDD 0 {vdd}
Ibias_csa VDD IB_CSA {ib_csa}
Ibias_cas VDD IB_CAS {ib_cas}
Vbaseline VBL 0 {vbl}

* Cf is open at DC, so sweeping IN gives the open-loop transfer
Vinput IN 0 {vbl}
Xdut IN VBL OUT IB_CSA IB_CAS VDD 0 loipix_csa

.control
* The transient operating point of the sign-off init fails on the first point of a DC sweep of
* this open loop, so the sweeps use Newton with gmin and source stepping. Sweeping up and down
* gives the same crossing and slope at every corner.
optran 1 1 1 1u 300u 0
save v(OUT)

* coarse sweep for the crossing, then a fine one around it
let coarse_start = baseline - 50m
let coarse_stop = baseline + 50m
dc Vinput $&coarse_start $&coarse_stop 100u
meas dc in_coarse when v(OUT)=$&level cross=1
let fine_start = in_coarse - 1m
let fine_stop = in_coarse + 1m
dc Vinput $&fine_start $&fine_stop 2u

* slope where OUT crosses VBL + 0.1 V, negative because the amplifier inverts
let slope = deriv(v(OUT))
meas dc in_cross when v(OUT)=$&level cross=1
meas dc gain_at_cross find slope when v(OUT)=$&level cross=1
let open_loop_gain_db = db(abs(gain_at_cross))
let input_offset_mv = (in_cross - baseline)*1e3
print open_loop_gain_db
print input_offset_mv
.endc
.end
