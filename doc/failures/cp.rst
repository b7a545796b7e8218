Charge pump design failures
===========================

Plain current sources could not match
-------------------------------------

The first pump used single sg13_lv devices at l=1u for the UP source and the DN sink. Across Vtune 0.30 to 0.70 VDD the NMOS sink current rose by about 12% while the PMOS source fell by about 4%, so UP and DN could not be held within 2%. A longer sink (l=4u) still moved 6.5% over the window. Both outputs and both diode branches were cascoded, which brought the mismatch to about 1% at tt.

Finger width set the mirror ratio
---------------------------------

With the NMOS diode drawn as one 8u finger and the sink as eight 10u fingers, the sink carried 10.8 times the diode current instead of 10, a systematic mismatch of 7%. Every mirror now uses the same finger width in its diode and its output (4u for the NMOS side, 12u for the PMOS side), and the error fell below 1%.

NMOS cascode bias too low
-------------------------

The first ncas diode (w=1u, l=1u) put ncas at the level of nbias, so the sink ran with 5 mV across it. The diode was made narrow and long (w=1u, l=1.5u), which sets ncas near 0.5 V and leaves the sink about 0.15 V of drain voltage.

Systematic UP excess and nominal current
----------------------------------------

UP stayed 1.2% above DN at mid window because the copy cascode (M14) sees pbias at its drain while the diode cascode (M8) sees nbias. The copy device (M13) is drawn 0.9% narrower. The first mirror also gave 205 uA at code 2 because M2 sits at a higher drain voltage than the reference diode, so its fingers were narrowed from 0.8u to 0.78u.

Net UP charge from the PFD's slow dn edge
-----------------------------------------

In the loop, the drawn pfd and cp delivered 5.6 fC of net UP charge a cycle with the two clocks aligned, so
every loop with the transistor divide-by-16 settled near -30 ps of phase error instead of zero. The pump was
balanced with symmetric gate edges (0.02 fC), but the pfd's up and dn rise in about 70 ps while up_b and dn_b
switch in about 30 ps, and the DN switch, whose source rests at 0.41 V, turned on late on the slow dn edge.
The DN switch to vtune (M23) is now driven from dn_b through a local inverter (M35, M36), so both switches to
vtune move on fast edges and the net charge falls to 1.8 fC DN. The dn pin is left unloaded.

Unequal switch drive left a static phase offset
-----------------------------------------------

The local inverter on dn_b fixed the late DN edge but put one stage more in the DN path than in the UP path, and its 4 um NMOS switch against the 8 um PMOS on up_b gave unequal charge injection. The loop settled 7.6 ps off zero, and a hand run of the PFD driving this pump at 0.50 VDD (tt) left -2.0 fC a cycle with the two clocks aligned. One inverter on the rising output in place of the direct up_b drive still left -0.96 fC, because the PFD's up rises in about 70 ps while dn_b falls in about 35 ps, so the two inverters switched 14 ps apart.

Every switch, main and dummy, is now driven by its own inverter (M35 to M42, all 4u/2u) from one PFD output, so each PFD output carries the same load and each switch is one stage from the PFD. The main and dummy drivers of each side are cross-coupled by an equal pair (M43 to M50), which makes the main and dummy gates cross together whatever the edge rate at their inputs. The gate skew between the UP and DN switches fell to within 2 ps at tt and slow, and the charge a cycle with aligned clocks to -0.19 fC at tt and -0.59 fC at slow (``benches/pfd.sp``). The remaining charge is injection at the switch nodes and the current mismatch during the reset overlap.

Switch drop at slow
-------------------

