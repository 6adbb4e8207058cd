* loipix pixel in its bench: supply, bias currents, references, trim bits, sensor and HIT load

.param vbl=0.40 vth_offset=14m code=3 trim_r=10k ref_r=10k ramp_from=1 shot_noise=0

* supply; every bias current is drawn from VDD, and all of them ramp together when ramp_from is 0
Vsupply VDD 0 PWL(0 {vdd*ramp_from} 10u {vdd})
Ibias_csa VDD IB_CSA PWL(0 {30n*ramp_from} 10u 30n)
Ibias_cas VDD IB_CAS PWL(0 {20n*ramp_from} 10u 20n)
Ibias_fb VDD IB_FB PWL(0 {1n*ramp_from} 10u 1n)
Ibias_disc VDD IB_DISC PWL(0 {10n*ramp_from} 10u 10n)
Ibias_dac VDD IB_DAC PWL(0 {3.5n*ramp_from} 10u 3.5n)

* baseline and threshold references through their source resistance
Vbaseline vbl_source 0 PWL(0 {vbl*ramp_from} 10u {vbl})
Rbaseline vbl_source VBL {ref_r}
Cbaseline VBL 0 100f
Vthreshold vth_source 0 PWL(0 {(vbl+vth_offset)*ramp_from} 10u {vbl+vth_offset})
Rthreshold vth_source VTH {ref_r}
Cthreshold VTH 0 100f

* static trim bits; the sources are PWL so that a trim search can step them
Vtrim0 trim0_source 0 PWL(0 {vdd*(code-2*floor(code/2))} 1 {vdd*(code-2*floor(code/2))})
Vtrim1 trim1_source 0 PWL(0 {vdd*(floor(code/2)-2*floor(code/4))} 1 {vdd*(floor(code/2)-2*floor(code/4))})
Vtrim2 trim2_source 0 PWL(0 {vdd*floor(code/4)} 1 {vdd*floor(code/4)})
Rtrim0 trim0_source TRIM0 {trim_r}
Rtrim1 trim1_source TRIM1 {trim_r}
Rtrim2 trim2_source TRIM2 {trim_r}

Xpixel IN VBL VTH IB_CSA IB_CAS IB_FB IB_DISC IB_DAC TRIM0 TRIM1 TRIM2 HIT VDD 0 loipix_pixel
Xsensor IN loipix_sensor charge_e=0 ileak={ileak} shot={shot_noise}

* next stage: a kit inverter on its own supply, and the wire to it
Vload VDD_LOAD 0 {vdd}
Xload HIT_B HIT VDD_LOAD 0 sg13g2_inv_1
Cload_wire HIT 0 2f
