qvco_core design failures
=========================

Phase error of 7 degrees from coil coupling
-------------------------------------------

The first core used the coupling ratio of the prototype in Table III of
Andreani and Wang, "On the phase-noise and phase-error performances of
multiphase LC CMOS VCOs" (s_c = 0.5, coupling devices half the width of the
switches). With k_iq = +0.01 between the coils the I-to-Q phase settled at
97 degrees, and at 104 degrees while the coil Q was still wrong (see below).
With k_iq = 0 it was 90.1 degrees, so the error came from the coils and not
from the core. The sensitivity to k falls as the coupling gets stronger
(4.8 degrees at s_c = 1, 2.7 degrees at s_c = 2, 1.1 degrees at s_c = 5). The core now uses
s_c = 5, the value simulated for the BS-QVCO in section III of the same paper,
where the error is close to the 2 arctan k of its section IV.

Coil Q of 16.5 instead of 11
----------------------------

The series resistance of each half coil was first computed from the half
inductance, which leaves out the mutual term between the halves, so the
differential Q was (1 + k_ct) times coil_q. An AC check of the coil pair
(differential impedance at 5 GHz) showed it. The resistance is now taken from
the differential inductance, and the same check reads 1.00 nH and Q = 11.0.

Band 25% high on the first sizing
---------------------------------

The first core (switches 240u, coupling 120u, 1.2 nH) ran at 6.3 GHz, because
the device capacitance was well below the hand estimate. Since the bank holds
all of the MIM, the fixed capacitance has to come from the devices, so the
coupling devices were made wide (600u, which also gives s_c = 5) and the coil
was set by simulation to 1.28 nH.

Frequency drift from the varactor bias
--------------------------------------

With 20 kohm from vvar and a 1.36 pF coupling capacitor, the varactor gates
had a time constant of about 30 ns. When the oscillation starts, the average
gate voltage moves with the nonlinear varactor charge and then relaxes at that
rate, so each point of the range sweep was still moving by tens of MHz in its
measurement window and the tuning curves read non-monotonic. The feed is now
3 kohm with a 0.94 pF coupling capacitor, and the frequency of code 0 at
0.50 VDD moves by 2.3 MHz from 8 ns to 24 ns. By hand the feed costs about 4%
of the tank Q.

Range sweep read low after the first point
------------------------------------------

In the first range deck every transient after the first one in the same
ngspice process read up to 40 MHz low, and two points came out of sequence
with their neighbours, while the same point run alone did not. The deck now
issues ``reset`` before each point and applies the bank and Vtune settings
after it. Code 0 at 0.50 VDD then reads 5.233 GHz in a sequence, as it does
alone.
