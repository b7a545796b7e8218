Model design failures
=====================

Open-loop gain 2 pi too high
----------------------------

The first open-loop gain multiplied Icp, not Icp/(2 pi), by the oscillator's 2 pi Kvco/s, so with the
loop of the first transistor lock (Kvco 109 MHz/V, Icp 200 uA, R1 15.5 kohm, C1 12.8 pF, C2 0.80 pF) it
gave a bandwidth of 13.96 MHz instead of 2.57 MHz. The PFD gain is Icp/(2 pi) per radian, and Kvco is in
Hz/V, so the two factors of 2 pi cancel. A test now holds the function to 2.57 MHz for that loop and to
48.2 degrees with C2 at 2.0 pF.

Floating tank nets in the filter deck
-------------------------------------

The filter deck first carried the core's wire-load subcircuit to put its 15 fF on vtune, and its four tank
capacitors hung on nets with no DC path. The operating point failed at every Vtune step with a singular
matrix at tank_ip. The subcircuit was dropped, because the tank's port capacitance run already holds the
core's vtune wire, and counting it in the filter deck as well would have added it twice.

Bank frequency out of order between runs
----------------------------------------

A signoff run at tt, made while the core schematic was being changed, read code 7 at 5.064 GHz and code 8
at 5.150 GHz at 0.5 VDD and -40 C, and the scaled surface then held no code at -40 C. With the core's later
netlist the same codes, run alone and in one process, were in order (5.044, 5.013 and 4.983 GHz for codes
7, 8 and 9), so the cause was not found. The
bench now stops with the frequencies listed when the bank frequency does not fall with the code, and
names each run after its temperature so that no log is overwritten.

Three ngspice processes in one bench
------------------------------------

The bench ran its three temperatures as three single-threaded ngspice processes side by side, to shorten its
wall time. Sign-off gives each bench run one core, so in a full CI run the bench crowded the other runs, and
its own CPU time grew to 779, 828 and 776 seconds at tt, slow and fast (CI run, extracted layout). The
temperatures now run one after another, one ngspice process at a time. Run that way without other changes,
the bench printed the CI figures to the last digit and took 537, 671 and 618 CPU seconds (development run,
signoff sim, extracted layout, eight cores under load).

Cheaper tank points
-------------------

Most of the bench's time goes into the tank points, 10 ns transients at 100 steps a cycle of 5.5 GHz. These
changes were tried at the three corners, and the figures were compared with the one-at-a-time run above.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Change
     - Result
   * - each temperature's codes in one process, from the hold search's start code
     - single Kvco points moved by up to 3.2 %, bw_min_mhz at slow from 3.152 to 3.185; each lumped-load
       point takes its load from the amplitude of the point run before it, so the order of the runs moves
       the figures; not kept
   * - 2 ns window or 5 ns settling
     - the amplitude at 27 C (tt) still falls from 514 to 496 mV over 16 ns and the frequency rises with
       it, so Kvco moved by 1 %; not kept
   * - three or four Vtune points in place of five
     - bw_max_mhz at slow fell from 5.76 to 5.70 or 5.55 MHz (bench's judgement repeated on the printed
       tables); not kept
   * - the frequency ratio of each code at 27 C interpolated between -40 and 125 C
     - up to 2.7 MHz off at slow; not kept
   * - the KLU solver in the tank points
     - the same frequency to 1 Hz, 14 % less CPU; kept
   * - 75 steps a cycle in place of 100
     - frequencies 0.77 to 0.83 MHz lower, Kvco within 0.1 % (code 9 at tt and 27 C); taken out again,
       because frequency figures keep 100 steps a cycle (design review R9) and the least bandwidth at
       fast rests on about 1 MHz of one code's frequency

