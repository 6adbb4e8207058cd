Design failures
===============

Each note gives what failed, why, and what was done about it. Figures are from schematic
runs at the corner named.

Replica out of saturation at fast_hot
-------------------------------------

At fast_hot (ff, 70 C) a 0.15/10 um sg13_lv_nmos carries about 200 pA with its gate at its
source, so the diode-connected replica settles with VGF only 6 to 12 mV above VBL. The replica
devices then sit in the linear region, Mf does not, and Mf saturates at about 310 pA instead of
IB_FB/10 = 100 pA. Gain falls to 57.6 uV/e- (more discharge during the rise), ToT at 1000 e-
shrinks to 1.03 us against 2.11 us at typical (pulse bench, `signoff run`), and the hits bench
misses the 300 e- pulse at trim code 4 at fast_hot. Three attempts are recorded. Lengthening
Mf and the replica from 2 um to 10 um brought the current down from about 620 pA but cannot
fix it, because the fix needs VGF below VBL. A level-shifted replica (drain held above its gate
by a PMOS diode) was simulated and still pinned VGF at VBL through its own sink. A version fed
from nA mirrors failed because a 1 nA NMOS diode at ff and 70 C sits at a gate voltage of only
16 mV, where its copies are not saturated. The row `function`
stays open at fast_hot until the replica is redesigned.

Operating points that do not converge
-------------------------------------

The DC operating point of the whole pixel failed to converge in about a third of the trim
samples, and at some corners with 10 pA of leakage (gmin and source stepping, then ngspice's
transient fallback, all failed). Some samples converged to a false solution with OUT at the
supply. The same circuits start cleanly from a supply ramp in transient. A nodeset, rshunt
and higher itl1 and gminsteps each mended some cases and broke others. Every operating point
is now the end of a 300 us transient (`optran 0 0 0 1u 300u 0` in the simulator start-up),
the trim search is one transient (supply ramp, a 1000 e- pulse for the gain, then a slow
downward VTH ramp for each code), and the baseline bench settles each temperature and leakage
from a supply ramp. signoff notes each bench whose operating point came from the transient.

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
