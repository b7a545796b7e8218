Bias block design failures
==========================

Core current twice the target
-----------------------------

With the core resistor RS at l=20u, every nbias line carried 109 uA instead of 50 uA and the block drew 0.52 mW at tt. The resistor had been sized from the square-law expression for the constant-gm core, but the core runs in moderate inversion at 10 uA, where the current falls more slowly than 1/RS². RS was lengthened to l=36.5u, which gives 49.8 uA on each line and 0.26 mW for the block in the bias testbench.

vvar pulled down by the varactor ladder
---------------------------------------

The core's vlow ladder (600 kohm from vvar to vss) loads the vvar divider,
whose source resistance is about 18 kohm, and pulled vvar from 0.90 to 0.87
VDD. RV1 was shortened to 30.5u and RV2 lengthened to 358.3u with the same
total length, which gives 1.079 V (0.899 VDD) under the ladder in the bias
testbench at tt.

Tail current spread from small mirror devices
---------------------------------------------

Over 30 mismatch seeds at tt, operating points of the bias block driving a
replica of the tail put the tail current's spread at 4.98 % (one sigma),
4.2 % of it from the threshold mismatch of the beta multiplier's 2u/1u
devices and 2.5 % from the tail's 2u/0.5u diode. The core's response to the
coil coupling is steep in the tail current, so this spread set the worst
samples of the I/Q error. The beta multiplier and its pmos mirrors were made
8u/4u, sixteen times the area at the same W/L, and the diode four 2u fingers
of 0.5u at 24 times the core current, which gives a spread of 1.71 % over
the same seeds (``doc/failures/core_iq.rst``, attempt 8). The divider and
buffer line moved from 49.8 to 48.9 uA at tt, and from 56.3 to 59.2 and
48.3 to 44.6 uA at slow and fast, since the longer devices change the
multiplier's temperature behaviour.
