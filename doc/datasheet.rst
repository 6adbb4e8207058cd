loipix pixel front end
======================

loipix is one pixel of a monolithic particle-tracking sensor on IHP SG13G2, built from 1.2 V
sg13_lv devices. Charge from a 2 fF collection electrode is integrated on a 2.1 fF MIM
feedback capacitor by a folded-cascode charge amplifier. A weak-inversion NMOS (Mf) discharges
the capacitor at a constant current, so the output pulse is a triangle whose width grows
linearly with charge. A two-stage discriminator compares OUT with BL, a held copy of OUT's own
baseline, and HIT is high while OUT is above BL by more than the threshold. The width of HIT is
the time over threshold (ToT) and its leading edge the time of arrival (ToA). The threshold is
set by a bias current (IB_TH), and a 3-bit current DAC trims it in each pixel.

Mf's gate comes from ten replica copies of Mf fed with 1 nA through a level shift that keeps
them saturated at every corner. The discharge current is therefore a tenth of a bias current
at every corner (row `discharge_current` below), and the baseline moves only by the few
millivolts that the sensor leakage needs. One more unit of Mf on the same gate charges BL's
218 fF capacitor from OUT, so BL can rise no faster than Isat allows.

::

            VBL        IB_CSA IB_CAS      IB_FB               IB_DISC         IB_TH IB_DAC TRIM[2:0]
             |            |    |            |                    |              |      |   |||
  sensor   +-+------------+----+--+    +----+----------+   +-----+-------+   +--+------+---+++--+
  2 fF --->| IN    loipix_csa     |OUT | loipix_fb     |OUT| loipix_disc |<==| loipix_dac       |
  ileak    | (PMOS pair, folded   |--->| Mf  IN<->OUT  |-->| preamp and  |TA | 7 steered units  |
  Qtest    |  cascode, Cf, CL)    |    | Mr  replica   |BL | decision    |TB | and the IB_TH    |
           +----------------------+    | Mh  hold      |-->|             |   | copy into TA     |
                                       +-------+-------+   +------+------+   +------------------+
                                               | BL               |
                                              ===  Xcbl          HIT --> next stage
                                               |
                                              VSS

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Port
     - Kind
     - Function
   * - IN
     - input
     - collection electrode, held at VBL by the amplifier
   * - VBL
     - reference
     - baseline, 0.40 V through 10 kOhm (0.30 to 0.50 V allowed)
   * - IB_CSA
     - bias, into the pin
     - 30 nA, sets the 300 nA input tail
   * - IB_CAS
     - bias, into the pin
     - 25 nA, sets the folding sinks and cascode branches
   * - IB_FB
     - bias, out of the pin
     - 1 nA, sets Mf's saturation current to about a tenth of it
   * - IB_DISC
     - bias, into the pin
     - 10 nA, preamplifier and decision stage
   * - IB_DAC
     - bias, out of the pin
     - 3.5 nA, one trim unit
   * - IB_TH
     - bias, out of the pin
     - 13.5 nA, copied 1:1 into TA, sets the threshold over BL, one value at every corner
   * - TRIM0 to TRIM2
     - static input
     - trim code, 0 to 7; a higher code gives a higher threshold
   * - HIT
     - output
     - high while the pulse is over the threshold, drives a kit inverter
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V

The drawn pixel is 67.95 x 46.15 um. BL is internal and has no port. Its hold capacitor
(Xcbl, a 12 x 12 um MIM) is drawn over the DAC, and the hold unit and its shorted twin take
the places of the replica column's dummies, so the held baseline costs no area.

Operating conditions
--------------------

Every figure below is taken at three corners. Leakage follows temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - VDD
     - Temperature
     - Sensor leakage
   * - typical
     - tt
     - typical
     - 1.20 V
     - 27 C
     - 1 pA
   * - slow_cold
     - ss
     - wcs
     - 1.14 V
     - 0 C
     - none
   * - fast_hot
     - ff
     - bcs
     - 1.26 V
     - 70 C
     - 10 pA

Figures and their sources
-------------------------

Each figure is marked with where it came from.

