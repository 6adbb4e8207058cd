Design failures
===============

Each note gives what failed, why, and what was done about it. Figures are from the schematic
unless a note says extracted, at the corner named.

Replica out of saturation at fast_hot
-------------------------------------

At fast_hot (ff, 70 C) a 0.15/10 um sg13_lv_nmos carries about 200 pA with its gate at its
source, so the first replica, ten diode-connected copies of Mf, settled with VGF only 6 to
12 mV above VBL. The replica devices sat in the linear region while Mf did not, and Mf
saturated at about 310 pA instead of 100 pA. Gain fell to 57.6 uV/e-, ToT at 1000 e- shrank
to 1.03 us against 2.11 us at typical, and the hits bench missed 300 e- at trim code 4.
Lengthening Mf and the replica from 2 um to 10 um only brought the error down from 620 pA.

The replica now drives its gate from its drain D through a level shift, VGF = D - (VGS_M1 -
VGS_M2). It took three attempts, each checked by a DC or transient run of the block alone at
eight corners with Mf between IN at VBL and OUT 150 mV above it.

1. The plan's cell, with a follower of ten 0.15/10 um units in series at 10 nA, gave Mf at
   89 pA at typical and 61 pA at ff and 70 C. The replica was saturated, but the follower's
   15 um2 of thin gate oxide on D drew 75 pA at typical and 370 pA at ff and 70 C of the 1 nA
   meant for the replica. An NMOS diode at 1 nA, used for the bias mirrors, also fell out of
   saturation there (VGS 25 mV).
2. A single short follower (0.15/1 um) has almost no gate leakage, but its lower threshold
   shrank the shift to 40 mV at ff and 70 C, and Mf rose to 136 pA.
3. The follower is now one 0.15/10 um unit at about 14 nA (2 pA of gate leakage at ff and
   70 C), and the density ratio comes from M2, ten parallel units at 100 pA each, so X rests
   at VBL. The bench pulls IB_FB out of a PMOS diode, which sits 7 UT deep at ff and 70 C,
   and PMOS copies feed D and M2. Mf now saturates at 96.1, 97.8 and 99.5 pA at slow_cold,
   typical and fast_hot (`discharge`), and the replica loop has 81 to 87 degrees of phase
   margin (`replica_loop`).

Trim DAC step larger at fast_hot
--------------------------------

The DAC bias copied IB_DAC through an NMOS diode at 3.5 nA, which sits at 60 mV at ff and
70 C and copied 1.34 times its input there. The unit was 4.29 nA at fast_hot against 3.25 nA
at typical (`dac` on the extracted DAC). IB_DAC is now pulled out of a PMOS diode of the same
size as a unit, and the unit is 3.20 to 3.21 nA at every corner.

HIT held high at rest at fast_hot
---------------------------------

With VTH lowered to VBL + 11.2 mV, the hits bench found HIT high from the start at fast_hot
and code 3. The baseline there sits 4.3 mV above VBL (10 pA of leakage through Mf, and the
amplifier offset), the code 3 trip is 3.4 mV above OUT, and the hysteresis was 4.6 mV, so the
release point lay above the resting OUT and a hit could never end. The hysteresis current is
now halved (Xmh 10 um long), giving 1.5 mV at typical and 2.4 mV at fast_hot, the DAC step
no longer grows at fast_hot, and VTH is VBL + 11.7 mV, which leaves 1.6 mV between the
release point and the resting OUT at fast_hot, code 3.

Held copy in the sensor model leaked in the operating point
-----------------------------------------------------------

The resistor that makes the leakage shot noise went to a copy of IN held on 1 F. Every
operating point is the end of a transient, where that copy stays at ground, so the resistor
drew 77 pA from IN at fast_hot. With the replica holding Mf at 100 pA this moved the noise
bench's baseline to 450 mV and the ENC to 46.5 e-. The far end of the resistor now follows
IN through a unity-gain source, so it carries no current in any analysis while its noise
current still flows into IN (ENC 32.2 e- at fast_hot).

Trim search before the replica settles
--------------------------------------

The new replica charges 300 fF on D from 1 nA and takes up to about 230 us to start, so the
trim search, which ramped the supply and measured the gain at 30 us, found HIT high at its
first code. The search and its check run now start from the transient operating point
(500 us).

Discriminator too slow once drawn
---------------------------------

