Design review
=============

The plan was reviewed before any circuit work, from the specification and the plan alone.
Concrete cases were worked through it by hand and with small Python models. Findings R1 to
R10 come from that review. C1 to C3 come from a second reading of the plan and the
specification, also without simulation. F1 to F7 come from the review of the first
transistor-level pixel, its sign-off run and a DC check of the level-shifted replica; they
are listed in a second table below. Each table gives the failing case, its severity, the fix
and the bench or test that covers it. Figures in the first table are from the schematic of
the first pixel; figures in the second name their run and netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A mirror-loaded first stage at 20 nA a side rails and misses a 300 e- pulse, which
       peaks 3 to 5 mV over VTH for 0.3 us. The trailing-edge delay then grows with charge.
     - serious
     - Preamplifier with diode-connected NMOS loads (TA, TB), a decision stage with about
       2 mV of hysteresis, then an inverter. 220 nA in the discriminator.
     - `hits` at codes 3 and 4 (0 errors at typical and slow_cold). `disc` (signoff sim,
       typical and slow_cold): rising delay at 300 e- 87 and 83 ns, falling delays after 20,
       70 and 230 mV of overdrive 250.0 to 250.6 ns and 228.4 to 229.0 ns, a spread of
       0.6 ns. `threshold` (typical): pulse and static thresholds agree within 0.24 steps at
       codes 3 and 4. The measured preamplifier gain is about 2.3, not 5.
   * - R2
     - Threshold taken as (VTH_trip - VTH_nominal)/G reads an offset-free pixel at -200 e-,
       and the trim then picks the wrong end code.
     - serious
     - Threshold = (VTH_nominal - VTH_trip)/G. The search spans codes 0 and 7 for 3-sigma
       samples, and a sweep with no trip is an error.
     - `tests/test_trim.py` (a +5 mV offset reads about 71 e- higher, codes in both orders,
       no trip fails). `trim` over 30 samples at typical: 79.7 e- rms before trim,
       19.3 e- rms after.
   * - R3
     - VGF charged from 100 pA alone takes 0.1 to 0.2 ms, and a 100 fF decoupling capacitor
       breaks the 1000 us row.
     - serious
     - IB_FB of 1 nA into ten replica copies; no capacitor on VGF (about 22 fF of gates).
     - `startup` from a 10 us ramp of supply, references and biases: 18.4 us at typical;
       recovery from OUT railed by 30000 e-: 18.6 us. The runs with VBL at 0.30 and 0.50 V
       are not done yet (pending `crossings`).
   * - R4
     - The discharge law alone gives 3.4 to 4.0 % against a least-squares line, and the line
       was not defined.
     - serious
     - Least-squares line through ten even charges from 300 to 3000 e-, full scale the ToT
       at 3000 e-. Cf at the smallest MIM and L = 10 um for Mf and the replica.
     - `tests/test_linearity.py` (the law gives 3.42 % at 70 uV/e-). `tot` at typical:
       4.19 % of full scale.
   * - R5
     - A two-stage OTA with INP on OUT and one inverter gives HIT low during a hit.
     - minor
     - HIT is high exactly while OUT is above VTH.
     - `hits`: no hit at 0 e-, one hit at 300, 1000 and 3000 e-.
   * - R6
     - A 1.3 um Cf gives 2.74 fF and about 53 uV/e- at wcs.
     - minor
     - Cf is one cap_cmim of 1.14 um a side (2.13 fF).
     - `pulse`: 62.9 uV/e- at typical, 57.9 at slow_cold, 57.6 at fast_hot.
   * - R7
     - A matched input pair adds 5 to 6 fF on IN, so Ctot is about 11 fF and series noise
       rises.
     - minor
     - 1 um2 input devices; CL of 55 fF; the 30x tail mirror gate is filtered by 97 fF.
     - `noise` on the schematic: 30.2, 29.2 and 36.5 e- rms at typical, slow_cold and
       fast_hot. The extracted run waits for the layout.
   * - R8
     - Mf removes 66 to 97 e- of 1000 e- before the peak, so the gain is lower than Q/Cf.
     - minor
     - Gain and thresholds are taken from the pulse bench at the same corner.
     - `pulse`, `trim` and `threshold` measure the gain in their own run. The model is not
       built yet.
   * - R9
     - Default abstol (1 pA) and chgtol (62,000 e-) do not control ToT or the baseline.
     - minor
     - abstol 1e-15, chgtol 1e-20, vntol 1e-7 for every run.
     - `scripts/tolerance_check.py` (typical, ten times tighter): gain, ToA and ToT at
       1000 e-, ToT at 300 and 3000 e- and the linearity move by at most 0.08 %.
   * - R10
     - An ideal current source makes no shot noise, and a kit diode for 10 pA is huge.
     - minor
     - The sensor adds a resistor of 2 UT/ileak to a held copy of IN in the noise bench.
     - `noise` prints the leakage term: 104 uV at typical (1 pA) and 237 uV at fast_hot
       (10 pA), of 1.9 and 2.2 mV rms at OUT.
   * - C1
     - Only one row runs on the extracted pixel, so coupling from HIT to IN (20 aF cancels
       150 e-) could make multiple hits unseen.
     - serious
     - The hits bench counts a second HIT pulse for one charge as an error. The schematic
       carries an estimated 2 aF from HIT to IN. Gain, enc, arrival_time and function will
       run on the extracted pixel top at every corner.
     - `hits` (double hits counted) on the extracted pixel top: 0 errors at every corner.
       Magic extracts no coupling from HIT or the trim lines to IN. The schematic's estimate
       was removed when the top was drawn.
   * - C2
     - An upward DC sweep measures the release point of the hysteresis, so every trimmed
       pixel sits one hysteresis width (57 e-) high and a sigma row cannot see it.
     - serious
     - The search lowers VTH from far above OUT and takes the rising HIT edge. Own rows hold
       the pulse threshold of the nominal pixel at its trimmed code within half a step of
       200 e-, and the pulse threshold within one step of the static one.
     - `threshold` at typical: row `pulse_static_agreement` (0.26 steps, extracted). The
       check on the nominal pixel was replaced by `trimmed_threshold_centre` over the 30
       trimmed samples (F4).
   * - C3
     - At the highest-threshold code the nominal threshold is 403 e-, so 300 e- cannot be
       detected there, and the middle codes differ by a step.
     - serious
     - The smallest-charge requirement is 300 e- at both middle codes, at every corner. VTH
       stays at VBL + 14 mV, where the pulse threshold at the trimmed code is 213 e-.
     - `hits` runs codes 3 and 4 at every corner: no error at any corner on the extracted
       pixel, with VTH reset by F2.