- **extracted**: the netlist that Magic extracts from the drawn pixel, in the sign-off run
  `signoff run signoff/loipix.toml`. The loop, discharge and replica loop benches isolate one
  block and simulate its schematic there, so those rows are schematic figures in that run.
- **schematic**: the same benches on the hand-written schematics (`make results`, which runs
  `signoff sim` with `--schematic` and no mismatch samples).
- **model**: the Python model of the pixel (`loipix/model.py`), with its parameters measured by
  the model bench of the same sign-off run at each corner, and the 1000-pixel matrix of
  `make matrix` at typical (its noise hits at every corner).

IB_TH is set once, at 13.5 nA, for the extracted pixel at typical, so `threshold_middle` is
judged on the extracted pixel and the schematic's figure is given for comparison.
The model's gain, ENC and discharge current are its own parameters and repeat their benches.
Its arrival time and ToT linearity are predictions, and its `baseline_shift` is the leakage's
part alone, from 0 to 10 pA at the corner's temperature, while the bench also moves the
temperature.

.. begin generated: runs
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Source
     - Run
     - Report
   * - extracted
     - `signoff run signoff/loipix.toml` (`make signoff`), build/signoff/loipix
     - signoff 1.6c, 2026-12-23, verdict PASS
   * - schematic
     - `make results`, build/signoff/loipix_schematic
     - signoff sim, no verdict
   * - model
     - model bench of the sign-off run, and `make matrix` (build/matrix)
     - matrix of build/signoff/loipix

.. end generated: runs

Specification
-------------

The rows measured on the nominal pixel (`gain`, `enc`, `startup`, `baseline_shift`,
`arrival_time`, `tot_linearity`, `power` and `model_tot`) run it at trim code 3, the pixel
bench's default. A nominal pixel trimmed to 200 e- takes code 4 at typical. Its threshold is
then higher, so its arrival time is longer and its ToT linearity is closer to the 5 % limit;
these rows have not been run at code 4.