The first drawing of the discriminator missed the 300 e- pulse of the `disc` bench at
typical and slow_cold, because the wiring put 4.6 fF on the decision node X and every fF
there adds about 13 ns to the rising delay. The block was redrawn around X (1.9 fF). The
rising delay at 300 e- is still 138 ns against 81 ns on the schematic.

Operating points that do not converge
-------------------------------------

The DC operating point of the whole pixel failed to converge in about a third of the trim
samples, and at some corners with 10 pA of leakage (gmin and source stepping, then ngspice's
transient fallback, all failed). Some samples converged to a false solution with OUT at the
supply. The same circuits start cleanly from a supply ramp in transient. A nodeset, rshunt
and higher itl1 and gminsteps each mended some cases and broke others. Every operating point
is now the end of a transient (`optran` in the simulator start-up, 600 us, since the replica
loop needs up to about 260 us to start), and the trim search and the baseline bench start from
such operating points. signoff notes each bench whose operating point came from the transient.

Leakage of the held copy in the sensor model
--------------------------------------------

The resistor that makes the leakage shot noise goes to a copy of the DC level of IN, held on
a 1 F capacitor. In a transient from uic that copy starts at ground, so the resistor leaked
tens of pA and the baseline took over 40 us to settle with 10 pA of leakage. The resistor is
now present only in the noise bench.

Trim bits read as zero in DC sweeps
-----------------------------------

The trim sources were first ramped PWL sources, which give their value at t = 0 (zero) in a DC
sweep, so every code measured the same threshold. The bits are now PWL sources with one
constant value, which read the same in DC and transient and can still be stepped by `alter`.

Leakage shot noise missing from .noise
--------------------------------------

The sensor model makes the shot noise of its leakage with a resistor of 2 UT/ileak. Written
with `temper` in its value, ngspice treats the resistor as noiseless. The value is now written
for 27 C and tc1 = 1/300.15 scales it with absolute temperature, so 4kT/R stays at 2 q ileak.

Discriminator offset from unequal mirror drains
-----------------------------------------------

The first decision stage was an NMOS pair with a PMOS mirror load. Its two mirror devices
ran at different drain voltages and gave a systematic offset of -4 to -5 mV. The stage now
uses a PMOS pair on an NMOS mirror whose output trips near the mirror's own gate voltage,
and the offset is about 0 mV.

Discriminator missed 300 e- with a heavy internal node
------------------------------------------------------

A weak long-channel inverter on the decision node X put about 13 fF on it, and the 300 e-
pulse, only 5 mV over VTH for about 0.3 us, did not move X far enough. X now drives a small
NMOS detector against a 10 nA load that flows only during a hit.

Mirror ratios of narrow devices
-------------------------------

Narrow sg13_lv devices carry much more current per micron than wide ones, so a 1.5 um
single-finger folding sink carried 84 nA where ten 0.15 um fingers carry 200 nA. Every CSA
mirror is now built from 0.15 um fingers of the same length as its reference. The tail mirror
also needed a cascode to remove a 6 to 9 % error from its drain voltage.

Folding sinks out of saturation at fast_hot
-------------------------------------------

The NMOS cascode bias came from a stack of long 0.15/10 um diodes, which does not follow the
short 0.5/0.3 um cascodes over process and temperature, so the sink VDS ran from 0.29 V at
slow_cold to 0.13 V at fast_hot, below the sinks' VDSAT of 0.155 V there. The amplifier's
open-loop gain fell to 50.9 dB at fast_hot on the extracted block (`csa`, own row at least
54 dB), and with VBL at 0.30 V the cascode Xcasn2 left saturation at typical and slow_cold.
VCN now comes from a copy of the cascode on a stack of twelve sink fingers in triode with
their gates on VCN, and the sinks are 4 um long for a lower VDSAT. The gain is 59.4 to
61.3 dB on the extracted block, and both devices stay saturated at every corner and crossing
with VBL from 0.30 to 0.50 V.

Folded cascode starved in a mismatch sample
-------------------------------------------

One of the 30 trim samples on the extracted pixel came up with OUT at 0.73 V and HIT high.
Its folding sinks drew 172 nA each against a tail of about 330 nA, so the two 50 nA branches
had almost nothing left, the cascodes turned off and the output floated. The tail is copied
30:1 from one 0.15/2 um unit and the sinks 10:1 from one 0.15/4 um diode, so their ratio
spreads by several tens of percent between samples. IB_CAS is now 25 nA, which gives
branches of 100 nA; the same sample then settles with OUT at 403 mV. The cost is 60 nA of
supply current (1.05 uW at typical, extracted).

