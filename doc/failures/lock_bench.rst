Lock bench failures
===================

Static phase offset from a slow divider edge
--------------------------------------------

The first 62-cycle run of the behavioural top (``spice/pll_behav.spice``) at tt started at 150 ps and settled to a
steady PFD error of about -62 ps, so lock_error_ps read 63.4. The behavioural divider used an edge sharpness of 8,
which gives a div_clk edge of 280 ps (10 to 90%) against 34 ps on ref_clk. The clock-to-output delay of the kit
flip-flop in the PFD grows with the clock's edge time, so the loop settled where the two flip-flop outputs rose
together and not where the two clocks crossed mid-supply.

The sharpness was raised to 60 in the model default and in the behavioural top, which gives an edge of about
37 ps. A fitted divider must also match the edge time of the TSPC output buffer, not only its phase.

Static phase offset of about -18 ps on the whole loop
-----------------------------------------------------

The lock run at tt from the settled start (code 9, preset 0.664 V after the free run) settled toward about
-18 ps, so lock_error_ps read 20.77 over the last ten of 57 comparisons, and the error never stayed inside
15 ps, 10% of the 150 ps step. The model's settling time needs that band, so no agreement was read. The
settling top with the same pfd and cp settles toward about -14 ps. Both point to net charge from the pfd
and cp at zero phase error, the static offset that the pump testbench measures. Not fixed here.

Pre-run that repeated the oscillator's settling
-----------------------------------------------

The lock bench ran the whole top three times from t = 0: a free run that corrects the preset, a pre-run at
the corrected preset that finds the first div_clk edge and the delay of the reference buffer, and the
closed run. The pre-run repeated the first 65 ns of the closed run and took 352 of the 2557 CPU seconds of
the lock bench in the CI run, and 339 of 1265 in the cycles bench at tt.

The pre-run is gone. The free run now runs on past the release to its first div_clk edge and to one
reference edge 0.75 reference periods after the release, so it gives both figures at the uncorrected
preset. The closed run stops at least 0.5 ns ahead of its release and of the reference's fall to 0 V. There
the control section measures the divide-by-2 output, moves the release to the free run's phase against
that output, places the reference and resumes. The divider then counts alike in both runs, and its first
edge follows the same divide-by-2 edge, with the divide-by-2 periods scaled by the change of oscillator
period and the delay of the divide-by-16 stages unscaled. ngspice prints a vector into a command with six
digits only (0.1 ps at 65 ns), and ``source`` reads a new circuit in place of the stopped one, so the new
times reach ``alter`` as vectors built with ``let``.

The transistor time simulated by the lock bench falls from 560.9 to 492.4 ns. A development run of the
lock bench at tt (by hand on the CI run's header and netlist, with the first version of the placement
below) took 1893 CPU seconds (free run 224, closed run 1669) against 2557 in the CI run, on a machine
that was less loaded than the CI's eight jobs. Its errors stay within 0.32 ps of the CI run's, and its
last one reads -13.61 ps against -13.63 ps.

Placement that scaled the divider's own delay
---------------------------------------------