.. begin generated: rows
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 16 10 10 10

   * - Row
     - Limit
     - Unit
     - Source
     - typical
     - slow_cold
     - fast_hot
   * - `function_typical`
     - <= 0
     - count
     - extracted
     - 0
     -
     -
   * -
     -
     -
     - schematic
     - 0
     -
     -
   * - `function`
     - <= 0
     - count
     - extracted
     - 0
     - 0
     - 0
   * -
     -
     -
     - schematic
     - 0
     - 0
     - 0
   * - `gain`
     - >= 40 and <= 90
     - uV/e-
     - extracted
     - 54
     - 50.26
     - 59.08
   * -
     -
     -
     - schematic
     - 64.47
     - 59.25
     - 71.28
   * -
     -
     -
     - model
     - 54.33
     - 50.32
     - 59.43
   * - `enc`
     - <= 40
     - e- rms
     - extracted
     - 33.71
     - 32.67
     - 35.83
   * -
     -
     -
     - schematic
     - 29.84
     - 29
     - 31.8
   * -
     -
     -
     - model
     - 33.51
     - 32.63
     - 35.62
   * - `enc_stretch`
     - <= 25, stretch
     - e- rms
     - extracted
     - 33.71
     -
     -
   * -
     -
     -
     - schematic
     - 29.84
     -
     -
   * - `phase_margin`
     - >= 50
     - deg
     - extracted run, block schematic
     - 81.6
     - 81.79
     - 82.05
   * -
     -
     -
     - schematic
     - 81.6
     - 81.79
     - 82.05
   * - `startup`
     - <= 1000
     - us
     - extracted
     - 329.2
     - 373.7
     - 288.7
   * -
     -
     -
     - schematic
     - 311
     - 353.9
     - 263.2
   * - `baseline_shift`
     - <= 15
     - mV
     - extracted
     - 3.365
     - 3.427
     - 3.28
   * -
     -
     -
     - schematic
     - 3.36
     - 3.427
     - 3.275
   * -
     -
     -
     - model
     - 2.791
     - 2.586
     - 3.125
   * - `arrival_time`
     - <= 500
     - ns
     - extracted
     - 118.7
     - 110.9
     - 129.1
   * -
     -
     -
     - schematic
     - 64.3
     - 59.86
     - 71.36
   * -
     -
     -
     - model
     - 106.6
     - 100.3
     - 116.3
   * - `tot_linearity`: least-squares line through ten even charges from 300 to 3000 e-, full scale the ToT at 3000 e-
     - <= 5
     - % FS
     - extracted
     - 3.836
     -
     -
   * -
     -
     -
     - schematic
     - 3.463
     -
     -
   * -
     -
     -
     - model
     - 3.438
     - 3.333
     - 3.669
   * - `power`
     - <= 1.4
     - uW
     - extracted
     - 1.088
     -
     -
   * -
     -
     -
     - schematic
     - 1.07
     -
     -
   * - `threshold_dispersion`
     - <= 60
     - e- rms
     - extracted
     - 29.2
     -
     -
   * -
     -
     -
     - model
     - 26.84
     -
     -
   * - `threshold_dispersion_stretch`
     - <= 35, stretch
     - e- rms
     - extracted
     - 29.2
     -
     -
   * -
     -
     -
     - model
     - 26.84
     -
     -
   * - `threshold_dispersion_untrimmed`
     - reported, stretch
     - e- rms
     - extracted
     - 85.48
     -
     -
   * -
     -
     -
     - model
     - 82.9
     -
     -
   * - `model_tot`
     - <= 10
     - %
     - extracted run, block schematic
     - 3.42
     - 2.59
     - 3.7
   * -
     -
     -
     - schematic
     - 1.25
     - 1.06
     - 1.71
   * - `threshold_middle`
     - <= 0.25
     - trim steps
     - extracted
     - 0.1614
     -
     -
   * -
     -
     -
     - schematic
     - 0.5864
     -
     -
   * - `threshold_margin_300e`
     - >= 30
     - e-
     - extracted
     - 67.97
     - 92.97
     - 46.09
   * -
     -
     -
     - schematic
     - 102.3
     - 125.8
     - 78.91
   * - `pulse_static_agreement`
     - <= 1
     - trim steps
     - extracted
     - 0.3245
     -
     -
   * -
     -
     -
     - schematic
     - 0.2536
     -
     -
   * - `threshold_held`
     - >= 128 and <= 208
     - e-
     - extracted
     - 168.2
     - 150.8
     - 178.5
   * -
     -
     -
     - schematic
     - 145.5
     - 129.7
     - 158.1
   * - `noise_hits`
     - <= 0
     - count
     - extracted
     - 0
     - 0
     - 0
   * - `noise_transient_match`
     - <= 10
     - %
     - extracted
     - 0.0846
     - 0.0811
     - 0.539
   * - `noise_hit_model`
     - >= 0.5 and <= 2
     - ratio
     - extracted
     - 0.8905
     -
     -
   * - `discharge_current`
     - >= 89 and <= 108
     - pA
     - extracted run, block schematic
     - 97.77
     - 96.1
     - 99.71
   * -
     -
     -
     - schematic
     - 97.77
     - 96.1
     - 99.71
   * -
     -
     -
     - model
     - 97.77
     - 96.1
     - 99.71
   * - `replica_loop_margin`
     - >= 60
     - deg
     - extracted run, block schematic
     - 79.95
     - 80.22
     - 87.15
   * -
     -
     -
     - schematic
     - 79.95
     - 80.22
     - 87.15
   * - `function_trimmed`
     - <= 0
     - count
     - extracted
     - 0
     -
     -
   * - `trimmed_threshold_centre`
     - >= 184 and <= 216
     - e-
     - extracted
     - 196.8
     -
     -
   * -
     -
     -
     - model
     - 201.2
     -
     -

.. end generated: rows

Open rows
---------

These rows are printed by the sign-off and listed in `signoff/pending`, with the reason for
each. The DAC's `dac_dnl` (its own configuration, `signoff/loipix_dac.toml`) now runs over 30
mismatch samples. On the schematic its worst sample reads 0.34 LSB against the 0.1 LSB limit,
with a sigma of 0.08 LSB, which is what the mismatch of the 0.15/10 um PMOS units (about 4.5 %
a unit) predicts.