Pulse threshold above the static one on the drawn pixel
-------------------------------------------------------

On the extracted pixel the discriminator is slower (138 ns rising delay at 300 e- against
81 ns on the schematic), so the pulse threshold lies 15 to 25 e- above the static threshold
that the trim search measures, and trimming to the static threshold left the mean pulse
threshold about 20 e- high. One sample also fired above the 5 e- grid of the check run,
which reached only 70 e- over the static threshold. The trim bench now measures the offset
in its check run, picks the code again by pulse threshold, and steps the grid to 110 e- over
the static threshold. To keep the 30 samples inside the CI time, the grid now steps by 10 e-
and the search ramps VTH at 3.6 mV/us, whose constant lag the pulse offset takes out.

Trimmed sample outside the trim range
-------------------------------------

In `signoff run signoff/loipix.toml` on the extracted pixel, the untrimmed threshold spread is
122 e- rms over the 30 samples, against about 80 e- on the first schematic. The extracted
gain is 12 % lower (IN to OUT wiring adds to Cf) and the shorter folding sinks raise the
amplifier's offset. The trim range is seven steps of about 70 e-, so one sample, 310 e- above
the nominal threshold, keeps a pulse threshold of 308 e- at code 0 and misses 300 e-. Picking
the code by pulse threshold does not help that sample. The first estimate of the step that
would cover it was too large and would have lifted code 4 at slow_cold past the 270 e- that the
300 e- margin allows. The sample needs only about 20 e- less at code 0, 3.5 steps below the
middle, which is 6 e- a step. IB_DAC is now 3.5 nA instead of 3.2 nA (9 % more step). In
`signoff sim signoff/loipix.toml trim threshold hits` on the extracted pixel, sample 9 fires
from 275 e- at code 0 and all 30 trimmed samples run the charge sequence with no error. The
trimmed dispersion is 29.3 e- rms and the mean pulse threshold 196 e-, and the 300 e- margin at
slow_cold falls from 36.7 to 33.6 e- against its 30 e- floor.

Model VTH ramps too fast for the release level at fast_hot
----------------------------------------------------------

The model bench first ramped VTH at 1.6 mV/us to find the static threshold and its release.
At fast_hot the release level sits only 0.3 mV above OUT's rest level, where the tail of the
discharge law is steep, and the lag of both trips (about 0.2 mV each way) made the model's
falling delay read -245 ns. The ramps now run at 0.5 mV/us, and the falling delay reads
241 ns (`signoff sim signoff/loipix.toml model --corner fast_hot`, extracted pixel, IB_DAC at
3.2 nA) and 166 ns in the sign-off run with IB_DAC at 3.5 nA, where the threshold at code 3
sits 4 e- lower.

Model peak from one pulse
-------------------------

The first model took the charge lost to Mf before the peak from the 1000 e- pulse alone and
shaped it by Mf's current, 1 - exp(-V/UT). That put most of the loss into small pulses: the
model's pixel needed 198 e- to reach its 144 e- static threshold at typical, where the 30
transistor samples show a pulse threshold 10 +- 7 e- above the static one, and its 3000 e-
peak read 188.5 mV against 171.6 mV in the hits bench. A second pulse of 200 e- now fixes the
small-signal share of the loss, and the law passes through both pulses. The peak then lies
within 0.3 % at 300 e- and 2 % at 3000 e- of the hits bench (typical and fast_hot,
extracted, IB_DAC at 3.2 nA), and the model's pulse threshold sits 6.6 e- above its static one.

Model Cf read where the loop gain has fallen
--------------------------------------------

With the better peak, the model's ToT at 1500 e- read 5.2 % short at typical. OUT fell 4 %
slower than (Isat - Ileak)/Cf predicted, and the cause was Cf: the bench took it from the
imaginary part of the transimpedance at 1 MHz, where the amplifier's loop gain is low enough
to pull it to 2.38 fF. An AC sweep of the extracted pixel at typical reads 2.50 fF from 10 to
60 kHz, which matches the MIM and the 0.30 fF of wiring from IN to OUT in the extracted
netlist. Cf is now read at 20 kHz, and the error fell to 1.2 % at typical and 1.6 % at
fast_hot (with IB_DAC still at 3.2 nA; the sign-off run at 3.5 nA reads 1.4, 2.1 and 2.0 % at
typical, slow_cold and fast_hot). A side check of the feedback block's schematic at typical showed that Isat is flat
from 80 to 150 mV of drain-source voltage once the law's own 1 - exp(-V/UT) is taken out, so
the current was not the cause.

