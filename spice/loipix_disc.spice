* loipix discriminator: low-gain preamplifier, decision stage with hysteresis, output inverter

.subckt loipix_disc INP INN TA TB HIT IB_DISC VDD VSS
* bias
Xmbn IB_DISC IB_DISC VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1 $ 10 nA reference, long because DIBL skews the copy on PB
Xmbs PB IB_DISC VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1 $ 1:1, feeds the PMOS reference
Xmbp PB PB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ 10 nA PMOS reference

* preamplifier
Xm0 CS PB VDD VDD sg13_lv_pmos w=3.6u l=2u ng=1 $ 12 x reference for the 120 nA tail
Xm1 TA INP CS CS sg13_lv_pmos w=0.9u l=1u ng=1 $ gm/ID 26 at 60 nA, about 1 um2 for offset
Xm2 TB INN CS CS sg13_lv_pmos w=0.9u l=1u ng=1 $ same as Xm1
Xm3a TA TA TAS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ load diode, two in series act as L=20 for gm/ID near 8
Xm3b TAS TA VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ lower half of the TA load
Xm4a TB TB TBS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Xm3a
Xm4b TBS TB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Xm3b

* decision stage; X rests low and rises during a hit, and trips near the level of Q so that the
* NMOS mirror sees equal drain voltages
Xm9 CT PB VDD VDD sg13_lv_pmos w=2.4u l=2u ng=1 $ 8 x reference for the 80 nA tail
Xm5 Q TB CT CT sg13_lv_pmos w=0.5u l=1u ng=1 $ gm/ID near 25 at 40 nA for the most current per mV
Xm6 X TA CT CT sg13_lv_pmos w=0.5u l=1u ng=1 $ same as Xm5
Xm7 Q Q VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 $ mirror input
Xm8 X Q VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 $ same as Xm7
Xmc X X Q VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 $ clamps X near 0.5 V during a hit for a short falling delay

* hysteresis
Xmh S PB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ about 1 nA for 1.2 mV at the input, 2.3 mV at ff 70 C, where more would hold HIT at rest
Xmhq Q HIT S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ to Q at rest, raises the rising trip
Xmhx X Y S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ to X during a hit, lowers the falling trip

* output
Xmdn Y X VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ turns on near 0.2 V against 10 nA, close to Q
Xmdp Y PB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ 10 nA load, same as the reference; X sees no large gate
Xmon HIT Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xmop HIT Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the next inverter and wire
.ends