.. begin generated: pending
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason and best figure
   * - `stretch_enc`
     - the ENC stretch goal is missed: 33.7 e- rms at typical on the extracted pixel (sign-off run) against 25 e-. Mf puts kT/C_fb at OUT and the gain is q(1 - d)/C_fb, so Mf alone gives sqrt(kT C_fb)/(q(1 - d)) = 23.8 e- (C_fb 2.5 fF with 0.37 fF of IN-OUT wiring, d = 0.15), which grows with Cf. The rest is about 24 e- (input pair 13 % of the power, folding sinks 15 %, load mirror 9.5 %, PMOS bias and cascodes 9 %). The goal needs the wiring near 0.1 fF and d near 0.08 (Mf 20.6 e-) and the rest under about 14 e-, which is not done in this release
   * - `loipix_dac:spec:dac_dnl`
     - the unit mismatch (0.15/10 um PMOS units, about 4.5 % each) gives 0.08 LSB rms a step; the worst of 30 samples reads 0.26 LSB on the extracted DAC (0.34 LSB on the schematic) against 0.1 LSB, 13 samples lie above it, and every sample within 0.1 LSB needs about 7 times the unit area; the trimmed dispersion, which includes this mismatch, meets its row

.. end generated: pending

Threshold and held baseline
---------------------------

Xmh is one unit of Mf with its drain on OUT, its gate on VGF and its source on BL, and Xcbl
(218 fF) holds BL to VSS. While OUT is above BL, Xmh saturates at Isat as Mf does, so BL rises
at most Isat/C_BL, about 0.46 mV/us. A 6 us ToT lifts it by about 2.5 mV. When OUT falls below
BL, OUT becomes the source of Xmh, and BL follows it down at once. Near rest Xmh is a resistor
of UT/Isat, so BL tracks OUT with a time constant C_BL UT/Isat of about 56 us. OUT's slow drift
with leakage, temperature and the amplifier's offset reaches BL too and no longer moves the
threshold.

The threshold is a current. IB_TH is pulled out of a PMOS diode (Xmtb) in `loipix_dac`, and
Xmt copies it 1:1 into TA, where the DAC's units also land. The two take the rows of the DAC
array that held dummies. OUT must rise over BL until the preamplifier's pair makes up the
difference of its load currents, dI = IB_TH + (2 code - 7) IB_DAC, which takes about

    Vth = 2 n UT atanh(dI / Itail)

At code 3 dI is 10 nA. Vth grows with temperature as the gain does, so the threshold in
electrons holds over the corners. With the former fixed VTH the static threshold at code 3
read 141, 167 and 44 e- at typical, slow_cold and fast_hot (model bench, extracted). The row
`threshold_held` now asks for the mean static threshold of codes 3 and 4 within 40 e- of its
typical 168 e- at every corner, and `threshold_margin_300e` keeps 300 e- above both middle
codes. The untrimmed spread is smaller too, because the amplifier's offset no longer enters the
threshold (row `threshold_dispersion_untrimmed`, against 122.9 e- rms with VTH).

The static threshold is measured with a slow ramp of VBL, which OUT follows while BL lags
behind. The threshold is OUT - BL at the rising HIT edge. The threshold, trim and model benches
all read it this way.

The held baseline costs the following.

- Area: none. The hold unit and its twin replace dummies, and Xcbl sits over the DAC.
- Power: about 33 nW for IB_TH and its copy (row `power`).
- Start-up: the startup bench now waits for BL as well as OUT to settle within 5 mV, and BL
  settles more slowly than OUT (row `startup`, against 216 us at typical before).
- ENC: unchanged, because BL drives only a gate.
- Pile-up: each hit lifts BL, and BL settles back with its 56 us time constant. A train of the
  ten charges of the tot bench, 8 us apart, lifts BL by about UT D/(1 - D) at a duty cycle D,
  and shortens ToT at 3000 e- by 6.5 % (tot bench, `train_tot_3000e_change_pct`, schematic).
  The tot bench therefore runs each charge from a settled pixel for `tot_linearity` and prints
  the train's figures beside it. At a tracker's occupancy, a duty cycle of 1e-3 to 1e-2, the
  lift stays under 0.3 mV (5 e-).
