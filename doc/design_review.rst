Design review
=============

The plan was reviewed before any circuit work, from the specification and the plan alone.
Concrete cases were worked through it by hand and with small Python models. Findings R1 to
R10 come from that review. C1 to C3 come from a second reading of the plan and the
specification, also without simulation. The table gives the failing case, its severity,
the fix and the bench or test that covers it. Figures are from the schematic; the run is
named with each one.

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
     - `hits` (double hits counted). The extracted pixel is not drawn yet (pending
       `layout_loipix_pixel`).
   * - C2
     - An upward DC sweep measures the release point of the hysteresis, so every trimmed
       pixel sits one hysteresis width (57 e-) high and a sigma row cannot see it.
     - serious
     - The search lowers VTH from far above OUT and takes the rising HIT edge. Own rows hold
       the pulse threshold of the nominal pixel at its trimmed code within half a step of
       200 e-, and the pulse threshold within one step of the static one.
     - `trim` and `threshold` at typical: rows `pulse_threshold_centre` (0.20 steps) and
       `pulse_static_agreement` (0.24 steps).
   * - C3
     - At the highest-threshold code the nominal threshold is 403 e-, so 300 e- cannot be
       detected there, and the middle codes differ by a step.
     - serious
     - The smallest-charge requirement is 300 e- at both middle codes, at every corner. VTH
       stays at VBL + 14 mV, where the pulse threshold at the trimmed code is 213 e-.
     - `hits` runs codes 3 and 4 at every corner: no error at typical and slow_cold; one
       miss at fast_hot, code 4 (pending `loipix:spec:function`).
