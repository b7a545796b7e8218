I/Q buffer design failures
==========================

Tail current above budget
-------------------------

A tail of w=96u, sized as 48 times the bias diode for 2.4 mA, drew 2.82 mA in the iqbuf testbench. The common source node of the pair follows the higher input, which swings to 1.7 V, so the tail sees a drain voltage well above the diode's gate voltage and channel-length modulation adds about 17 %. The tail was cut to w=80u and the loads raised from 300 to 330 ohm, which gives 2.35 mA with 0.37 V peak single-ended output.