- Coupling: the extracted netlist has about 6 fF from OUT to BL, so 2.6 % of a pulse appears
  on BL at once, and about 0.2 fF each from TA and TB. HIT has no coupling to BL.

Pixel model
-----------

The model follows the pulse from charge to HIT. The peak of OUT is the charge on Cf less the
charge that Mf removes before the peak. A small pulse loses a fixed share s of its charge
through Mf's channel resistance, and a large one a fixed charge Qfull while Mf sinks Isat, so

    V0 = q (Q - Qloss(Q)) / Cf,   Qloss(Q) = Qfull (1 - exp(-s Q / Qfull))

OUT rises as a single pole of time constant tau towards V0 and crosses the threshold Vt over
BL at tau ln(V0 / (V0 - Vt)). The model holds BL at OUT's rest level through the pulse. From
its peak OUT falls through Mf, which sinks Isat (1 - exp(-V/UT)) at V above the point where it
carries the leakage, so it reaches the release level Vr = Vt - Vh after

    t = Cf / (Isat - Ileak) [V0 - Vr + UT ln((1 - exp(-V0/UT)) / (1 - exp(-Vr/UT)))]

ToT is the time from the threshold crossing to the peak, plus that fall, plus the
discriminator's falling delay less its rising delay. The baseline sits
-UT ln(1 - Ileak/Isat) above the point where Mf carries no current. A pixel fires for a charge
Q with the probability of a Gaussian of rms ENC about its threshold.

The model bench (`benches/model.py`) measures every parameter at the corner in hand, in three
short runs. The extracted pixel gives Cf from its transimpedance at 20 kHz, the output noise
from .noise (1 kHz to 100 MHz), two pulses of 1000 and 200 e- for the gain, s, Qfull, tau and
the two delays, and a ramp of VBL up and down for the static threshold and the hysteresis.
Near the threshold BL rises at 0.08 to 0.1 mV/us, so a ramp slower than that would never trip.
VBL therefore rises 4 mV quickly and then at 0.15 mV/us, so that OUT - BL crosses the
threshold at about 0.05 mV/us, and then falls at 0.1 mV/us for the release. The rising delay
also gives the discriminator's bandwidth for noise hits (Noise below). The feedback block's
schematic gives Isat with OUT 150 mV above IN. A third run puts 1500 e- on the
extracted pixel, and the model's ToT is compared with it (the row `model_tot`).

.. begin generated: model
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15 15

   * - Figure
     - Unit
     - typical
     - slow_cold
     - fast_hot
   * - Cf, OUT to IN at 20 kHz
     - fF
     - 2.523
     - 2.718
     - 2.329
   * - Isat, feedback block
     - pA
     - 97.77
     - 96.1
     - 99.71
   * - gain at 1000 e-
     - uV/e-
     - 54.33
     - 50.32
     - 59.43
   * - charge lost before the peak at 1000 e-
     - e-
     - 144.3
     - 146.2
     - 136
   * - charge to peak
     - ns
     - 342.5
     - 332.6
     - 352.1
   * - rise time constant
     - ns
     - 77.01
     - 74.21
     - 81.72
   * - OUT at rest
     - mV
     - 400.7
     - 400.3
     - 403.8
   * - baseline shift from 0 to 10 pA
     - mV
     - 2.791
     - 2.586
     - 3.125
   * - static threshold, code 3
     - e-
     - 113.5
     - 101.9
     - 115.2
   * - hysteresis
     - mV
     - 0.662
     - 0.348
     - 1.911
   * - rising delay
     - ns
     - 97.3
     - 92.3
     - 106.3
   * - falling delay
     - ns
     - 388.5
     - 403.6
     - 324.2
   * - ENC
     - e- rms
     - 33.51
     - 32.63
     - 35.62
   * - ToA at 1000 e-, model
     - ns
     - 106.6
     - 100.3
     - 116.3
   * - ToT at 1000 e-, transistors
     - ns
     - 2806
     - 2864
     - 3158
   * - ToT at 1000 e-, model
     - ns
     - 2924
     - 2968
     - 3303
   * - ToT at 1500 e-, transistors
     - ns
     - 3615
     - 3682
     - 4047
   * - ToT at 1500 e-, model
     - ns
     - 3738
     - 3777
     - 4197
   * - model error at 1500 e-
     - %
     - 3.42
     - 2.59
     - 3.7
   * - ToT linearity, 300 to 3000 e-, model
     - % FS
     - 3.438
     - 3.333
     - 3.669

