Ten-cycle testbench failures
============================

Preset off by the varactor pull and the time step
-------------------------------------------------

At tt, the preset found by the oscillator testbench (code 4, 0.524 V, with the coil then in
``spice/coil_pair.spice``) ran at 5.003965 GHz in a free run of the whole top at 2 ps, 793 ppm fast. Vtune
had moved to 0.535 V at the release, because the varactors pull the filter while the tank swing builds
up. The oscillator testbench also runs at a shorter step (100 steps a cycle at 6 GHz), and trapezoidal
integration reads an LC tank slow by an amount that grows with the step. Over ten reference cycles,
793 ppm moves div_clk by about 5 ps a cycle, which would mix a frequency step into the phase step.

The testbench now runs the free run first, at its own step, and moves the preset by the measured error
over Kvco at the preset before the pre-run and the main run.

Short first divider period at slow
----------------------------------

At slow (code 11, preset moved to 0.601 V by the free run), the first div_clk edge came 1.07 ns after
vco_en rose, and the second only 21 oscillator cycles later. The second comparison read -2121 ps, the pump
drove Vtune to 0.20 V, and count_error read 11. At tt the first edge came 3.39 ns after the release and
every period held 32 cycles. At fast (code 4, preset 0.567 V) the first period held 36 cycles, the second
comparison read +982 ps and count_error read 4. The divider's internal nodes were not saved, so the cause was not traced. A
divide-by-16 whose stages leave reset on different div2 edges would give a short first period. Not fixed.
The testbench must compare only from an edge after the divider's first whole period, which the idle-pfd
start cannot give, because an unpaired div_clk edge holds DN on.
