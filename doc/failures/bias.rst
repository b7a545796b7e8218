Bias block design failures
==========================

Core current twice the target
-----------------------------

With the core resistor RS at l=20u, every nbias line carried 109 uA instead of 50 uA and the block drew 0.52 mW at tt. The resistor had been sized from the square-law expression for the constant-gm core, but the core runs in moderate inversion at 10 uA, where the current falls more slowly than 1/RS². RS was lengthened to l=36.5u, which gives 49.8 uA on each line and 0.26 mW for the block in the bias testbench.