.. end generated: model

Between the two measured pulses and beyond them the model's peak is a prediction. The table
below holds it against the peaks of the hits bench in the same sign-off run (extracted pixel,
trim code 3).

.. begin generated: peaks
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge (e-)
     - Transistors (mV)
     - Model (mV)
     - Model error (%)
   * - typical
     - 300
     - 15.67
     - 15.73
     - +0.4
   * - typical
     - 1000
     - 54.00
     - 54.33
     - +0.6
   * - typical
     - 3000
     - 170.07
     - 173.24
     - +1.9
   * - slow_cold
     - 300
     - 14.55
     - 14.66
     - +0.8
   * - slow_cold
     - 1000
     - 50.27
     - 50.32
     - +0.1
   * - slow_cold
     - 3000
     - 157.65
     - 159.38
     - +1.1
   * - fast_hot
     - 300
     - 17.15
     - 17.22
     - +0.4
   * - fast_hot
     - 1000
     - 59.07
     - 59.43
     - +0.6
   * - fast_hot
     - 3000
     - 186.23
     - 189.07
     - +1.5

.. end generated: peaks

Matrix
------

`make matrix` draws 1000 pixels with a fixed seed from the spreads of the 30 mismatch samples
of the sign-off's trim bench (untrimmed threshold, trim step, offset of the pulse threshold
from the static one, and gain), trims each with the routine of the trim bench, and fits the
s-curve of every pixel before and after trim. Mf's own mismatch is not in the matrix, because
the mismatch run measures thresholds and gain only, so the ToT spread below is that of the
thresholds and gains alone. The matrix also gives every pixel's noise-hit rate at each corner
(Noise below).

.. begin generated: matrix
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Figure
     - Matrix
   * - static threshold before trim, rms (e-)
     - 82.9
   * - static threshold after trim, mean (e-)
     - 177
   * - static threshold after trim, rms (e-)
     - 26.84
   * - pulse threshold after trim, mean (e-)
     - 201.2
   * - s-curve threshold before trim, rms (e-)
     - 77.58
   * - pixels whose scan before trim holds no full s-curve
     - 32
   * - s-curve threshold after trim, rms (e-)
     - 23.78
   * - s-curve noise after trim, mean (e- rms)
     - 33.32
   * - pixels outside the trim range
     - 1
   * - largest distance of a sample's threshold from its code line (e-)
     - 15.41
   * - ToT at 300 e-, mean and rms over 1000 pixels (ns)
     - 1043 +- 153
   * - ToT at 1200 e-, mean and rms over 1000 pixels (ns)
     - 2889 +- 143
   * - ToT at 2100 e-, mean and rms over 1000 pixels (ns)
     - 4324 +- 160
   * - ToT at 3000 e-, mean and rms over 1000 pixels (ns)
     - 5756 +- 180

The matrix's rms threshold after trim is 26.8 e-, against 29.2 e- over the 30 transistor samples of the same run, a ratio of 0.92.

.. end generated: matrix

A standard deviation from 30 samples carries a relative error of about 1/sqrt(58), 13 %, so
the two figures agree within about one standard error. The matrix sits low for two reasons
that both go the same way. It puts every pixel's thresholds on a straight line over the
codes, while the transistor samples leave their lines by up to the residual in the table, and
it draws the four spreads independently of each other.

Noise
-----