At slow (ss, 1.14 V, 125 C) the 8 um PMOS and 4 um NMOS switches dropped about 0.1 V at the window edges, which left the cascodes with 90 mV and gave an UP/DN mismatch of +2.0% at 0.30 VDD and -1.7% at 0.70 VDD. All four switches are now 16 um, which halves the drop. The mismatch over 0.30 to 0.70 VDD at slow fell to +0.84% and -1.18% (DC sweep with the bias block's reference current).


Cheaper runs of the pump bench
------------------------------

The pump bench's three transients of 50 ns at a 5 ps step take more than half of its CPU time. Four ways of cutting them were tried at tt (extracted layout, development runs), and none kept the figures.

- The three runs as one transient, with the divided clock's source moved at a stop half a period after a reference edge and one cycle before each later window. The bench is still settling at 50 ns (the charge a cycle moves by about 0.02 fC and the skew at the PFD by about 0.08 ps a cycle, as the reference buffer's delay settles), so the later runs met a different state than the first. The charge slope read 286.85 uA against 257.91, the ripple 33.84 uV against 29.89 and the spur -96.03 dBc against -97.11.
- On the last run of mismatch sample 1, a largest step of 10 ps moved the skews at the PFD by about 0.3 ps and the ripple by 0.1 %. At 20 ps the ripple read 55.6 uV against 47.0.
- The three runs in one ngspice process, each from its own .ic state. Without a reset between the runs the second one did not start from its .ic state, and Vtune fell from 0.65 to 0.36 V in its first cycle. With a reset every figure agreed with three processes (the static offset to 0.001 ps and the ripple to 0.3 %), but the saving was under a second, because each run's operating point costs about as much as starting a process.
- Fewer cycles read the charge and the ripple at another point of the same settling, which moves both.

The runs are kept as they were. A mismatch sample now saves one run with real loads in the hold search instead: one lumped point at the table's lumped start gives the shift that the sample's mismatch puts on the oscillator (the lumped and real decks hold the same devices ahead of the core, so they draw the same core mismatch), and the real start is moved by it. At tt the shift read by the lumped point agreed with the real one to 0.04 and 1.1 MHz on samples 1 and 2, inside the hold's 2 MHz. The DC sweeps of the pump currents take 61 points in place of 121, which leaves the mismatch and Icp unchanged at the printed digits.

Least bandwidth at fast after the bank change
---------------------------------------------

After the bias block's change and the 5 % longer bank plates, the model bench
at fast (development run, extracted layout, pump mirrors at 11 times the
20 uA reference) read a least closed-loop bandwidth of 2.84 MHz against the
3 MHz of bandwidth_low. At 125 C code 3 now holds 5.000 GHz at 0.32 VDD,
near the window's lower edge, where the lumped-load Kvco is 89 MHz/V. At 13
times the reference the same run read 2.91 MHz, and the greatest bandwidth
at slow 4.97 MHz. The bandwidth scales with Icp, so the mirrors were set to
14.5 times the reference (29 fingers), which places the least bandwidth (at
fast) as far above 3 MHz as the greatest (at slow) is below 6 MHz: 3.22 and
5.46 MHz, with a least phase margin of 55.4 deg (development runs of the
model bench at fast and slow).

Static offset from a kit buffer in place of the divider
-------------------------------------------------------

