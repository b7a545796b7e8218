I/Q bench design failures
=========================

Opposite start that was not opposite
------------------------------------

The order test first reused the kick of the hand deck for the start order, a 25 mA pulse of 20 ps with 5 ps edges into the Q tank while the I coil starts from its DC current. The I tank reaches its first peak about a quarter cycle after release, so a kick spread over 30 ps put Q only 48 degrees ahead of I in the first cycle, and the return to I leading Q was not tested from a true quadrature start. The kick is now a 125 mA pulse of 4 ps with 2 ps edges, which leaves Q 77 degrees ahead in the first cycle at tt. The bench prints the phase over the first 0.7 ns as order_start_deg (-47 degrees at tt). The bench fails if the first cycles do not show Q ahead, because the test would then prove nothing.

Short first count after reset
-----------------------------

A first divider run at slow (6.0 GHz, 0.45 V) read a ratio of 28.8 although every later divided period was exactly 32 input cycles. The divide-by-16 leaves reset part way into a count, so the first divided edge after reset closes a short period. The first edge now only starts the measurement, and the run is long enough for three more edges.

Phase error under mismatch at tt
--------------------------------

The first mismatch run at tt (seeds 1 to 4) read phase errors of 1.62, 1.60, 2.73 and 1.93 degrees, so seed 3 missed the specification's 2 degrees. Without mismatch the same bench read 0.37 degrees (worse sign of k) and 0.03 degrees (k = 0). Later core netlists with the same switch and coupling pairs read 0.52 and 1.60 degrees at seeds 1 and 2 at tt, and 0.33 and 1.82 degrees at slow, which pass with little margin.

The tank itself moves. At seed 3 the tank nodes read 91.65 degrees and the buffer outputs 92.09 degrees, so the buffers add about 0.4 degrees and the rest comes from the core. Scratch runs of seed 3 with the mismatch switched off (``mm_ok=0``) everywhere except one group gave the split below (code 9, Vtune 0.623 V, tank phase for k = +0.01 and -0.01).

=====================================================  ===================
Mismatch left on                                       Tank phase (deg)
=====================================================  ===================
qvco_core, every device                                91.70, 91.29
qvco_core, switch and coupling pairs (XM1 to XM8)      91.67, 91.20
the same pairs, with dl and dw mismatch set to zero    90.46, 90.05
div2_cml only                                          90.19, 89.78
iqbuf only                                             90.23, 89.82
=====================================================  ===================

The kit draws one gate length deviation (2 nm, one sigma) for each instance, whatever its width or finger count, so every 0.13 um switch and coupling device carries about 1.5 % of L mismatch as a whole. This is the largest term. A scratch copy of the core with each of XM1 to XM8 drawn as four repeated instances (and the buffer input pair as four) read 89.80 and 90.76 degrees at seed 3. The core is not changed here. The choices are a longer channel in the pairs or repeated instances, and the second only helps if the drawn fingers match independently, which the kit's model does not say.

Checks without mismatch never ran in sign-off
---------------------------------------------

The testbench ran k = 0, the start with Q ahead and the divider check only when the header held no
mismatch sections. A row with samples is run by signoff as mismatch samples alone, so in the first
whole sign-off run none of the three checks ran at any corner, although each had passed in runs made
with ``--samples 0``. The first sample of each corner now also runs the three checks on the corner's
models without mismatch (the header with its mismatch sections replaced by the plain ones), at the code
and Vtune that the sample found.

Phase still moving at the end of the run
----------------------------------------

A shorter run from a settled start was tried to cut the bench's CPU time. Runs of 30 ns of the bench's own deck at tt, sample 2 (extracted layout, development runs, both signs of k) show that the phase has not settled in the bench's window. Over each nanosecond the buffer phase moves by about 0.035 degrees at 6 to 10 ns and still by about 0.01 degrees at 20 ns, while the differential tank amplitude falls from 0.906 V at 4 ns to 0.883 V at 29 ns and nbias_vco falls from 0.5664 V to 0.5627 V, so the slow part has a time constant of about 8 ns.

============================  ===================  ===================
Window (ns)                   k = +0.01 (deg)      k = -0.01 (deg)
============================  ===================  ===================
3 to 5                        90.135               92.278
6 to 10 (the bench)           89.968               92.463
25 to 30                      89.77                92.72
============================  ===================  ===================

Two other start states gave the same phase as the bench's own after the first nanosecond, to within 0.02 degrees: the varactor gate nodes started at the charge they settle to (their coupling capacitors start charged by the I coil's 45 mV offset and take about 4 ns to lose it), and the I coil started at its settled peak current of 27 mA in place of 30 mA. Forcing nbias_vco to its settled value at the start did not hold, because the node returns to its bias within the first nanosecond. The slow part is therefore a property of the loaded core and not of the start, and no start state tried here reaches the settled phase sooner.