Pulse bench too short for the fast_hot tail
-------------------------------------------

At fast_hot the threshold of the nominal pixel sits close to the rest level, so ToT at
1000 e- is 4.60 us and the pulse bench, which ran to 10 us with the charge at 5 us, ended
0.3 us after HIT fell. A pixel with a larger Cf (the planted fault below) kept HIT high past
the end of the run, and the bench stopped with no figure instead of reporting the low gain.
The pulse bench now runs to 15 us; the figures of the unchanged pixel are the same.

Feedback capacitor drawn large (planted fault)
----------------------------------------------

The fault in `tests/faults/cf_drawn_large.patch` sizes Xcf 1.58 um a side (4.0 fF) instead of
1.14 um (2.13 fF), as if Cf had been taken at 4 fF without redoing the gain budget. The layout
takes Cf's size from the schematic, so the extracted pixel carries the larger Cf and still
passes LVS. In `signoff sim signoff/loipix.toml pulse` on the extracted pixel the gain falls
from 54.6, 50.8 and 59.7 uV/e- to 33.3, 30.7 and 36.6 uV/e- at typical, slow_cold and fast_hot,
so the row `gain` (at least 40 uV/e-) catches it at every corner. ToT at 1000 e- grows from
2.72, 2.56 and 4.60 us to 3.11, 2.79 and 6.41 us, because the tail of the discharge near the
rest level slows with Cf.

The model follows the slip. `signoff sim signoff/loipix.toml model --corner typical` on a copy
with the patch applied (IB_DAC still at 3.2 nA) and the pixel redrawn reads Cf 4.39 fF instead of 2.50 fF, gain 33.5
instead of 54.9 uV/e-, ENC 42.7 instead of 33.7 e-, a static threshold of 237 instead of
144 e- at code 3 and a ToT linearity of 7.7 instead of 3.6 %, and still agrees with the
transistors on ToT at 1500 e- within 1.9 %.

Threshold falls into the noise at fast_hot
------------------------------------------

With one VTH for every corner, the static threshold of the nominal pixel at code 3 was 141 e-
at typical, 167 e- at slow_cold and 44 e- at fast_hot (model bench of the sign-off run,
extracted). At fast_hot 10 pA through Mf lifts the baseline by 3.1 mV, and the discriminator
shifts by about 2 mV more. Each mV at OUT is 17 to 20 e- with the MIM Cf, so the code 3
threshold fell to 44 e-, 1.2 ENC. The sign-off's transients carry no noise, so every row still
passed.

The threshold is now referenced to the pixel's own baseline and set by a current. The
discriminator compares OUT with BL, which Xmh (one unit of Mf on VGF) charges from OUT into
the 218 fF of Xcbl, and IB_TH is copied into TA, so the threshold is about
2 n UT atanh(dI/Itail) over BL and grows with UT as the gain does. The first attempt, on the
schematic with IB_TH at 17.5 nA, put the mean static threshold of codes 3 and 4 at 185.6, 165.1
and 207.0 e- at typical, slow_cold and fast_hot, so it met the new row `threshold_held` at once.
With IB_TH at 13.5 nA, `signoff sim signoff/loipix.toml threshold --corner C` on the extracted
pixel reads 168.2, 150.8 and 178.5 e-, the pulse thresholds of codes 3 and 4 are 143.0 and
232.0 e- at typical, 127.3 and 207.0 e- at slow_cold and 146.1 and 253.9 e- at fast_hot, the
300 e- margin is 68.0, 93.0 and 46.1 e-, and `threshold_middle` reads 0.16 steps at typical.
The hits bench gives no error at any corner. Over the 30 trim samples of the sign-off run
(extracted) the untrimmed spread is 85.5 e- rms, against 122.9 e- with VTH, because the
amplifier's offset no longer enters the threshold, and the trimmed spread is 29.2 e- rms.

The change costs no area, about 33 nW of supply, and start-up time, because the startup bench
now waits for BL as well. Start-up at typical on the extracted pixel went from 216 to 329 us
(startup bench, 289 to 374 us over the corners in the sign-off run). A train of pulses lifts BL by its duty cycle, and the tot bench's train of ten
charges 8 us apart shortened ToT at 3000 e- by 6.5 % (schematic). The tot bench now runs each
charge from a settled pixel, which gives a ToT linearity of 3.77 % (schematic, typical), and
prints the train's figures beside it.