The pump bench drove div_clk from a kit buffer (sg13g2_buf_2) fed by a 50 ohm pulse, so its static offset
(-0.90 ps at tt in the CI run of the core's second cut) was not the loop's, whose error approached about
-5 to -8 ps in every lock run. The bench now takes div_clk from the divide-by-2 and the divide-by-16, driven
by a differential sine of 0.55 V peak on each side at 5.000 GHz (the tank's swing in lock), and moves the
reference in place of the divided clock, so that the dividers' timing stays fixed between its runs. A short
run with the reference at rest finds the first div_clk edge, and the first run places the reference there.
The static offset reads -6.378, -7.542 and -2.828 ps at tt, slow and fast (development runs of the pump bench
without mismatch samples, extracted layout). Each transient now takes about twice its former CPU time (73
against 37 CPU seconds at tt), so a mismatch sample reads its spur at the second run, about a seventh of the
first run's charge away from the balance.

Charge slope above the dc current
---------------------------------

The pump delivers more charge for each picosecond of skew than its dc current gives. At the corners' lock
points the charge slope reads 328.48, 278.99 and 436.02 uA against dc currents of 291.25, 245.10 and
347.85 uA (tt, slow, fast, the same runs), 12.8, 13.8 and 25.3 % above. The reset pulses are about 250 ps
long, and the UP current is still above its settled value at the end of the pulse, which is where a change
of skew lengthens it. The phase-domain model took the dc current, so its loop gain was low by that much:
on the CI run's lock transient at tt the model read a settling time 20.3 % from the run's with the dc
current, and 2.6 % with the charge slope, both against the static offset of -6.378 ps.

The model, noise, lock and settle benches now scale the pump's dc current by the ratio of the charge slope
to the dc current at the corner, from ``benches/pump_balance.csv``. The pump bench writes the table's figures
(``make pump-balance``) and fails while the table is not its own. The ratio is read at the corner's lock
point and temperature only and taken at every Vtune and temperature of the model bench.

Greatest bandwidth over 6 MHz with the charge slope
---------------------------------------------------

Once the model bench took Kvco from real loads and the pump's charge slope in place of its dc current, the
pump at 14.5 times its reference gave a greatest bandwidth of 5.94, 6.28 and 6.28 MHz at tt, slow and fast
and a least bandwidth of 3.95 MHz at tt and 4.07 MHz at fast (development runs of the model bench, extracted
layout), over the 6 MHz of bandwidth_high. The mirrors now copy 12 times the 20 uA reference (24 fingers),
about 240 uA at tt, and the same runs read 3.95 to 4.98, 3.99 to 5.36 and 3.49 to 5.80 MHz, with a least
phase margin of 55.0 deg. The greatest bandwidth is now at fast and -40 C, so the mirrors cannot rise
further.

Cheaper runs of the pump bench, second attempt
----------------------------------------------

The pump bench took 309 to 335 CPU seconds a corner and 260 to 270 a mismatch sample in the CI run of
fa5390f. Four changes cut it without moving a figure beyond its accuracy:

- The hold's own run at the start point is left out. The Kvco pair straddles the start, and its mean
  frequency read 0.46 kHz from the hold's run at tt, against the hold's tolerance of 2 MHz. A start that
  misses still goes to the full hold.
- The run that finds the first div_clk edge stops at that edge (``stop when`` in ngspice) instead of running
  1.5 reference periods.
- The transients save only the vectors that are read.
- A nominal corner takes a third transient only where the first two lie more than 10 ps apart. Where two
  runs give the balance, the spur is their ripple tones (complex amplitudes at 156.25 MHz) carried along a
  straight line to the zero-charge skew.

Two runs were first tried at every corner. At tt the first run lands 4.7 ps from the balance and the
second 0.6 ps from it, and the figures held: the static offset to 0.001 ps, the
charge slope 0.055 % lower (274.24 against 274.39 uA) and the carried spur -93.30 against -93.32 dBc
(development runs of the pump bench, extracted core). The slope still left the balance table by more than
its 0.05 %, so the table was generated again. At slow the reference is placed from the buffer delay at tt,
so the first run lands 85 ps from the balance, where the charge bends. The secant of the two runs read
205.91 against 232.91 uA and the offset 0.13 ps off, which is why a wide pair now gets its third run.
Carrying the slow corner's tones from its second and third runs read -95.14 dBc against -94.75 dBc at the
third run itself, which stands 0.03 fC from the balance, so a third run gives the spur directly.

The changed bench read the same figures as the CI run of fa5390f at slow and fast (offset, charge slope,
dc current, Kvco and spur to their printed digits), and mismatch sample 2 read the CI run's worst spur and
offset, -77.13 dBc and -20.9 ps. Sample 1 read the same figures before and after the change. The
development runs below shared the machine with other simulations, so their CPU seconds run 1.5 to 2 times
those of the CI run (335 at tt).

============ =========== ================== =================
Run          Transients  CPU seconds before CPU seconds after
============ =========== ================== =================
tt           3, now 2    661.2              403.0
slow         3                              520.7
fast         3                              449.0
sample 1     2           481.1              447.6
sample 2     2                              367.1
============ =========== ================== =================

Pump currents deck lost at two mismatch samples
-----------------------------------------------

The dc sweeps were also cut to 0.29 to 0.71 VDD and started by source stepping (``.options noopiter
gminsteps=0``), because every analysis of that deck failed its Newton and gmin-stepping attempts at tt and
samples 1 and 2 (5.7 against 26 CPU seconds). In the CI run that followed, mismatch samples 4 and 7 stopped
with "Transient op failed, timestep too small" at the sweep's first point, 0.348 V, so
ref_spur_mismatch was not measured and the run failed. The same two decks with ngspice's default start and
the 0.20 to 0.80 VDD sweep ran to the end (hand runs of the CI run's decks), so the deck is back to its
earlier form and the bench was run again over its ten samples at tt.

Cheaper runs of the pump bench, third attempt
---------------------------------------------

With ngspice's full start the pump currents deck took 29 CPU seconds at tt and 44 at mismatch sample 4 (hand
runs of the bench's decks, extracted core). Both gmin stepping methods fail on each of its three analyses,
and source stepping then converges. The deck now skips gmin stepping but keeps the first Newton attempt
(``.options gminsteps=0``) and the 0.20 to 0.80 VDD sweep, which takes about 8 CPU seconds. The decks of
the three corners and of all ten mismatch samples ran to the end with it, samples 4 and 7 included (hand
runs of the CI run's decks with the full sweep). Inside the window the currents agree with those of the full
start to 1e-7, and the bias and trip voltages to their printed digits. The first UP point of sample 4, at
0.20 VDD, differs by 0.5 %, which is outside the window. A deck that still fails is run again with the full
start. The bench printed the same figures as before the change at tt, slow and fast and at mismatch samples
1, 2, 4 and 7 (development runs, extracted core). Their CPU seconds below shared the machine with other
simulations. The samples' earlier CPU seconds are from the run of the ten samples after the deck went back
to the full start.

============ ================== =================
Run          CPU seconds before CPU seconds after
============ ================== =================
tt           450.2              414.9
slow         463.0 (CI run)     583.5
fast         491.8 (CI run)     627.4
sample 4     470.3              410.0
sample 7     500.2              426.2
============ ================== =================

The transients were left as they are. Device evaluation takes 87 % of their CPU time, at 3.15 Newton
iterations a step, and every step stands at the largest step of 5 ps (ngspice's rusage over the first 15
ns of the second run at tt). The cuts below were tried on that run by hand, and none was kept.

- A largest step of 10 ps halved the CPU time but delayed the div_clk edge by 0.72 ps and moved the ref_clk
  edge by up to 0.12 ps. Together with the change of charge this moves the static offset by about 0.09 ps.
- A relative tolerance of 3e-3 in place of 1e-3 saved 2.5 % of the Newton iterations, which is below the
  spread of CPU time on a shared machine.
- The divider run and the transients share their first 3 ns, before the reference starts. That state was
  saved in the divider run (``snsave``), but loading it for a transient (``snload``) stopped ngspice with a
  segmentation fault, so every run still starts at zero.

The run plan itself fixes most of the figures. A mismatch sample reads its spur at its second run, which
lands 0.8 to 1.2 fC from the balance on the worst samples. On sample 2 the ripple there changes by about 230
uV for each fC, so the 0.4 dB of the spur's accuracy is 0.06 fC of charge, about 0.2 ps of skew. The skew
at the PFD still drifts by 0.2 ps a cycle at the end of a run as the reference buffer's coupling capacitor
settles. A run that starts from another run's state, or reads fewer or other cycles, lands elsewhere on that
drift, and the spur moves beyond its accuracy. The slow and fast corners read their spur at the third run in
the same way.