The first version of the placement scaled the whole time from the release to the first div_clk edge by
the ratio of the oscillator periods of the two runs (693 ppm at tt). Only the divide-by-2 periods scale,
and the divide-by-16 stages add about 450 ps that do not, so the first div_clk edge came 0.31 ps ahead of
its placement and the first comparison read 109.68 ps (lock bench at tt on the CI run's extracted core).
The free run now saves the four divide-by-16 stages and steps back from its first div_clk edge, one stage
at a time, to the divide-by-2 edge that set it. Only the time from the aligned divide-by-2 edge to that
edge is scaled.

No settling time in 56 reference cycles
---------------------------------------

In the CI run the lock bench at tt (110 ps step, 56 cycles) ended at -13.6 ps, outside the 11 ps band, so
no agreement with the model was read. The model's own step response at the run's parameters is still
-11.9 ps at cycle 56 and enters the band at cycle 59.3. A run of 90 cycles on the CI run's extracted core
enters the band at cycle 77.2 (494.3 ns) and ends at -9.9 ps.

The comparison showed three faults, two in the way the model was fed and one in the model:

- The model's Vtune was one sample taken 0.5 ns ahead of the first comparison. The varactors of the two
  tanks put a ripple of about 30 mV peak to peak at 20 GHz (four times the oscillator frequency) on Vtune,
  so the sample read 0.5834 V where the mean over the half period before was 0.5977 V. The bench now takes
  that mean.
- The model's Kvco came from two tank points with lumped loads, each taking its load capacitance at the
  swing of the point before. The first point takes a guessed swing, so the same Vtune (0.5834 V) read
  144.2 MHz/V in one process and 159.6 MHz/V in another. The whole top gives 162.8 MHz/V between its two
  presets, a regression of the error steps on the mean Vtune of each period gives 165.1 MHz/V, and the tank
  points with real loads give 164.0 MHz/V at 0.5977 V. The lock bench now takes the real loads.
- The model has no static phase offset. The run's tail approaches about -5 to -8 ps with a time constant
  of 35 to 60 reference cycles (fits over cycles 40 to 90), against -2.2 ps from the pump bench. With an
  11 ps band the settling time is set by that offset and not by the loop's dynamics, so the model with the
  right Kvco settles sooner than before (50.7 against 59.2 cycles) and agrees worse.

The three recorded attempts on the row are in the table. Each model figure is from ``timedomain`` at the
run's own step and cycle count.

======= ============================================ ============ ========== ========= =========
Attempt Change                                       Run          Run (ns)   Model     Agreement
                                                                             (ns)
======= ============================================ ============ ========== ========= =========
1       90 cycles in place of 56, model as before    110 ps, 90   494.25     335.72    32.1 %
        (Kvco 159.6 MHz/V at the 0.5834 V sample)    cycles
2       model at the mean Vtune (0.5977 V) with the  same run     494.25     324.38    34.4 %
        real-load Kvco (164.0 MHz/V)
3       step of 200 ps (band 20 ps), model as in 2   200 ps, 72   359.32     324.37    9.7 %
                                                     cycles
======= ============================================ ============ ========== ========= =========

The runs are lock bench runs at tt on the CI run's extracted core and header, by hand. Attempt 2 takes the
model's Icp, R1, C1 and C2 from the same measurement at 0.5993 V. With the 200 ps step the run enters its
band at cycle 56.1 and the model at 50.7, and agreement_pct reads the same 9.7 % from 58 cycles on. The same run
ends with lock_error_ps at 17.87 ps over its last ten cycles (72 cycles), and the error stays above 20 ps
over the last ten of any run shorter than 66 cycles, because the tail toward the static offset is slow.
The configuration keeps 110 ps and 56 cycles, where the figure is set by the static phase offset, which
the model does not have.

The lock command on a fresh clone
---------------------------------

On a fresh clone with an empty HOME, ``make lock`` built the netlists, the layout and its extraction, and the
lock bench then stopped in the hold search with "tank_hold_1.raw: 5.5441 GHz gives fewer than 100 steps a
cycle". The command ran ``benches/lock.py`` by hand, and a setting made by hand takes every cell from
``build/netlists``, so the core was its schematic without the 2030 fF of wiring of its extraction. Run by hand
in the same way at tt, the start point of ``benches/hold_start.csv`` (code 9 at 0.6505 V, made for the extracted
core) read 368.81 MHz high, its next step left the Vtune window and the whole search began. The first probe of
that search, code 4 at mid window, read 5.5441 GHz, above the 5.5 GHz for which the tank decks set their step,
and its error ended the bench. The schematic core without its wiring cannot hold 5.000 GHz at all, because code
15 reads 5.1301 GHz at 0.30 VDD (tank points with real loads, by hand at tt, 93 CPU seconds with the other
three points). ``make qvco`` ran its deck by hand on the schematic core in the same way.

``make lock`` and ``make qvco`` now run their benches through ``signoff sim`` on the netlists of the sign-off
configuration, with the core from its extraction, and ``make lock`` draws ``doc/plots/lock.png`` from that
run's lock.raw. The start of the hold search now also hands over to the whole search when one of its runs
raises an error (too few steps a cycle, or a tank that has not settled), and not only when it stays off the
target or leaves the window. A search that then fails names the start's reading in its message.

On a fresh clone with an empty HOME, ``make lock`` held code 9 at 0.6505 V from the start point in one
real-loads run, took Kvco and began the free run, where it was stopped two minutes in. ``make qvco CORNER=tt``
ran to its end in 347 wall seconds and read 4.8135 to 5.2710 GHz, a code overlap of 66.5 % and a largest bank
step of 28.9 MHz, the figures of the CI run.

Lock run too long for the CI
----------------------------

In the CI run the lock bench took 2351 CPU seconds, 367 in the free run and 1984 in a closed run of
424.7 ns at a 2 ps step, and it set the end of the whole run. The closed run repeats the hold from
t = 0, because it starts from the preset that the free run corrects, so two holds of 62 ns stood in
the 492.4 ns simulated.

A longer step buys less than its ratio. At 2 ps the step is held by the maximum step, while at 3 and
4 ps the truncation-error control holds it near 2.7 ps on average, and each point takes more iterations
at the longer limit. The free run of 67.6 ns took 33837 points at 2 ps, 25168 at 3 ps and 24706 at 4 ps.
The free and closed runs keep one step, so the trapezoidal frequency error at the step is taken out
with the preset. Runs of the CI run's configuration (110 ps, 56 cycles, 62 ns hold) with only the step
changed gave the following.

===== ========= ========== ========= ========== =========== =============
Step  Free run  Closed run Last ten  Last error Start error Start
      (CPU s)   (CPU s)    (ps)      (ps)       (ps)        frequency
                                                            (ppm)
===== ========= ========== ========= ========== =========== =============
2 ps  367       1984       14.87     -13.63     110.00      not recorded
3 ps  243       1684       15.34     -13.63     110.00      -51.2
4 ps  284       2000       16.54     -14.51     110.06      -21.9
===== ========= ========== ========= ========== =========== =============

The 2 ps row is the CI run. The others are development runs by hand on the extracted core and header
of a ``signoff sim`` run at tt, on a shared machine with a load average of 9 to 14 on 8 cores, so their
CPU seconds carry the load of other jobs. At 4 ps the slow tail moves by about 1.7 ps and the run costs
as much as at 2 ps, so the bench takes 3 ps.

The number of cycles is set by the undershoot. In the 3 ps run the error crosses zero between the 14th
and 15th cycle, reaches -20.61 ps at the 27th and returns slowly toward the static offset (-17.17 ps at
cycle 40, -13.63 ps at 56). The largest error over the last ten cycles of a run of N cycles is
therefore 20.02 ps at N = 40, 18.80 ps at 44 and 17.48 ps at 48, and a run shorter than 41 cycles
fails lock_typical. The bench now runs 44 cycles after a hold of 60 ns at 3 ps, which simulates
about 412 ns in place of 492.4 ns.

A development run of ``signoff sim`` on the lock bench at tt (extracted layout) read start_error_ps
109.99, lock_error_ps 18.65 and a last error of -15.91 ps, with freq_error_start_ppm -51.9 and no
agreement, as before, because the error is still outside the 11 ps band. It took 1517 CPU seconds
(free run 271, closed run 1247) under a load average of 12 to 14 on 8 cores. The run of 56 cycles at
3 ps took 1927 CPU seconds under the same kind of load, so the change takes about a fifth off, short
of the 1100 CPU seconds aimed at.

Not fixed here. The closed run's own hold, 60 ns of about 346, is the largest part left that bears
on no figure. Removing it needs the preset corrected inside one run, for example by a charge step on
the filter nodes late in the hold, with the divider's timing taken from a shorter free run. The
start frequency error of -52 ppm comes from the preset correction, which takes Kvco from the tank
testbench's lumped-load points (145.8 MHz/V against about 164 with real loads), so the correction of
about 400 ppm at 3 ps overshoots by about a tenth.

CPU time over its aim after the pump change
-------------------------------------------

In the CI run of the core with the resized bias block, the longer bank plates
and the pump at 290 uA, the lock bench took 1658 CPU seconds (free run 249,
closed run 1409) against the 1409 of the CI run before and the 1500 aimed at.
The higher pump current deepens the undershoot to -22.5 ps at the 25th
comparison, and the error returns slowly toward the static offset (-13.55 ps
at the last). Read from the same run's lock.raw, the largest error over the
last ten comparisons would be 19.80 ps at 40 cycles and 18.54 ps at 42, so
cutting cycles saves at most about 130 CPU seconds before lock_typical is at
risk, and the bench refuses a hold under 60 ns. Not fixed; open in
``signoff/pending`` as ``review_lock_bench_cpu``.

Free run replaced by a correction inside the closed run
-------------------------------------------------------

The free run simulated the oscillator's settling once more only to read the frequency at the preset and the
divider's timing after its release. The divider's timing and the reference buffer's delay do not depend on
the hold, so a timing run with a 20 ns hold now gives them (86 to 109 CPU seconds at tt against 249 for the
free run), and the closed run corrects its own preset 16 ns before its release. It stops there, reads the
tank frequency over the 12 ns before the stop, and sets one charge step on each filter node through two
current sources whose waveforms it alters.

The first version stepped both nodes by the same Vtune change. Vtune was then still relaxing through R1
from the varactors' charge at the start (0.7235 V at 8 to 12 ns and 0.7070 V at 56 to 60 ns in the CI run's
free run, a time constant of about 21 ns), so the release came 382 kHz (-76.3 ppm) below the target in a
development run at tt. The step now takes both nodes to the Vtune that holds the target, from the window's
mean Vtune and Kvco, so that no current flows through R1 afterwards. A development run of the cycles bench
at fast then released 12.6 ppm below the target, with the first div_clk edge 0.38 ps from its placement.

