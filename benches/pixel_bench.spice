* loipix pixel in its bench: supply, bias currents, references, trim bits, sensor and HIT load

.include settings.spice
.param code=3 ramp_from=1 shot_noise=0

* Supply and bias currents, which ramp together when ramp_from is 0. IB_FB and IB_DAC are pulled
* out of the pixel and the others are pushed in, so every bias current is drawn from VDD.
Vsupply VDD 0 PWL(0 {vdd*ramp_from} 10u {vdd})
Ibias_csa VDD IB_CSA PWL(0 {ib_csa*ramp_from} 10u {ib_csa})
Ibias_cas VDD IB_CAS PWL(0 {ib_cas*ramp_from} 10u {ib_cas})
Ibias_fb IB_FB 0 PWL(0 {ib_fb*ramp_from} 10u {ib_fb})
Ibias_disc VDD IB_DISC PWL(0 {ib_disc*ramp_from} 10u {ib_disc})
Ibias_dac IB_DAC 0 PWL(0 {ib_dac*ramp_from} 10u {ib_dac})
Ibias_th IB_TH 0 PWL(0 {ib_th*ramp_from} 10u {ib_th})

* baseline reference through its source resistance; PWL so that a threshold search can ramp it
Vbaseline vbl_source 0 PWL(0 {vbl*ramp_from} 10u {vbl})
Rbaseline vbl_source VBL {ref_r}
Cbaseline VBL 0 100f

* static trim bits; the sources are PWL so that a trim search can step them
Vtrim0 trim0_source 0 PWL(0 {vdd*(code-2*floor(code/2))} 1 {vdd*(code-2*floor(code/2))})
Vtrim1 trim1_source 0 PWL(0 {vdd*(floor(code/2)-2*floor(code/4))} 1 {vdd*(floor(code/2)-2*floor(code/4))})
Vtrim2 trim2_source 0 PWL(0 {vdd*floor(code/4)} 1 {vdd*floor(code/4)})
Rtrim0 trim0_source TRIM0 {trim_r}
Rtrim1 trim1_source TRIM1 {trim_r}
Rtrim2 trim2_source TRIM2 {trim_r}

Xpixel IN VBL IB_TH IB_CSA IB_CAS IB_FB IB_DISC IB_DAC TRIM0 TRIM1 TRIM2 HIT VDD 0 loipix_pixel
Xsensor IN loipix_sensor charge_e=0 ileak={ileak} shot={shot_noise}

* next stage: a kit inverter on its own supply, and the wire to it
Vload VDD_LOAD 0 {vdd}
Xload HIT_B HIT VDD_LOAD 0 sg13g2_inv_1
Cload_wire HIT 0 2f