A window earlier than 6 ns would move the figure by up to 0.2 degrees, so the runs stay at 10 ns with the window at 6 to 10 ns, and phase_drift_deg (0.05 to 0.07 degrees between the halves of the window) shows what is left. At this sample the figure reads 0.26 degrees short of the settled error (2.46 against about 2.72 degrees). The bench now runs 200 steps a cycle (201 at 5.000 GHz) in place of 210, which moved the figure by 0.0002 degrees at samples 1 and 2, and the divider chain's check runs 50 steps a cycle of its sine input in place of 120. Reading the settled figure would need runs of about 25 ns for each sign of k.

Coupling sign changed inside one transient
------------------------------------------

To share one settled start between k = +0.01 and -0.01, a transient was paused with ``stop when``, the coupling of a mutual inductor was changed with ``alter`` and the run was continued with ``resume``. On a two-coil test deck the coupled voltage kept its old sign and size after the change, because ngspice computes the mutual inductance from k only when the analysis starts, and ``show`` still printed the old value. The runs of the two signs therefore stay separate, each from the bench's own start. A ``stop when`` condition also fires again at once on ``resume`` unless it is deleted first.

Settling of the phase in the current core
-----------------------------------------

Runs of 30 ns at tt on mismatch sample 12 (development runs, extracted layout, 200 steps a cycle) no longer show the slow drift of the earlier core. The buffer phase settles with a time constant of about 2.5 ns, the tank amplitudes settle within about 6 ns, and the bench's window of 6 to 10 ns reads within 0.02 deg of the 30 ns value for k = +0.01 and within 0.004 deg for k = -0.01. Windows that start earlier read further off (4 to 8 ns reads 0.043 deg high for k = +0.01), so the window was kept. Phases read over single nanoseconds alternate by about 0.007 deg with a period of 2 ns, so a window must span whole multiples of 2 ns.

The slow corner settles more slowly. At slow, sample 12, the phase for k = -0.01 still falls by about 0.002 deg a nanosecond at 8 to 12 ns and settles only after about 20 ns, so the bench's window reads 1.6870 deg where the 30 ns run reads 1.6726 deg. The bench errs high there, which is on the safe side of the row. A window of 10 to 14 ns would read within 0.008 deg of the settled value at 100 steps a cycle, at 1.4 times the CPU time of the 10 ns runs.

At 100 steps a cycle the same runs read the phase over 6 to 10 ns within 0.003 deg of 200 steps for both signs, and the frequency about 1 MHz lower, as trap integration predicts. The bench now runs 100 steps a cycle, which took the CPU time of mismatch sample 2 at tt from 193 to 78 seconds in development runs (both figures include the machine's load at the time).

Hold decision moved by the coarser step
---------------------------------------

The first run of all 12 samples at fast with 100 steps a cycle held the target at sample 9, whose k = +0.01 run read 4.98943 GHz at the start point, 10.06 MHz below the target. At 200 steps the same run reads about 1 MHz higher, inside the 10 MHz tolerance, so the step had moved the sample to another operating point, and its figure read 1.0126 deg in place of 0.9534 deg at the start point. The tolerance is now judged on the frequency corrected to what 200 steps a cycle read, by trap's error of (w h)^2 / 12, and sample 9 runs at the start point again (0.9534 deg, development run, extracted layout).

Coarser step and a settled varactor start
-----------------------------------------

A step of 67 a cycle (2.97 ps) was tried to cut the CPU time of every sample. At tt, sample 12 (development run, extracted layout, 10 ns runs) the phase over 6 to 10 ns moved from 1.1161 to 1.1065 deg for k = +0.01 and from 1.8645 to 1.8719 deg for k = -0.01, which is close to the bench's 0.01 deg, and trap's error control cut the step often enough that the run held about 3950 time points in place of the 3350 planned. The bench stays at 100 steps a cycle.

The start state of the qvco deck, with the varactor gates set to the offset of the I tank (0.86 and 0.9 times it on the upper and lower gates), was tried to let the phase settle sooner. In the same run the phase over 4 to 8 ns read 1.1334 deg for k = +0.01 against 1.1409 deg from the bench's own start and 1.0971 deg over 26 to 30 ns of a 30 ns run, so the window could not move earlier and the start was not kept. A run of 10 ns at 100 steps a cycle holds about 5060 time points at 3.1 Newton iterations each, and 83 % of its CPU time is device evaluation, so neither the saved vectors nor the solver leave anything to trim.