With KLU and 75 steps a cycle, and the order of the runs kept, the printed figures moved as below (development run,
signoff sim, extracted layout). The frequency table moved by at most 1.0 MHz and the Kvco table by at most
0.37 %.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, 100 steps then 75
     - tt
     - slow
     - fast
   * - bw_min_mhz (limit 3)
     - 3.486, 3.488
     - 3.152, 3.184
     - 3.339, 3.346
   * - bw_max_mhz (limit 6)
     - 5.034, 5.038
     - 5.770, 5.781
     - 4.339, 4.313
   * - pm_min_deg (limit 50)
     - 60.82, 60.81
     - 61.15, 61.18
     - 58.82, 58.81
   * - ramp_lock_drops
     - 0, 0
     - 0, 0
     - 0, 0
   * - drift_settle_ps (limit 5)
     - 0.1773, 0.1768
     - 1.084, 1.083
     - 0.01155, 0.01145
   * - lock cases
     - 102, 102
     - 105, 104
     - 112, 112
   * - CPU seconds
     - 537, 452
     - 671, 492
     - 618, 455

bw_max_mhz at slow moved by 5 % of its margin. bw_min_mhz at slow rose by 0.032 MHz, away from its limit,
because one lock case at the edge of the window left it as the frequencies fell. The CPU time did not reach
the 400 seconds aimed for, and the machine was more loaded during the later runs (load average 12 to 13
against 8 to 10). Run together on the same machine, one tank point took 9.7 to 9.9 CPU seconds before and
7.9 to 8.2 seconds after.

Bandwidth at the lower edge of the window
------------------------------------------

At fast, code 2 at 125 C reads 5.0012 GHz at 0.30 VDD, 1.2 MHz above the target. With every frequency of
the surface 1.5 MHz lower, that code holds the target at the lower edge of the window with a Kvco of about
95 MHz/V, and bw_min_mhz falls from 3.34 to 2.66 MHz (the bench's judgement repeated on the printed tables
of the development run). The margin of bandwidth_low at fast therefore rests on about 1 MHz of oscillator
frequency, less than the error of the lumped loads. Not mended.

Real-load Kvco at 50 steps a cycle
----------------------------------

The model bench's first real-load points ran at 50 steps a cycle to save CPU time. One deck of ten points at
fast and 125 C stopped at its third point with "Timestep too small" 36 fs into the run, and pairs 10 mV
either side of one Vtune read Kvco 2 % low at tt and 6.7 % high at fast against the same pairs at 100 steps
(pump bench runs at the lock points, extracted layout), where two readings at 100 steps, 10 and 20 mV either
side, agree within 0.5 %. The real-load points now run at 100 steps, and a deck that stops in that way runs
once more at twice the steps. The bench then took 1176 to 1188 CPU seconds with pairs at five Vtunes and three
temperatures. In the last CI run the faults group ran the resistor fault's model benches at tt and slow
side by side and the one at fast after them, which set that group's 1641 s, so Kvco now comes from the slope of the
quartic through one real-load point at each of the five Vtunes. Against the pairs it reads within 1 % inside
the window and within 5 % at its ends, and the lock points that set the bandwidth and margin rows take pairs
of their own. The bench took 756 to 769 CPU seconds (development runs at the three corners side by side).

The deciding lock points' pairs and the bank's lumped points kept 50 steps a cycle in the CI run of
fa5390f, so the pairs that set the bandwidth and margin rows carry the 2 to 7 % error above. They were not
run again at 100 steps, and the item is open in ``signoff/pending``.

Tank points continued from a settled start
------------------------------------------

The five real-load points of one code were run as one transient, with Vtune stepped to the next value
after each 3 ns window and 2 ns of settling before the next window, in place of five runs from the
operating point. The first point read as before to 0.3 kHz, and the later ones read 1.45 to 2.18 MHz low
(code 8 at 27 C, tt, extracted layout, hand run on the netlists of a development run of signoff sim),
because 7 ns after its start the tank has not settled, and a point that follows another starts from a
different state. The quartic's Kvco moved by -12 to +5 %. Not kept.

Divide-by-16 in the real-load points
------------------------------------

