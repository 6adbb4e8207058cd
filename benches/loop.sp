loipix loop: phase margin of the charge amplifier with OUT at its baseline
.include sensor.spice
.include ../spice/loipix_csa.spice
.include ../spice/loipix_fb.spice
.include ../spice/loipix_disc.spice
.include ../spice/loipix_dac.spice
.include settings.spice

* supply and bias currents
Vsupply VDD 0 {vdd}
Ibias_csa VDD IB_CSA {ib_csa}
Ibias_cas VDD IB_CAS {ib_cas}
Ibias_fb IB_FB 0 {ib_fb}
Ibias_disc VDD IB_DISC {ib_disc}
Ibias_dac IB_DAC 0 {ib_dac}
Ibias_th IB_TH 0 {ib_th}

* baseline reference
Vbaseline vbl_source 0 {vbl}
Rbaseline vbl_source VBL {ref_r}

* Cf sits inside loipix_csa, so the loop is rebuilt from the amplifier and its capacitors
* to open it at OUT.
Xamp IN VBL OUT_AMP IB_CSA IB_CAS VDD 0 loipix_csa_amp
Xcaps IN OUT 0 loipix_csa_caps
Xfb IN OUT VBL IB_FB BL VDD 0 loipix_fb
Xdisc OUT BL TA TB HIT IB_DISC VDD 0 loipix_disc
Xsensor IN loipix_sensor ileak={ileak}

* trim DAC at code 3, and the wire loads of the pixel top
Vtrim_high trim_high 0 {vdd}
Rtrim0 trim_high TRIM0 {trim_r}
Rtrim1 trim_high TRIM1 {trim_r}
Rtrim2 0 TRIM2 {trim_r}
Xdac TRIM0 TRIM1 TRIM2 IB_DAC IB_TH TA TB VDD 0 loipix_dac
Xwire_in IN 0 cparasitic c=0.5f
Xwire_out OUT 0 cparasitic c=1.5f

* Middlebrook double injection, voltage run then current run
Vprobe OUT OUT_AMP dc 0 ac 1
Iprobe 0 OUT dc 0 ac 0

.control
save v(OUT) v(OUT_AMP) i(Vprobe)
ac dec 40 1k 1g
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1k 1g

let voltage_gain = -ac1.v(OUT_AMP)/ac1.v(OUT)
let current_gain = i(Vprobe)/(1 - i(Vprobe))
let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac ugf when loop_db=0 fall=last
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=last
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
print pm_deg
print ugf_mhz
.endc
.end