Noise-hit rate through the preamplifier's bandwidth
---------------------------------------------------

The model of the noise-hit rate took three attempts, each checked against the `noise_rate`
bench on the extracted pixel at typical (row `noise_hit_model`, model over count within a
factor of 2).

1. nu0 through the preamplifier's small-signal transfer, whose magnitude of v(ta) - v(tb)
   over v(out) is flat to about 6 MHz (nu0 1.1 MHz), with the ENC at OUT. The model gave 3.0
   times the count at a threshold of 1.1 ENC and 3.1 times at 2 ENC. The decision stage does
   not answer short excursions: filtering the run's own OUT through a 1 MHz pole gave the 10
   crossings that HIT counted, where the raw OUT crossed 83 times.
2. The discriminator as one pole whose lag behind a ramp is its rising delay, with ENC and nu0
   of OUT's noise through it, and the delay taken on a 1000 e- pulse. That delay is 81 ns at
   the lowered threshold, the pole sat at 2 MHz, and the model gave 2.26 times the count.
3. The same pole with the delay taken on a pulse that clears the threshold by about one ENC, as
   a noise excursion does (80 e- at the lowered threshold, and the model bench's 200 e- pulse
   for the matrix). The model gives 0.89 times the count in the sign-off run.

Hold of two units left BL short at the operating point
------------------------------------------------------

The first hold was two units of Mf in series (50 pA into 218 fF). Near rest it tracks OUT with a
time constant of C_BL UT/Isat, 113 us, and it starts to move only once VGF is up, so at the end
of the 600 us operating-point transient BL still sat 1.0 mV below OUT at typical (startup bench,
schematic). Every bench that starts from that point saw a threshold about 16 e- low, and the
trim samples showed OUT - BL at rest of 0.5 to 1.9 mV. One unit (100 pA, 56 us) settles within
the transient and brought the start-up from 417 to 310 us on the schematic at typical. The
price is twice the rise of BL during a hit, 0.46 mV/us, which moved the schematic's ToT
linearity from 3.62 to 3.77 %.

Pulses 8 us apart lift the held baseline
----------------------------------------

The tot bench put its ten charges 8 us apart. Each hit lifts BL while OUT is above it, and BL
comes back with its 56 us time constant, so over the train BL rises by about UT D/(1 - D) for a
duty cycle D, and ToT at 3000 e- came out 5 to 6.5 % short (schematic, typical). ToT linearity
read 4.26 % against 3.52 % for the former pixel. The tot bench now runs each charge from the
operating point and prints the train's figures beside it as the cost in pile-up.

Noise sources in the operating point
------------------------------------

The first noise runs started the trrandom sources at time zero. Their first values entered the
operating point as DC currents, which moved OUT by millivolts, and BL settled there. In the
transient BL then sat 4 to 5 mV above OUT and decayed at 0.03 mV/us, which raised the threshold
and hid every hit of a low-threshold run (schematic, typical). The sources now start 1 us into
the run.

Series noise source on VBL and into IN
--------------------------------------

The series part of the noise was first a current into VBL, with its transfer to OUT read from a
second .noise run with the VBL input. That transfer came out flat at 1e5 V/A at every
frequency, while an ac run gives 1e4 V/A rising to 2.3e4 V/A above 250 kHz, so the source was
sized ten times too small and the run's OUT noise read 25 % low. The transfers now come from ac
runs. On the extracted pixel the current into VBL also moved the replica's sources, and OUT
drifted by about 1 mV over the first 60 us, so the first window read 37 to 45 % high. A voltage
behind 0.01 fF into IN avoids the replica, but the derivative of its steps put power above the
band that the sizing does not see, and the run read 56 % high or stopped with a time step too
small, also after a 16 MHz RC ahead of the capacitor. The source is back on VBL, and the first
window opens at 70 us. With 20 ns steps the run read 5.3 to 5.6 % above the .noise integral at
the three corners (extracted). The steps are now 40 ns, which halves the run's cost, and the
sign-off run reads within 0.6 % of it.

Trim samples without an operating point
---------------------------------------

In the first sign-off run of the new pixel, two of the 30 trim samples stopped with a time
step too small in the operating-point transient (1 us steps over 600 us), and a third fired at
the lowest charge of its grid, which then started at the static threshold. The command benches
now take that transient in 0.5 us steps, which found the operating point of the failed sample in
5.7 s, and the grid starts 20 e- under the static threshold.
