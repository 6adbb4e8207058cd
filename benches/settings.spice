* loipix bench settings: references, bias currents and source resistances

.param vbl=0.40 vth_offset=11.7m
.param ib_csa=30n ib_cas=20n ib_fb=1n ib_disc=10n ib_dac=3.2n
.param ref_r=10k trim_r=10k