Reference buffer resolving high during the hold
-----------------------------------------------

A development run of the lock bench at tt with the pump at 12 times its reference stopped with "no div_clk
edge in the reference period at 1.7039e-08 s". The reference rests at its mean level through the hold, which
puts the reference buffer's input inside the hysteresis of its Schmitt trigger, and the operating point
left the trigger between its two states. In the CI run of the core's second cut it resolved low at about
15 ns, but in this run it resolved high at 17 ns, the PFD held UP on with no divided clock, and Vtune reached
1.17 V before the release. The closed and timing runs now start the trigger's output low, the state that
the reference's fall half a period before its first edge leaves it in.

Agreement and cycles with the pump at 240 uA
--------------------------------------------

With settling read against the pump bench's static offset and the model on the pump's charge slope, the
lock bench read 15.6 % at 42 cycles with the pump at 290 uA (development run, attempt 4 on lock_agreement).
At 240 uA, which bandwidth_high needs, the same 42 cycles read a largest error of 23.80 ps over the last ten
and no settling time, because the error undershoots to -24.7 ps at the 29th comparison and is still -19.7 ps
at the 42nd (development run). The bench now runs 54 cycles: in the CI run of fa5390f it read 18.42 ps,
settled in 283.5 ns against the model's 282.4 ns (0.4 %, attempt 5), with its last five comparisons at
-16.03 ps against the offset of -7.05 ps, inside the 11.65 ps band, in 1604 CPU seconds.