Review of the first pixel
-------------------------

The figures below are from `signoff run signoff/loipix.toml` on the extracted pixel top
(typical, slow_cold, fast_hot) unless a row names the block schematic or another run. The
loop, discharge and replica loop benches keep the block schematics by design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The diode replica leaves saturation wherever a unit's VGS at 100 pA is small, and Mf
       carried 310 pA at ff and 70 C, so 300 e- was missed at fast_hot.
     - serious
     - Level-shifted replica, VGF = D - (VGS_M1 - VGS_M2), with a single-unit follower (a
       ten-unit stack leaked 370 pA of gate current into D) and the density ratio in M2.
       IB_FB is pulled out of a PMOS diode, which stays saturated at ff and 70 C.
     - `discharge` and own row `discharge_current`: 97.8, 96.1 and 99.5 pA (block
       schematic); 97.8, 96.1 and 99.4 pA on the extracted block (`signoff/loipix_fb.toml`).
       `function` at every corner: 0 errors at every corner on the extracted pixel. `make crossings`: every crossing met
       (`doc/crossings.rst`).
   * - F2
     - VTH = VBL + 14 mV put the middle codes at 213 and 278 e-, so 300 e- cleared code 4 by
       22 e-.
     - serious
     - VTH set once, now VBL + 10.0 mV, for the extracted gain. The hysteresis was halved so
       that HIT still releases at fast_hot, where leakage lifts the baseline by 3.8 mV.
     - `threshold`: own rows `threshold_middle` (0.07 steps at typical) and
       `threshold_margin_300e` (52, 34 and 140 e- with IB_DAC at 3.5 nA).
   * - F3
     - Mf's kT/Cf sets more than half of the ENC, and the drawn IN net adds capacitance.
     - serious
     - The noise bench prints the five largest contributors from the per-device densities.
       The IN wiring is kept at 1 to 1.5 um from its shields (about 1.6 fF from the top's
       wiring). The extra folding current (IB_CAS 25 nA) did not cost ENC.
     - `noise` on the extracted pixel: 33.9, 32.8 and 36.1 e- rms, Mf about half of the output noise
       power. The stretch goal stays open (pending `stretch_enc`).
   * - F4
     - The trimmed pixel was never run at its chosen code.
     - serious
     - The trim bench runs the same sample again (same header and seed) at its code: the
       static threshold must agree within a tenth of a step, then the charge sequence of the
       hits bench and a 10 e- grid for the pulse threshold. The code is picked again by pulse
       threshold.
     - Own rows `function_trimmed` (0 errors in 30 samples once IB_DAC is 3.5 nA, see
       `doc/failures.rst`) and `trimmed_threshold_centre`
       (196 e- mean) over 30 samples at typical.
   * - F5
     - A plain follower has no headroom window, and a series-stack Mf diffuses too slowly.
     - serious
     - Neither is used; Mf is one 0.15/10 um unit.
     - `discharge` at the crossings; `tot_linearity` 4.0 % FS.
   * - F6
     - The replica loop has a high-impedance node D and needs its own stability and start-up
       check.
     - minor
     - 300 fF MIM on D as the dominant pole; every operating point is the end of a 600 us
       transient, longer than the loop's start-up.
     - `replica_loop` and own row `replica_loop_margin`: 80.8, 81.0 and 87.4 degrees (block
       schematic). `startup` from the supply ramp: 216, 259 and 164 us.
   * - F7
     - Bench settings typed in four files, gm/ID tables at 1 um only, a bisection that
       returned its bound.
     - minor
     - `benches/settings.spice` read by every deck and by the trim bench; tables also at the
       0.15 um finger; the bisection runs from 0 to 400 e- and fails if a bound never moves.
     - `tests/test_settings.py`; `make sizes`; `threshold`.

