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
