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

Spurious div_clk edge at the divider's reset release
----------------------------------------------------

At slow the first div_clk edge came 1.07 ns after vco_en rose and the next one 21 oscillator cycles
later. At fast the first edge came 0.8 ns after the release and the next one 36 cycles later. Every later
period held exactly 32 cycles at both corners, and at tt the first edge came a clean count of 16 cycles
after the release. The pre-run placed the reference from the early edge, so the second comparison read
-2121 ps at slow and +982 ps at fast, and the pump pulled Vtune far from lock. The testbench counted
correctly. The tank zero crossings were 200 ps apart at every corner, and the count window starts at the
first divider edge as it should.

The cause is the reset of ``div16_tspc``. Reset holds q1 to q4 high, so stages 2 to 4 sit with their clock
(the previous stage's q) high, which is their evaluate phase. Their precharge nodes b2, b3 and b4 are
then floating and keep the value of the operating point (0.95 V at slow, 1.12 V at fast). When rst_b
rises, each of these stages pulls its q low without a clock edge. The three stages fall together and
race, because each fall ends the evaluate phase of the next stage. At slow q3 rang three times and q4
fell 0.58 ns after the release. At fast q4 fell, rose and fell again within 1.5 ns. The counter therefore
started from an arbitrary state. This was seen in the whole analog top run to 72 ns with the divider's
internal nodes saved, at slow and fast.

The fix belongs in the divider. An inverter on rst_b and an nmos from each of b2, b3 and b4 to vss,
driven by the inverted reset, hold those nodes low in reset, so a stage leaves reset with q high and
waits for a rising clock. The first stage needs no such device, because its clock runs during reset and
keeps b1 precharged. With this change in a copy of the divider netlist, the first div_clk edge came 16
cycles after the release at fast and 19 at slow, and the next period at fast held 32 cycles. At slow
rst_b rose through the last 150 ps of a high phase of the divide-by-2 output, so q1 was left at 0.5 V for
one low phase and fell fully only on the next clock. The first edge was therefore one divide-by-2 cycle
late, which the pre-run absorbs. The divider schematic now carries the change (M47 to M51).

Three runs from t = 0
---------------------

The testbench ran the whole top three times from t = 0 (free run, pre-run and the ten-cycle run), each
through the 62 ns hold. In the CI run that took 1265 CPU seconds at tt, 339 of them in the pre-run. The
free run now also gives the first div_clk edge and the reference buffer's delay, and the ten-cycle run
stops ahead of its release, aligns the release and places the reference from those figures, and resumes
(the placement is described in the lock bench notes). At every corner on the extracted core the errors,
the counts, correction_pct and power_mw are those of the CI run, and the first div_clk edge came within
0.03 ps of its placement. At slow the free run's divider left reset one divide-by-2 period later than the
pre-run's had, and the aligned release gave the same errors.

======================== ========== ========== ==========
Figure                   tt         slow       fast
======================== ========== ========== ==========
correction_pct           71.7 %     69.7 %     72.1 %
power_mw                 24.68      24.10      26.56
Placement of div_clk     +0.002 ps  +0.021 ps  -0.016 ps
CPU seconds, CI run      1265       1254       1271
CPU seconds, this change 756        824        780
======================== ========== ========== ==========

The runs of this change are development runs on a shared machine (tt under ``signoff sim``, slow and fast
by hand on the CI run's headers and netlist), so their CPU seconds carry the load of the other jobs. The transistor
time simulated falls from 266.5 to 198.0 ns.

Two holds that outweigh the ten cycles
--------------------------------------

In the CI run the testbench took 891 to 1000 CPU seconds a corner. Each of its two runs holds the
oscillator for 62 ns before the release, so about two thirds of the 198.0 ns simulated are hold, and
the ten cycles (64 ns) cannot be shortened without changing the row. The testbench now holds for
60 ns, the least hold that the testbenches accept, and runs both runs at a 3 ps step, as
the lock bench does (the lock bench notes compare the steps).

A first run at 4 ps and tt took 955 CPU seconds (free run 300, closed run 655) with correction_pct
70.1 %, no cheaper than at 2 ps. Above about 2.7 ps the step is set by the truncation-error control,
not by the maximum step, so a longer limit gives hardly fewer points and more iterations at each.

The runs below are development runs of ``signoff sim`` on the extracted core at a 3 ps step with a
60 ns hold, on a shared machine with a load average of 12 to 14 on 8 cores. count_error is 0 and the
start error 150.00 ps at every corner.

============================ ========== ========== ==========
Figure                       tt         slow       fast
============================ ========== ========== ==========
correction_pct, CI run       69.6 %     65.6 %     68.9 %
correction_pct, this change  70.6 %     65.3 %     69.1 %
power_mw, this change        24.68      24.10      26.56
freq_error_start_ppm         -51.8      -16.1      -44.8
CPU seconds, CI run          989        1000       891
CPU seconds, this change     827        740        819
of which the free run        317        277        283
============================ ========== ========== ==========

The 500 CPU seconds aimed at are not reached. The free run and the closed run's hold, 60 ns each,
still take about two thirds of every run, and only a correction of the preset inside one run would
remove one of them.

Rejected time points and the hold search's own run
--------------------------------------------------

The testbench now passes ``--trtol=14`` to ngspice in its timing and closed runs and takes its hold point
from the Kvco pair around the start point, as the lock bench does (the lock bench notes give the profile and
the comparison at the default trtol). A development run of ``signoff sim`` at tt (extracted layout) gave the
following, against the CI run of fa5390f.

============================ ========== ==========
Figure                       CI run     trtol 14
============================ ========== ==========
count_error                  0          0
correction_pct               63.8 %     63.9 %
power_mw                     27.14      27.14
freq_error_start_ppm         -9.7       -10.6
CPU seconds, timing run                 120.8
CPU seconds, closed run                 652.1
cpu_s                        675        856
============================ ========== ==========

The development run was on a shared machine whose CPU seconds were 1.68 times the CI run's for the same lock
bench, so its 856 seconds stand for about 510 on the CI machine. That is still over the 400 CPU seconds a
corner allowed. The runs at slow and fast were not made.

Hold of 40 ns
-------------

In a development run of ``signoff sim`` at tt (extracted layout) the testbench took 998 CPU seconds: 113 for
the Kvco pair and the filter decks, 153 for the timing run and 732 for the closed run. The closed run reached
its stop ahead of the release after 370 of its 720 wall seconds, so the 60 ns hold cost more than the ten
cycles after it. The tank amplitude is within 0.2 % of its final value 8 ns after the start, and the
frequency drifts later in the hold only because Vtune relaxes through R1, which the preset correction ends.
A closed run holding 40 ns, with the correction reading its window from 12 to 24 ns and stepping the
filter nodes 16 ns before the release, was tried.

The correction now takes a larger step (about -13 mV against -5 mV at tt) while Vtune still falls by about
0.5 mV a nanosecond, and the window's frequency and mean Vtune are read over spans that differ by 2 ns, so
the release comes about 12 ppm further below the target at tt and slow
(1.4 ppm at fast). That moves the tenth comparison by 0.29 ps at tt,
0.24 ps at slow and 0.13 ps at fast, and correction_pct by at most 0.2 points, inside its accuracy of
0.5 points. power_mw and count_error do not move.

============================ ========== ========== ========== ========== ========== ==========
Figure                       tt, 60 ns  tt, 40 ns  slow,      slow,      fast,      fast,
                                                   60 ns      40 ns      60 ns      40 ns
============================ ========== ========== ========== ========== ========== ==========
correction_pct               63.9 %     63.8 %     63.5 %     63.3 %     70.7 %     70.6 %
power_mw                     27.14      27.14      28.00      28.00      27.69      27.69
freq_error_start_ppm         -10.6      -22.5      -12.4      -22.2      -16.5      -17.9
start_error_ps               149.44     149.42     149.35     149.33     149.65     149.66
CPU seconds, timing run      152.7      163.8      156.7      141.4      159.0      153.4
CPU seconds, closed run      732.1      632.6      715.1      484.4      724.0      673.8
cpu_s                        998        917        997        743        1012       946
============================ ========== ========== ========== ========== ========== ==========

The 60 ns columns at slow and fast are the CI run of 1642d04, whose figures and CPU seconds at tt a
development run repeated (998 against 1007 CPU seconds). The other runs are development runs of
``signoff sim`` on the extracted core, on a machine shared with other
jobs (load average of 2 to 5 on 8 cores). count_error is 0 at every corner. At tt and fast the testbench stays over
the 780 CPU seconds a corner of its budget, because the Kvco pair, the timing run and the ten cycles alone take
about 620 of them.

The change was not kept. The fix of design review finding L4 holds the preset on and the pump off for at least
60 ns after the oscillator starts, so that the loop sees a phase step and not a mixed phase and frequency step,
and the 40 ns hold doubled the frequency error at the release at tt and slow. The bench keeps its 60 ns hold and
refuses a shorter one.

Timing run of 10 ns
-------------------

A first version also shortened the timing run to a 10 ns hold. Its window of 25 divide-by-2 periods before
the stop would then have held the oscillator's start, so the period was read instead over the divide-by-2
edges from the stop to the edge that triggers the first div_clk edge. In a development run at tt the timing
run took 113 against 153 CPU seconds, but the closed run stopped with "first comparison 152.07 ps, placed for
150.00 ps (first div_clk edge +2.07 ps from its prediction)". The divide-by-16's delay from its trigger edge
read 454.87 ps against 454.88 ps in the 20 ns run, so the miss lies in the scaled part. In both timing runs
the divide-by-2 period reads about 399.8 ps over the 3.5 ns before the stop and over the 2.8 ns after the
release, but 400.5 ps over the span from the stop to 3 ns after the release, because the release moves the
divide-by-2 edges once. The period read across it carried that step into the placement. The timing run is
back at 20 ns with its window before the stop.