Time points rejected by the truncation-error control
----------------------------------------------------

With the bench at 3 ps, ngspice's statistics for the timing run at tt (its deck from a development run of
``signoff sim``, extracted layout, run again with ``rusage all``) showed that device evaluation takes 87 % of
the transient time and that the truncation-error control rejected 1656 of 11800 time points. The step falls
to about 0.4 ps twice in each oscillator period, near the divide-by-2 latches' switching, and 3.85 Newton
iterations are spent on each accepted point. With ngspice's trtol raised from its default of 7 to 14, the
step stays at the 3 ps limit almost everywhere, and the limit, not the control, sets the step. The same deck
gave the following.

===== ======== ======== ========== ========== ============ ============
trtol Accepted Rejected Iterations Transient  Tank         div_clk edge
      points   points              (s)        frequency    after the
                                              (GHz)        release (ns)
===== ======== ======== ========== ========== ============ ============
7     10144    1656     39093      185.8      5.002767     3.419406
14    8598     12       30749      145.0      5.002259     3.421634
28    8581     7        30674      121.7      5.002250     3.421680
===== ======== ======== ========== ========== ============ ============

At 28 the points and iterations are those of 14, so the lower time at 28 is the machine's load. The tank
reads about 100 ppm slower at 14, which the preset correction removes because it reads the frequency at the
run's own settings. The divide-by-16's delay from its trigger edge moves by 0.02 ps. The lock and cycles
benches now pass ``--trtol=14`` to their timing and closed runs, and the settle bench keeps the default.