Review of the pixel model
-------------------------

M1 to M6 come from the review of the pixel model, its bench, the matrix, the planted model
fault and the trimmed samples. Figures are from `signoff sim signoff/loipix.toml model` at the corner named, on the
extracted pixel with the feedback block's schematic for Isat, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Cf taken from the transimpedance at 1 MHz reads 2.38 fF at typical, 5 % under the
       2.50 fF that the pixel discharges, because the loop gain has fallen there. The model's
       ToT at 1500 e- was 5.2 % short.
     - serious
     - Cf is read at 20 kHz, where the sweep is flat from 10 to 60 kHz.
     - `model_tot` at every corner: 1.4, 2.1 and 2.0 % (`signoff run signoff/loipix.toml`).
   * - M2
     - A loss law fitted to one 1000 e- pulse puts too much loss into small pulses. The
       model's pulse threshold sat 54 e- above its static threshold, against 10 +- 7 e- in the
       transistor samples, and its 3000 e- peak read 10 % high.
     - serious
     - A 200 e- pulse fixes the small-signal share, and the law passes through both pulses.
     - `tests/test_model.py` (both pulses, both limits of the law); the datasheet's table of
       model peaks against the hits bench at 300, 1000 and 3000 e-.
   * - M3
     - VTH ramps of 1.6 mV/us lag the trips by about 0.2 mV, which at fast_hot is most of the
       0.3 mV between the release level and the rest level. The falling delay read -245 ns.
     - minor
     - Ramps at 0.5 mV/us.
     - `model` at fast_hot: falling delay 166 ns in `signoff run signoff/loipix.toml`.
   * - M4
     - The matrix draws thresholds and gains from the 30 trim samples but has no spread of
       Isat, because the mismatch run does not measure it, so its ToT spread is too small.
     - minor
     - None in this release. The matrix and the datasheet say so.
     - `make matrix` (summary note).
   * - M5
     - A feedback capacitor drawn for 4 fF (1.58 um a side) instead of 2.13 fF passes LVS,
       and the model follows it (Cf 4.39 fF, gain 33.5 uV/e-, ToT at 1500 e- still within
       1.9 % at typical), so `model_tot` alone cannot see it. The fast_hot pulse of such a
       pixel also outlasted the 10 us pulse bench, which then gave no figure.
     - serious
     - Planted fault `tests/faults/cf_drawn_large.patch`, caught by `gain`; the pulse bench
       runs to 15 us.
     - `gain` under the fault: 33.3, 30.7 and 36.6 uV/e- (pulse bench, extracted pixel).
   * - M6
     - With a 3.2 nA trim unit, the trim range of about +-250 e- left one of the 30 samples
       (365 e- above the mean untrimmed threshold) at a pulse threshold of 305 e- at code 0,
       so it missed 300 e-.
     - serious
     - IB_DAC 3.5 nA; the step grows by 9 %, and the 300 e- margin at slow_cold stays above
       its floor.
     - Own rows `function_trimmed` (0 errors in 30 samples), `threshold_margin_300e` (33.6 e-
       at slow_cold) and `trimmed_threshold_centre`.

Review of the drawn pixel
-------------------------

