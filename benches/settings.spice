* loipix bench settings: references, bias currents and source resistances

.param vbl=0.40
.param ib_csa=30n ib_cas=25n ib_fb=1n ib_disc=10n ib_dac=3.5n ib_th=13.5n
.param ref_r=10k trim_r=10k