Development runs of ``signoff sim`` on the lock bench at tt (extracted layout) gave the following.

======================================== ========== ==========
Figure                                   trtol 7    trtol 14
======================================== ========== ==========
start_error_ps                           109.47     109.44
lock_error_ps                            18.42      18.25
Last error (ps)                          -15.44     -15.30
Mean of the last five errors (ps)        -16.03     -15.86
Settling time, run (ns)                  283.53     280.92
agreement_pct                            0.4        0.5
freq_error_start_ppm                     -9.7       -10.8
Closed-run time points                   161846     137784
CPU seconds, timing run                  180.5      133.8
CPU seconds, closed run                  2358.7     2175.8
cpu_s                                    2697       2406
======================================== ========== ==========

Every one of the 55 comparisons stays within 0.33 ps of the run at the default, inside the 0.47 ps by
which lock_error_ps moved between 2 and 3 ps. The CPU seconds carry the load of a shared machine, on which
the first run's figures and the CI run's agree exactly and its CPU time is 1.68 times the CI run's. The
closed run takes 15 % fewer points but only 8 % less time, because each point now takes more iterations.

The hold search's own run at the start point is also gone. The Kvco pair straddles the start point, so the
mean of its two frequencies stands in for that run, to the hold's tolerance of 2 MHz, and only a start that
misses goes through the search and a second pair. The hold point and Kvco are those of the search (code 9 at
0.7043 V, 147.6 MHz/V at tt), and the steps ahead of the timing run took 96 CPU seconds against 158.

The bench stays over its budget of 1200 CPU seconds (about 1430 on the CI machine by the ratio above).

Hold of 40 ns
-------------

A hold of 40 ns in place of 60 ns was tried, as on the ten-cycle testbench, for the reason given in
Ten-cycle testbench failures, section Hold of 40 ns. The correction step at tt grows from -5.12 to -13.22 mV
and the release comes 22.8 ppm below the target against 10.8 ppm. A development run of ``signoff sim`` at tt
(extracted layout) gave the following, against the CI run of 1642d04.

======================================== ========== ==========
Figure                                   60 ns      40 ns
======================================== ========== ==========
start_error_ps                           109.44     109.42
lock_error_ps                            18.25      18.10
Last error (ps)                          -15.30     -15.17
Mean of the last five errors (ps)        -15.86     -15.73
Settling time, run (ns)                  280.92     278.65
agreement_pct                            0.6        1.4
freq_error_start_ppm                     -10.8      -22.8
CPU seconds, timing run                  157.7      170.1
CPU seconds, closed run                  2177.2     2126.5
cpu_s                                    2460       2435
======================================== ========== ==========

The largest change of any of the 55 comparisons is 0.33 ps (the 17th), the same as with trtol and inside the
0.47 ps by which lock_error_ps moved between 2 and 3 ps steps. The settling time moves by 2.3 ns, against 2.6
ns with trtol. The CPU seconds carry the load of other jobs (load average 2 to 5 on 8 cores), so they do not
show the whole saving. The cycles testbench's closed run at tt reached its release after 220 wall seconds with
the 40 ns hold against 370 with the 60 ns hold on the same machine. The bench stays over its budget of 2350
CPU seconds on this machine, because the 54 cycles take about 1900 of them.

The change was not kept, because the fix of design review finding L4 holds the oscillator for at least 60 ns
before the release and the shorter hold doubled the frequency error at the release. The bench keeps its 60 ns
hold.

Shared decks leave the closed run over its budget
-------------------------------------------------

The fourth attempt left the bench's decks as they were and let the run cache serve the timing run and the
Kvco pair at tt, which the cycles bench runs in the same decks. In the CI run of 04b9fee the cycles bench ran
them (137.5 and 86.9 CPU seconds) and the lock bench took 2439 CPU seconds, 2437 of them in its closed run, with
every figure as in the run of d1f0f6d. That is 18.5 CPU minutes on the scale of 2.20 that the unchanged benches
repeated in that run, but 25.4 on the 1.60 that the core bench read in the same run, and 20.2 on 2.20 where the
lock bench itself runs the shared decks. The closed run, with its 54 cycles and 60 ns hold, is the whole cost,
and the item stays open until it meets its line on every reading of the scale.
