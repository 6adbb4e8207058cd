* loipix sensor model: collection electrode, leakage and test charge

.subckt loipix_sensor IN params: charge_e=0 start=1u ileak=0 shot=0
Cdetector IN 0 2f

* leakage
Ileak IN 0 {ileak}

* Shot noise of the leakage, 2 q ileak, as the thermal noise of 2 UT/ileak. The far end of the
* resistor follows IN through a unity-gain source, so it carries no current in DC or transient
* while its noise current still flows into IN. tc1 keeps 4kT/R at 2 q ileak at every
* temperature; a resistance written with temper is noiseless in ngspice.
Rshot IN quiet r={shot > 0 ? 2*1.380649e-23*300.15/(1.602176634e-19*max(ileak,1e-18)) : 1e30} tc1={1/300.15}
Equiet quiet 0 IN 0 1

* test charge
Xsignal IN loipix_charge charge_e={charge_e} start={start}
.ends

* a test charge, 1 ns edges and 1 ns flat top; benches add more of them on the same electrode
.subckt loipix_charge IN params: charge_e=0 start=1u
Isignal IN 0 PWL(0 0 {start} 0 {start+1n} {charge_e*1.602176634e-19/2n} {start+2n} {charge_e*1.602176634e-19/2n} {start+3n} 0)
.ends