G1 to G7 come from the review of the drawn pixel after the layout, model and datasheet work: a
CI run from a clean clone, the netlists, the per-device noise densities, the trim check
waveforms of the 30 samples, and two runs of the extracted pixel with Mf's channel noise
injected at IN as a seeded random current (5 ns steps, sized to 4kT gds of Mf). Each finding
was checked by a run or by arithmetic with the kit's mismatch coefficients, and no limit was
eased. Figures in the failing case are from the design before the fixes, on the extracted
pixel unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With one VTH the static threshold at code 3 was 141, 167 and 44 e- at typical,
       slow_cold and fast_hot (model bench), against 36 e- rms of ENC at fast_hot. There 10 pA
       through Mf lifted the baseline by 3.1 mV and the discriminator added about 2 mV, and
       each mV is 17 to 20 e- with the MIM Cf. With Mf's noise injected, the pixel fired 6
       times in 200 us with no charge at fast_hot and code 3 (HIT high 5.8 % of the time), and
       never at typical. The sign-off's transients carry no noise, so every row passed.
     - serious
     - The discriminator compares OUT with BL, a held copy of OUT (Xmh and Xcbl), and the
       threshold over BL is set by a current, IB_TH, copied into TA. The threshold then grows
       with UT as the gain does. Mean static threshold of codes 3 and 4: 168.2, 150.8 and
       178.5 e- (`signoff sim signoff/loipix.toml threshold`).
     - Own rows `threshold_held` (within 40 e- of the typical 168 e- at every corner),
       `noise_hits` (no hit in a noise-carrying idle run at codes 3 and 4, every corner),
       `noise_transient_match` and `noise_hit_model`.
   * - G2
     - The datasheet and the pending row said that the 25 e- ENC goal needs a larger Cf. Mf
       puts kT/C_fb at OUT and the gain is q(1 - d)/C_fb, so Mf alone gives
       sqrt(kT C_fb)/(q(1 - d)) = 23.8 e- (C_fb 2.5 fF with 0.37 fF of IN-OUT wiring,
       d = 0.15), which grows with Cf. The rest is 24.1 e-.
     - serious
     - The text is corrected in the datasheet (Noise) and in the pending row, with the floor:
       wiring near 0.1 fF and d near 0.08 give 20.6 e- from Mf, and the rest must fall under
       about 14 e-. The ENC work itself is not in this release.
     - `stretch_enc` stays in `signoff/pending` with the corrected analysis.
   * - G3
     - Mf's source is IN, at VBL plus the amplifier's offset, while the replica's sources sit
       at VBL, so Isat goes as exp(-Vos/UT). With Mf's own mismatch, ToT at 3000 e- over the
       30 trimmed samples is 6.01 +- 1.24 us (20.7 % rms, 3.57 to 9.45 us, read from the trim
       check waveforms), while the matrix gives +- 149 ns because it leaves Mf's mismatch out.
     - serious
     - Not in this release. The ToT spread of every trimmed sample is the next work.
     - None yet. The matrix says that it leaves the Isat spread out (M4).
   * - G4
     - IB_FB, IB_DAC and now IB_TH leave through PMOS diodes on VDD, and the replica returns
       1 nA a pixel into VBL. In an array these become shared lines. Each mV of local VDD drop
       moves Isat by about 2.5 % in weak inversion, and a 512-pixel column returns about
       0.5 uA through its VBL line.
     - major, for the array
     - Not in this release. The column bias generator is later work. With the held baseline
       a VBL drop along the column no longer moves OUT against a threshold reference, since
       OUT and BL both follow VBL.
     - None yet.
   * - G5
     - The 100 nA folding branch is (Is1 + Is2 - Itail)/2, with the tail copied 1:30 through a
       0.3 um2 PMOS unit and the sinks 1:10 from a 0.6 um2 NMOS. With the kit's mismatch
       coefficients the branch has a sigma of about 25 to 29 nA, 3.4 to 4 sigma from zero, so
       about 1e-4 to 1e-3 of pixels would sit with OUT stuck (estimate). A 30-sample run
       cannot see it, and a stuck pixel with no mask floods the readout.
     - serious
     - Not in this release. Tail and sinks from one reference, or larger references, would
       hold the branch at 4.5 sigma.
     - None yet.
   * - G6
     - `dac_dnl` ran without mismatch and read 1.3e-5 LSB, so it could not fail. The unit
       mismatch gives about 0.09 LSB at the middle step (estimate).
     - minor
     - `dac_dnl` runs over 30 mismatch samples.
     - `dac_dnl`: 0.34 LSB in the worst sample on the schematic (sigma 0.08 LSB), against
       0.1 LSB, as the unit mismatch predicts. The row is listed in `signoff/pending`.
   * - G7
     - CI took 1599 s of its 30 minutes, and the trim bench made about 62 % of its CPU time
       (30 samples of 200 to 300 s each).
     - minor
     - The trim bench's check runs inside the search's ngspice run, and the tot bench's ten
       single pulses share one ngspice run.
     - The CI time, printed at the end of `.ci/run`.
   * - G8
     - The datasheet gave `arrival_time` and `tot_linearity` without their trim code or full
       scale; a pixel trimmed to 200 e- takes code 4.
     - minor
     - Both documents name code 3 and define full scale.
     - `doc/datasheet.rst`, `README.md`.
