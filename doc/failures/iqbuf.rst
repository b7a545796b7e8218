I/Q buffer design failures
==========================

Tail current above budget
-------------------------

A tail of w=96u, sized as 48 times the bias diode for 2.4 mA, drew 2.82 mA in the iqbuf testbench. The common source node of the pair follows the higher input, which swings to 1.7 V, so the tail sees a drain voltage well above the diode's gate voltage and channel-length modulation adds about 17 %. The tail was cut to w=80u and the loads raised from 300 to 330 ohm, which gives 2.35 mA with 0.37 V peak single-ended output.

Input pair mismatch
-------------------

In the mismatch runs of the iq bench the two buffers move the I-to-Q phase by up to 0.85 degrees (buffer outputs against tank nodes, seeds 1 and 2 at tt and slow). Without mismatch they move it by -0.16 and +0.19 degrees (k = +0.01 and -0.01, tt), while the tank nodes stay within 0.04 degrees of quadrature, because the coupling leaves the two tanks at slightly different amplitudes and the buffer delay follows the amplitude. The input pair (12u/0.13u) has about 4 mV of threshold mismatch between its two devices, and each carries the kit's 2 nm gate length deviation. The threshold term alone shifts the differential crossing by about 0.15 ps (0.25 degrees). A scratch copy with an 18u/0.2u input pair, run at tt with seed 2 (the worst of the samples at tt and slow), moved the buffers' share from -0.41 and -0.08 degrees to -0.25 and +0.03 degrees (k = +0.01 and -0.01), but the worst error only went from 1.58 to 1.54 degrees because the core sets it, and the larger gates pulled the tank down by 29 MHz. The cell is unchanged until the core's share is settled.