ENC is the integral of the output noise density from 1 kHz to 100 MHz (.noise, with the
leakage's shot noise), divided by the gain of a 1000 e- pulse. ngspice's devices make no noise
in a transient, so the ENC comes from .noise, and the noise-hit benches below put the noise
back into a transient. The five largest devices at each corner, as shares of the output noise
power, are:

.. begin generated: noise
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 15 65 20

   * - Corner
     - Device (drain, gate, source, bulk)
     - Share (%)
   * - typical
     - x172 (out, xfb_xcore_vgf, IN, VSS)
     - 50.6
   * - typical
     - x66 (xcsa_xamp_tail, IN, xcsa_xamp_f2, xcsa_xamp_tail)
     - 6.4
   * - typical
     - x36 (xcsa_xamp_tail, IN, xcsa_xamp_f2, xcsa_xamp_tail)
     - 6.4
   * - typical
     - x79 (VDD, xcsa_xamp_left, xcsa_xamp_p2, VDD)
     - 4.7
   * - typical
     - x7 (VDD, xcsa_xamp_left, xcsa_xamp_p1, VDD)
     - 4.5
   * - slow_cold
     - x172 (out, xfb_xcore_vgf, IN, VSS)
     - 52.3
   * - slow_cold
     - x66 (xcsa_xamp_tail, IN, xcsa_xamp_f2, xcsa_xamp_tail)
     - 6.3
   * - slow_cold
     - x36 (xcsa_xamp_tail, IN, xcsa_xamp_f2, xcsa_xamp_tail)
     - 6.3
   * - slow_cold
     - x79 (VDD, xcsa_xamp_left, xcsa_xamp_p2, VDD)
     - 4.5
   * - slow_cold
     - x7 (VDD, xcsa_xamp_left, xcsa_xamp_p1, VDD)
     - 4.4
   * - fast_hot
     - x172 (out, xfb_xcore_vgf, IN, VSS)
     - 48.7
   * - fast_hot
     - x66 (xcsa_xamp_tail, IN, xcsa_xamp_f2, xcsa_xamp_tail)
     - 6.3
   * - fast_hot
     - x36 (xcsa_xamp_tail, IN, xcsa_xamp_f2, xcsa_xamp_tail)
     - 6.3
   * - fast_hot
     - x79 (VDD, xcsa_xamp_left, xcsa_xamp_p2, VDD)
     - 4.5
   * - fast_hot
     - x7 (VDD, xcsa_xamp_left, xcsa_xamp_p1, VDD)
     - 4.4

.. end generated: noise

The extracted devices are numbered. x171 is Mf (drain on OUT, gate on VGF), x36 and x66 are
the two halves of the input device on IN, and x7 and x79 are the PMOS load mirror of the
folded branches (Xload1 and Xload2).

Mf at its operating point is a resistor of UT/Isat, about 260 MOhm, whose pole sits inside the
band, so it puts kT/C_fb at OUT whatever Isat is. C_fb is Cf with the 0.37 fF of IN-OUT wiring,
2.5 fF, and Mf gives 1.30 mV rms at typical (sign-off run, extracted), about half of the
output noise power. The gain is q(1 - d)/C_fb, where d = 0.15 is the share of the charge that
Mf removes before the peak, so Mf alone is worth

    ENC_Mf = sqrt(kT C_fb) / (q (1 - d))

which is 23.7 e- at 27 C (23.8 e- from Mf's share of the output noise over the extracted
gain). This grows with Cf, so a larger Cf moves the 25 e- stretch goal further away. The rest
of the 33.9 e- (sign-off run, extracted, typical) is 24.1 e- in quadrature. The input pair makes
13 % of the output noise power, the twenty folding-sink fingers 15 %, the load mirror 9.5 % and
three PMOS bias or cascode devices 9 %. The goal needs the IN-OUT wiring near 0.1 fF and d near
0.08, where Mf gives 20.6 e-, and the rest under about 14 e-, half of its power. The sinks and
the load mirror, which together make more noise than the input pair, are the first levers.
This work is not in this release, and `stretch_enc` stays open.

Noise hits
~~~~~~~~~~

The noise bench `noise_hits` puts the pixel's noise back into a transient. Two seeded trrandom
currents are sized from the pixel's own .noise run. One into IN carries Mf and the leakage's
shot noise, and one into VBL carries the rest, which reaches OUT through the amplifier's noise
gain as the input pair's noise does. Both hold each value for 40 ns, and each is sized so that
the run's OUT noise over its window matches its part of the .noise integral. The row
`noise_transient_match` holds the whole within 10 %. The sources start 1 us into the run,
because a value at time zero would enter the operating point as a DC current, and the first
window opens at 70 us, because the current into VBL also moves the replica's sources and the
replica loop takes about 60 us to settle to it. The nominal pixel then idles for 60 us at
code 3 and 60 us at code 4, and every rising HIT edge counts (row `noise_hits`, none allowed at
any corner). The window catches a threshold within about 3 ENC of the baseline, where one hit
is expected (0.7 MHz x exp(-9/2) x 120 us).

The model gives the noise-hit rate by Rice's formula,

    rate = nu0 exp(-Qth^2 / (2 ENC_d^2))

where ENC_d and nu0 are the rms and the rate of upward zero crossings of OUT's noise as the
discriminator sees it. The discriminator is taken as one pole whose lag behind a ramp is its
rising delay, measured on a pulse that clears the threshold by about one ENC (the model bench's
200 e- pulse, the `noise_rate` bench's 80 e- pulse at its lowered threshold). The decision stage does not
answer excursions much shorter than that, and the small-signal transfer of the preamplifier,
which stays flat to about 6 MHz, overstates the rate (Design failures, "Noise-hit rate
through the preamplifier's bandwidth"). The bench `noise_rate` lowers IB_TH at code 3 until its
window holds tens of hits and compares the count with the model at the static threshold and
rising delay of the same run (row `noise_hit_model`, a ratio of 0.5 to 2, typical).
Rice's formula and the one-pole discriminator are the model's; the count comes from the
extracted pixel with the two seeded sources.

The matrix applies the model to its 1000 trimmed pixels at every corner:

.. begin generated: noise_hits
.. generated by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 14 12 16 16

   * - Corner
     - ENC, extracted (e- rms)
     - ENC through the discriminator, mean (e- rms)
     - Static threshold, mean (e-)
     - nu0 (kHz)
     - Noise hits, mean (Hz)
     - Pixels above 1 Hz (%)
   * - typical
     - 33.71
     - 25.64
     - 177
     - 582.8
     - 0.996
     - 4.4
   * - slow_cold
     - 32.67
     - 25.49
     - 158.9
     - 619.2
     - 5.77
     - 15.6
   * - fast_hot
     - 35.83
     - 27.17
     - 179.7
     - 517.9
     - 1.85
     - 7

The 1000 pixels are trimmed to a pulse threshold of 200 e- at typical. Noise hits follow Rice's formula with the corner's nu0 and ENC, both through the discriminator's bandwidth. A pixel's trimmed threshold and gain are taken from the typical samples to another corner by that corner's nominal static threshold and gain over the typical ones, since the mismatch run covers the typical corner only.

.. end generated: noise_hits

Plots
-----

Every plot is written by `make plots` (`scripts/plots.py`) or `make matrix`
(`scripts/matrix.py`) from the runs named above, and its source is printed at its foot.

.. image:: plots/pulses.png

Output pulses and HIT for 0, 300, 1000 and 3000 e- at trim code 3.

.. image:: plots/tot.png

ToT against charge at typical and trim code 3, with the least-squares line through the ten even
charges from 300 to 3000 e- and each charge's deviation from it, in percent of full scale, the
ToT at 3000 e-.

.. image:: plots/tot_corners.png

ToT against charge at each corner: the model, and the transistor runs.

.. image:: plots/noise.png

Output noise density at typical and the largest contributors.

.. image:: plots/trim.png

Threshold of the 30 mismatch samples before and after trim (transistors).

.. image:: plots/matrix_scurves.png

S-curves of the matrix before and after trim (model).

.. image:: plots/matrix_thresholds.png

Fitted thresholds and noise of the matrix (model).

.. image:: plots/matrix_tot.png

ToT against charge across the matrix (model).

.. image:: plots/layout.png

The drawn pixel.