The real-load points ran the i side's divide-by-16, while only its input gates (``div16_input_load``)
loaded the q side. With the input gates on both sides a real-load point took a quarter to a third less
time, measured against the lumped-load points of the same run. Over the fifteen real-load points of the bench at tt the frequency moved by at most
3.8 kHz and the quartic's Kvco by at most 0.1 MHz/V (development run of signoff sim at tt, extracted
layout).

The deciding lock points' pairs at 50 steps a cycle moved far more in the same run. At -40 C, code 7 read
166.7 against 161.4 MHz/V, and bw_max_mhz rose from 4.975 to 5.123 MHz. A pair 20 mV wide at 50 steps a
cycle moves by several percent with any change of its deck, which is the error stated for those pairs, so
the pairs keep the divide-by-16 and read as before.

The deciding pairs are as sensitive to their Vtune. With the pairs left on the divide-by-16, the lock point
of code 7 at -40 C moved by 9 uV at tt, and its pair read 165.8 against 161.4 MHz/V. The rows moved as
below against the figures before the change (tt: development run of signoff sim before the change; slow and
fast: CI run of fa5390f; after: development runs of signoff sim, extracted layout). Every move comes from a
deciding pair and stays within the 2 to 7 % stated for the pairs. The whole bench saved only 4 to 12 % of
its CPU time in these runs, so the change was not kept: the rows keep their figures until the deciding
pairs run at 100 steps a cycle.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, before then after
     - tt
     - slow
     - fast
   * - bw_min_mhz (limit 3)
     - 3.951, 3.950
     - 3.99, 3.944
     - 3.49, 3.493
   * - bw_max_mhz (limit 6)
     - 4.975, 5.093
     - 5.36, 5.349
     - 5.80, 5.688
   * - pm_min_deg (limit 50)
     - 56.0, 55.99
     - 55.0, 55.03
     - 55.2, 55.14
   * - ramp_lock_drops
     - 0, 0
     - 0, 0
     - 0, 0
   * - drift_settle_ps (limit 5)
     - 0.1861, 0.1862
     - 1.00, 1.003
     - 0.02, 0.01797

Settling under truncation error control
---------------------------------------

The settling part of each tank point was run without a step limit, and the window at the usual one. ngspice
fixes tmax and the options for a whole transient but reads the variable ``nostepsizelimit`` again on
``resume``, so the deck gave no tmax, set the variable, stopped at 6.8 ns, unset it and resumed. Every
window point then kept the step limit. Single points of code 8 at 27 C and 0.5 VDD were run by hand at tt
on the netlists of a development run of signoff sim (extracted layout), one at a time. The tighter trtol
could only be given before the transient, so it stays in force through the window.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Settling part
     - Real loads, GHz
     - CPU seconds
     - Lumped loads, GHz
     - CPU seconds
   * - step limit (as the bench runs)
     - 5.0098972
     - 64.2
     - 5.0087765
     - 29.1
   * - trtol 7, no step limit
     - 5.0099377
     - 63.3
     - 5.0088267
     - 26.9
   * - trtol 2, no step limit
     - 5.0099151
     - 65.7
     -
     -
   * - trtol 1, no step limit
     - 5.0101240
     - 71.7
     - 5.0106496
     - 46.4

Truncation error control held the real-load point to 2429 time points in its first 6.8 ns against about
3740 under the step limit, because the divider and buffer edges set the step, and the rejected steps took
back most of what the longer steps saved. At trtol 1 the window itself took extra points (1900 against
1651, and up to 2.12 ps steps in the lumped window against 3.64 ps), so the lumped point read 1.9 MHz higher.
At trtol 7 the point took 1 to 8 % less CPU time, less than the spread of the loaded machine (the same
deck, printing its time points in place of the raw file, took 44.5 s). The frequency moved by 18 to 50 kHz,
which moves the lock points by about 0.1 to 0.3 mV and with them the deciding pairs by several percent.
Not kept.
