Simulation tools and measurement code failures
==============================================

Quadrature error that folds the I/Q order away
----------------------------------------------

quadrature_error_deg returned the distance of the absolute I-to-Q phase from
90 degrees, and its test asserted that I and Q swapped gave the same error. An
output with Q leading I by 89.8 degrees therefore read 0.2 degrees and passed.
The error is now signed against I leading Q (phase minus 90 degrees), and a
phase outside 0 to 180 degrees raises an error that names the order. The test
of the swapped order now expects that error.

PFD pairing that hides a wrong divide ratio
-------------------------------------------

pfd_errors paired each reference edge with the nearest divider edge, so a
divider running at twice its frequency, or one that dropped an edge, still read
a small phase error. Each reference edge now owns the time from halfway after
the edge before it to halfway before the next one, and exactly one divider edge
must fall in it. Any other count fails with the time of the reference edge.

Lumped loads at -40 C
---------------------

The lumped stand-in for the divider and buffer inputs is the describing-function
average of their input capacitance over the tank swing, from AC runs at three
offsets of the tank nodes. At code 4 and 0.524 V on the tt models it reads
1.3 MHz above the real loads at 27 C and 1.2 MHz below them at 125 C, but 6.6 MHz
above them at -40 C. The three-point average agrees with a 23-point one within
0.1 fF at -40 C, so the difference comes from the stages' switching, which a
linear capacitor cannot carry, and not from the quadrature. Kvco agrees within
1% at the same point (190.5 against 188.6 MHz/V), so the lumped loads are used
only where a caller needs Kvco, the capacitance at the vtune port or a bank
code, and every frequency figure uses the real loads.

Secant steps on Vtune inside the reading's spread
-------------------------------------------------

hold bisected the bank at mid window with the real loads and then took two
secant steps on Vtune from a Kvco guess of 200 MHz/V. At the slow corner under
signoff the second step was a few millivolts, so the two frequencies differed
by about the spread of a single reading (the two halves of the window may
disagree by 4e-4, which is 2 MHz at 5 GHz). The slope came out negative and
hold failed at code 10 near 0.5462 V. At the fast corner the two steps did not
converge, and hold reported that no code held 5.000 GHz although code 4 holds
it near 0.6 V.

hold now takes every slope from points far apart. Two codes at mid window give
the bank step, from which the nearest code is interpolated. That code is run at
0.30, 0.50 and 0.70 VDD in one ngspice process with the lumped loads, and each
of the two rises must exceed five times the reading's spread. Vtune is read
from a quadratic through the three points, Vtune as a function of frequency. At
most three runs with the real loads then correct for the offset of the lumped
loads, each stepping by the slope of that curve. The first of them is placed
where the lumped curve reads 1 MHz above the target. Near the lock point the
lumped loads read 0.1 MHz high at slow, 1.3 MHz at tt and 2.2 MHz at fast, so
one real run is usually enough. A result is returned only when a real-loads run
lies within 2 MHz of the target inside the window. A code that cannot reach the
target hands over to its neighbour, for at most three codes, and otherwise hold
raises TankError with every attempt in its message. Run by hand on the
schematics with each corner's header, hold takes 106, 69 and 96 CPU seconds at
tt, slow and fast, against 157, 153 and 199 for the former search.

Two runs in one raw file of a mismatch sample
---------------------------------------------

A mismatch run of the pump bench failed with "tank_hold_0.raw holds 2 runs,
expected 1". The bench passes a run folder of its own, named by its corner,
and setting_from_environment used it under signoff too. Signoff runs the
nominal corner and its samples side by side, and the corner and seed of each
come from its variables, so all of them were labelled tt and shared one
folder. Two ngspice processes appended (set appendwrite) to the same raw file.
Under signoff the run folder is now always SIGNOFF_DIR, which is unique to
each corner and sample, and a folder passed by the caller is ignored.
