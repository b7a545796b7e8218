bohquadsampler datasheet
========================

bohquadsampler delivers differential I and Q clocks at 5.000 GHz from a
156.25 MHz reference for the transmitter of a 10 Gb/s half-rate serial link.
It is an integer-N charge-pump PLL (N = 32, a CML divide-by-2 and a TSPC
divide-by-16) around a bottom-series quadrature LC VCO, built from SG13G2
sg13_lv devices at 1.2 V. I leads Q by 90 degrees.

The QVCO core is drawn, and every transistor-level figure on this page
simulates it from its extraction, with the other blocks as schematics
(marked extracted layout). Each figure names the run that made it and says
whether it comes from extracted layout, the schematic or the phase-domain
model. The corners are those of the
sign-off configuration: tt (1.20 V, 27 C), slow (ss, 1.14 V, 125 C, resistor
and capacitor worst case) and fast (ff, 1.26 V, -40 C, best case). The
oscillator's Q tank is loaded by a working copy of the I side's divide-by-2,
and each coil is a pi model with Q of 11, 10 and 12 at tt, slow and fast.

Operating conditions
--------------------

============================== =========================
Supply                         1.14 to 1.26 V
Temperature                    -40 to 125 C
Reference                      156.25 MHz, CMOS level
Output                         5.000 GHz, I and Q, CML
Logic clock                    78.125 MHz (ref_clk / 2)
============================== =========================

Results against the specification
---------------------------------

The table gives each row of the specification at every corner it names, from
the sign-off runs of CI (``signoff run signoff/bohquadsampler.toml``, and
``signoff run signoff/qvco_core.toml`` for core_iq_error). Extracted means the
drawn core from its extraction with the other blocks as schematics. Rows that
are not met are listed with their reasons and attempts in
``signoff/pending``.

============================ ========== ============ ============ ============ =========
Row                          Limit      tt           slow         fast         Source
============================ ========== ============ ============ ============ =========
range_low (GHz)              <= 4.90    4.816        4.846        4.772        extracted
range_high (GHz)             >= 5.10    5.254        5.319        5.156        extracted
code_overlap (%)             >= 25      64.8         59.6         69.2         extracted
bank_step (MHz)              <= 40      27.8         30.5         23.5         extracted
iq_phase_error (deg)         <= 2.0     1.86         1.69         1.96         extracted
ref_spur (dBc)               <= -40     -93.32       -94.75       -90.10       extracted
ref_spur_mismatch (dBc)      <= -40     -77.13                                 extracted
ref_spur_stretch (dBc)       <= -45     -93.32       -94.75       -90.10       extracted
bandwidth_low (MHz)          >= 3       3.95         3.99         3.49         model
bandwidth_high (MHz)         <= 6       4.98         5.36         5.80         model
phase_margin (deg)           >= 50      56.0         55.0         55.2         model
ramp_lock                    0          0            0            0            model
drift_settling (ps)          <= 5       0.19         1.00         0.02         model
jitter (ps)                  <= 1.5     0.159        0.223        0.114        model
jitter_stretch (ps)          <= 1.0     0.159        0.223        0.114        model
settle_start (ps)            >= 100     149.98       150.00       150.00       extracted
settle_lock (ps)             <= 20      11.10        12.28        6.24         extracted
settle_agreement (%)         <= 20      12.5         21.6         0.4          extracted
cycles_count                 0          0            0            0            extracted
cycles_correction (%)        >= 10      63.8         64.0         71.2         extracted
power (mW)                   <= 35      27.14                                  extracted
lock_start (ps)              >= 100     109.47                                 extracted
lock_typical (ps)            <= 20      18.42                                  extracted
lock_agreement (%)           <= 20      0.4                                    extracted
logic_failures               0          0                                      RTL
logic_cases                  >= 6       90                                     RTL
logic_reset                  0          0                                      RTL
flow_routing                 0          0                                      routed block
flow_setup (ns)              >= 0       2.426                                  routed block
flow_hold (ns)               >= 0       0.114                                  routed block
core_iq_error (deg)          <= 2.0     0.25         0.27         0.43         extracted
============================ ========== ============ ============ ============ =========

The worst of the iq and pump mismatch samples is given; the iq samples'
medians are 0.65, 0.63 and 0.77 deg, with one draw for each unit instance.
The model takes Kvco from real-load tank points and the pump's charge slope at
its balance, so bandwidth_high keeps 3 % of margin at fast and -40 C and
bandwidth_low 16 % at fast and 125 C. settle_agreement is not met at slow
(21.6 %) and stands in ``signoff/pending`` with its analysis. The stretch rows
(jitter at most 1.0 ps, spur at most -45 dBc) are met with wide margin, so no
binding row was traded for them. The flow rows are the worst of the slow and
fast Liberty corners, on the routed block with a 5% derate.

Loop
----

================================= ============ ============ ============ ================================
Figure                            tt           slow         fast         Run (extracted layout, CI)
================================= ============ ============ ============ ================================
Lock code, Vtune at 5.000 GHz     9, 0.704 V   10, 0.588 V  5, 0.582 V   ``tank.hold``, real tank loads
Kvco at the lock point (MHz/V)    147.6        151.2        145.9        pump bench, real loads
Same, lumped loads (MHz/V)        153.6        177.4        135.0        pump bench, CI run of 5830834
Pump dc current at the lock       241.2        203.0        288.0        pump bench
point, trim code 2 (uA)
Pump charge slope at the balance  274.4        232.9        363.8        pump bench
(uA)
Static phase offset (ps)          -7.05        -9.02        -3.23        pump bench
R1, C1 (filter)                   16.0 kohm,   17.6 kohm,   14.4 kohm,   model bench, AC fit of lpf
                                  20.0 pF      22.0 pF      18.0 pF
================================= ============ ============ ============ ================================

The filter is R1 (rppd, 1 um by 61.9 um) in series with C1 (three cap_cmim
plates of 66.6 um), and C2 (one 8.15 um plate) across both. The varactors'
capacitance at the vtune port is part of C2, so the plate is small. The pump
current is a V/R current on the same rppd as R1, so Icp R1 tracks over the
resistor corners. The pump mirrors 12 times its 20 uA reference.

The pump delivers more charge for each picosecond of skew than its dc current
gives (12.8 to 26.3 % more), because its reset pulses end before the UP and DN
currents settle. The pump bench places div_clk, taken from the divide-by-2 and
divide-by-16, where the net charge is zero, and reads the charge slope and the
static offset there. They stand in ``benches/pump_balance.csv``
(``make pump-balance``), from which the model, noise, lock and settle benches
scale the pump's dc current and take the loop's equilibrium. The pump bench
fails when its figures leave the table's.

With lumped loads Kvco was 4 % high at tt, 17 % high at slow and 7 % low at
fast at the lock points. Over the model bench's surface the two differ most at
fast: at code 5, the lock code at -40 C, and 0.30 to 0.70 VDD they read as
follows (lumped: model bench of the CI run of commit 5830834; real: the slope of
the quartic through five real-load points, model bench of this CI run).

====== ==================================== ====================================
Temp   Lumped loads (MHz/V)                 Real loads (MHz/V)
====== ==================================== ====================================
-40 C  127.2 147.7 149.1 147.7 140.8        141.0 146.3 144.8 141.3 140.5
27 C   101.8 122.8 135.8 144.9 142.1        114.9 121.1 133.3 142.3 138.9
125 C  82.6 104.5 117.5 123.8 123.4         90.6 103.1 114.9 122.0 120.6
====== ==================================== ====================================

Loop dynamics
-------------

From the phase-domain model with every parameter measured on the extracted
core with matched units and the other blocks' schematics at the corner's
process and supply at -40, 27 and 125 C (model bench, CI run of fa5390f,
whose bandwidth and margin figures the CI run of d1f0f6d repeated within
0.01 MHz and 0.04 deg, one ngspice process at a time). Each code that holds 5.000 GHz inside the Vtune window is
judged every 5 C from -40 to 125 C, at five Vtune points. The code nearest
the target at each temperature is run with real loads at the five points, and
Kvco is the slope of the quartic through them; the other codes take that
curve scaled by their lumped-load frequency ratio at mid window. The lock
points that set the least and greatest bandwidth and the least margin then
take Kvco from real-load pairs 10 mV either side of their own point, which
moved the surface's figure by -2 to +9 % (fast, code 5 at -40 C: 145.9
against 159.6 MHz/V). Those pairs ran at 50 steps a cycle, where pairs read
Kvco 2 to 7 % off pairs at 100 (``doc/failures/model.rst``), so
bandwidth_high's 3 % of margin at fast is within that error; this is open in
``signoff/pending``. The pump's dc current is scaled by its charge slope over
its dc current at the corner's lock point (1.138, 1.148 and 1.263).

============================================ ============ ============ ============
Figure                                       tt           slow         fast
============================================ ============ ============ ============
Closed-loop -3 dB bandwidth (MHz)            3.95 to 4.98 3.99 to 5.36 3.49 to 5.80
Open-loop crossover (MHz)                    2.45 to 3.04 2.52 to 3.26 2.15 to 3.53
Least phase margin (deg)                     56.0         55.0         55.2
Kvco at the lock points (MHz/V)              125.9 to     135.2 to     92.8 to
                                             161.4        190.5        159.6
Lock drops in the -40 to 125 C ramp          0            0            0
Drift steps in the ramp                      0            1            0
Peak phase error after a drift step (ps)     253.1        293.3        200.3
Phase error 2 us after a drift step (ps)     0.19         1.00         0.02
Cold start to lock (us)                      47.5         47.5         47.5
Relock after 20 us without reference (us)    48.7         48.7         48.7
CPU seconds, CI run of 04b9fee               1725         1707         1772
============================================ ============ ============ ============

The drift figures come from one-code steps forced each way at the
comparator trip points. The greatest bandwidth is at fast and -40 C and at
slow near room temperature, and the least at fast and 125 C, where code 3
holds 5.000 GHz at 0.31 VDD with a real-load Kvco of 96.7 MHz/V. The model is
described in ``doc/model.rst``.

Closed loop
-----------

Every closed-loop run starts from a settled oscillator: the divider is held
in reset and the reference parked at VDD/2 for 60 ns (lock and cycles
benches) or 62 ns (settle bench) after the oscillator starts. On the
transistor top a 20 ns timing run gives the divider's timing after its
release and the reference buffer's delay. The closed run stops 16 ns before
its release, reads the tank frequency over the 12 ns before, and sets a
charge step on each filter node that takes both to the Vtune that holds the
target. It then stops just before its release, measures the divide-by-2
there, places the release and the first reference edge with ``alter`` and
resumes, so the oscillator's settling is simulated once.

The lock and cycles runs give ngspice a truncation error factor of 14
(``trtol``, default 7) under their 3 ps step limit. In the timing run at tt
that cut the rejected time points from 1656 to 12 of about 11800, and every
comparison of the lock run moved by at most 0.33 ps against the default
(development runs, extracted layout), inside the 0.47 ps by which
lock_error_ps moved between 2 and 3 ps steps. Each bench takes its hold point
from the Kvco pair at the start point of ``benches/hold_start.csv`` where the
pair's mean lies within 2 MHz of the target, and runs the whole search
otherwise. The settle bench fits its Verilog-A oscillator from the same two
points, 20 mV either side, at 100 steps a cycle of the oscillator's own
frequency, and its divider fit reads the third divided period. Every node of
the settling top starts from its operating point, so the settle bench takes
the divider's timing and the reference buffer's delay from two timing runs
with a 14 ns hold, the second with the reference placed where the closed run
will place it, so that the first comparison falls on the same time steps. The
first div_clk edge agreed with that of the full hold to 0.0004 ps at tt and
slow. Its closed run still holds 62 ns and steps at 12.5 ps. The settle
figures hold to 0.02 ps (start error), 0.2 ps (largest error) and 0.7 points
(agreement), the change when the closed run's 10 ps step is halved
(development runs at tt, extracted layout). Against the 10 ps step, 12.5 ps
moved them by at most 0.006 ps, 0.04 ps and 0.5 points at tt, slow and fast
(development runs of signoff sim, extracted layout).

Settling is read as the last time the error leaves the 10 % band around the
loop's equilibrium, the pump bench's static offset at the corner, for the
run and for the model alike. Each run prints the mean of its last five
comparisons beside that offset.

=================================== ========== ========== ========== =====================================
Figure                              tt         slow       fast       Run (extracted layout, CI)
=================================== ========== ========== ========== =====================================
PFD error at the start (ps)         150.00     150.00     149.99     settle bench, Verilog-A oscillator
                                                                     and dividers, transistors elsewhere
Largest error, last 10 cycles (ps)  11.13      12.24      6.29       settle bench, 80 cycles
Pump bench's static offset (ps)     -7.05      -9.02      -3.23      pump bench
Mean of the last five errors (ps)   -9.94      -11.27     -5.26      settle bench
Settling time, model and run (ns)   283.0,     271.8,     247.4,     settle bench and model
                                    251.5      222.8      249.7
Agreement                           12.5 %     22.0 %     0.9 %      settle bench and model
Oscillator cycles off 32            0          0          0          cycles bench, every block on
                                                                     transistors
Phase error removed in 10 cycles    63.8 %     64.0 %     71.2 %     cycles bench
Start frequency error (ppm)         -9.7       -11.7      -17.0      cycles bench, after the correction
Supply power in lock (mW)           27.14      28.00      27.69      cycles bench, whole analog top
=================================== ========== ========== ========== =====================================

The whole loop on transistors at tt is the lock bench
(``benches/lock.py @benches/lock_tt.args``), 54 reference cycles at a 3 ps
step from a start error of 110 ps, after a 60 ns hold. In the CI run of
04b9fee (extracted layout), which repeated the run of d1f0f6d to its last
digit, it read a start error of 109.44 ps, a largest error of 18.25 ps over
the last ten cycles and a last error of -15.30 ps. Its last five comparisons
average -15.86 ps against the pump bench's static offset of -7.05 ps, inside
the 11.65 ps band. The run settles in 280.9 ns and the model in 282.6 ns, an
agreement of 0.6 %. The preset correction moved Vtune by -5.12 mV from
5.000760 GHz, and the release came 10.8 ppm below the target. The lock
transient in ``doc/plots/lock.png`` is drawn from that run's lock.raw by
``benches/plot_lock.py``.

With the pump at 240 uA the error undershoots to -24.7 ps at the 29th
comparison and returns slowly, so 54 cycles are needed to keep the largest
error of the last ten under 20 ps. The bench took 1604 CPU seconds in the
CI run of fa5390f (timing run 95, closed run 1415), over the 25 CPU minutes
that the review of the built loop asked for. In the CI run of 04b9fee it took
2439 CPU seconds on this machine, 2437 of them in the closed run, with its
timing run and Kvco pair served from the run cache by the cycles bench (section
CPU time), and the item stays in ``signoff/pending``
(``review_lock_bench_cpu``). The settle bench's agreement at slow is not met
(``doc/failures/settle.rst``).

``make lock`` was last run on a fresh clone with an empty HOME on commit
51da582, before the bias block, the neutralisation, the bank plates and the
pump were changed, and was not run again.

The divide-by-16's reset now holds the precharge nodes of its stages 2 to 4
low, because they floated in reset and gave a spurious first div_clk edge at
slow and fast (21 and 36 oscillator cycles in the first period).

Jitter and phase noise
----------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so these figures are estimates from the noise bench
(``benches/noise.py``, CI run) on the extracted core and the other blocks'
schematics. The oscillator's noise is its ISF,
from 20 charge kicks on the tank nodes in one transient, applied to
``.noise`` sources at 8 bias points around the cycle. The other blocks'
``.noise`` reaches the output through the loop's transfer functions. The
method is in ``doc/noise.rst``, and the phase noise by source at tt is in
``doc/plots/phase_noise.png``, drawn by ``benches/plot_noise.py`` from the
spectra that the CI run's noise bench at tt wrote. The loop takes the pump's
charge slope as its gain.

======================================== ======== ======== ========
Figure                                   tt       slow     fast
======================================== ======== ======== ========
Integrated jitter, 10 kHz to 40 MHz (ps) 0.159    0.223    0.114
Oscillator phase noise at 1 MHz,         -121.1   -120.5   -121.3
paper's equation (6) (dBc/Hz)
Same, specification's form (dBc/Hz)      -124.1   -123.5   -124.3
Gamma_rms (1/(2 n^2) gives 0.177 as rms) 0.239    0.228    0.246
Loop bandwidth at the lock point (MHz)   4.61     4.45     5.36
Share of the PFD and pump                57 %     55 %     50 %
Share of the dividers                    21 %     25 %     23 %
Share of R1                              11 %     9 %      13 %
Share of the reference buffer            6 %      8 %      6 %
Share of the oscillator                  5 %      3 %      7 %
CPU seconds, CI run of 04b9fee           431      498      506
======================================== ======== ======== ========

The oscillator's phase noise at 1 MHz is 0.5 to 2.1 dB lower than in the CI
run before the bias block's change (-119.0, -119.4 and -120.0 dBc/Hz), with
the higher tail current and tank amplitude (0.563 V at tt in this run). The
measured Gamma_rms is
about 1.4 times the ideal four-tank value, because
the ISF is close to zero for the quarter cycle in which a tank node is at its
minimum and the switch on that node is in triode. The specification's form of
the phase-noise expression reads 3 dB below the paper's equation (6), as the
known-answer test against the paper's Table I shows.

Oscillator
----------

The QVCO has a binary 4-bit bank and two varactor sections on each tank
node. The upper section's gate is fed from vdd and the lower section's from
0.65 VDD, so that their C-V transitions tile the Vtune window. Each upper
section sits in an isolated p-well with its bulk on vtune, so that its gate,
which swings about vdd, sees vdd less vtune across the oxide. Figures from
the qvco bench (``benches/qvco.sp``) on the extracted core with matched
units (coil 0.9741 nH), with both divide-by-2 cells, the divide-by-16, both
I/Q buffers into their serializer loads and the wire loads between the
blocks, which are schematics. They are from development runs of ``signoff
sim`` on the netlists of the CI run and were read again in it.

Each point runs at 100 steps a cycle of the frequency that the code before it
read at the same Vtune (1.8 ps for code 0), and is timed over the two periods
from the second to the fourth rising crossing after 1.2 ns. At tt that reads
0.03 to 0.28 MHz below the earlier four-period timing at 1.8 ps for every
point (development runs, extracted layout), inside the accuracy held for
these figures: 1 MHz for the band's ends, 0.5 points of overlap and 0.5 MHz
of step. The supply pushing holds to about 4 MHz/V.

====================================== ============= ============= =============
Figure                                 tt            slow          fast
====================================== ============= ============= =============
Band, Vtune 0.30 to 0.70 VDD (GHz)     4.816 - 5.254 4.846 - 5.319 4.772 - 5.156
Least code overlap (%)                 64.8          59.6          69.2
Largest bank step (MHz)                27.8          30.5          23.5
Code 0 at 0.80 VDD (GHz)               5.271         5.334         5.174
Lock code at 5.000 GHz                 8             10            5
Kvco at 0.30 to 0.70 VDD (MHz/V)       143 to 155    137 to 153    142 to 148
Largest over smallest Kvco             1.083         1.116         1.041
Supply pushing at 0.50 VDD (MHz/V)     -155          -171          -181
Core current (mA)                      14.25         16.20         13.61
Single-ended amplitude (V pk)          0.536 - 0.592 0.568 - 0.643 0.528 - 0.575
Wall seconds of the qvco run           about 440     about 440     about 440
====================================== ============= ============= =============

The band keeps 1.10% of margin at the low end at slow and at the high end at
fast. The bank plates were lengthened by 5% to widen the band's ratio, since
the ratio of the fast corner's top to the slow corner's bottom had fallen to
1.0597 with the matched units and the neutralising capacitors, where 1% at
both ends needs 1.0618; it is now 1.0640, and the coil was re-centred to
0.9741 nH (qvco_core design failures, "Range margin, attempt 4"). The core
current rose with the bias block's redesign (``doc/failures/bias.rst``). The
frequencies read about 0.1% low because the tail bias line is
still settling when the periods are timed. vvar and the varactor taps are
referred to the supply, and the pushing in the table is stated rather than
removed. The tuning curves at tt are in ``doc/plots/tuning.png``.

The largest terminal voltages of the tank-connected devices of both tanks
over every point of the qvco bench are given beside the gate rating of sg13_lv
devices (VGS of 1.65 V) and their drain-source breakdown (at least 2.0 V) in
the kit's process specification, section 2.1, from the same runs. Every nmos
has its bulk on vss except the upper varactor sections, whose bulk is vtune.

================== ================== ================== ================== ==================
Device             Gate to drain (V)  Gate to source (V) Drain to source    Gate to bulk (V)
                                                         (V)
                   tt / slow / fast   tt / slow / fast   tt / slow / fast   tt / slow / fast
================== ================== ================== ================== ==================
Switch pair        1.08 / 1.19 / 1.04 1.17 / 1.28 / 1.13 1.15 / 1.25 / 1.12 1.78 / 1.76 / 1.82
Coupling pair      1.18 / 1.27 / 1.15 1.18 / 1.28 / 1.15 0.41 / 0.41 / 0.41 1.78 / 1.76 / 1.82
Bank switch        1.34 / 1.29 / 1.40                    0.83 / 0.93 / 0.78 1.23 / 1.17 / 1.29
Varactor, upper    to channel                                               1.26 / 1.26 / 1.28
                   1.26 / 1.26 / 1.28
Varactor, lower    to channel                                               1.28 / 1.30 / 1.30
                   0.84 / 0.87 / 0.84
Divider input      1.37 / 1.45 / 1.32 1.41 / 1.50 / 1.36                    1.78 / 1.76 / 1.82
I/Q buffer input   1.27 / 1.37 / 1.20 1.39 / 1.50 / 1.32                    1.78 / 1.76 / 1.82
================== ================== ================== ================== ==================

At tt, slow and fast, every varactor section holds its gate within 1.30 V of
its bulk, and every gate-to-source and gate-to-drain voltage is at or under
1.50 V, inside the rated VGS. At fast process, 1.26 V and 125 C the
gate-to-source voltage of the divide-by-2 and I/Q buffer input pairs exceeds
the rated 1.65 V, because the tank swings higher there. The gates of the
switch and coupling pairs and of the divider and buffer inputs sit on the tank
nodes, which reach 1.82 V against vss at fast. Their channels are inverted
while their gates are that high, so the oxide sees the gate-to-channel
voltage, but no gate-to-bulk figure is rated, and the item is open in
``signoff/pending`` (``review_tank_gate_bulk``).

Drawn core
----------

The QVCO core is the one drawn block (``layout/qvco_core.tcl``, a Magic
script). The I tank is drawn once and placed twice, the Q copy mirrored about
the centre line, so that the tanks differ only where the coupling-gate wires
cross below them. In each tank, from the bottom, lie the coupling pair in two
rows of 16 diffusion islands with the tail as their shared source (ABBA ... in
one row and BAAB ... in the other, so the pair is common-centroid), two
neutralising MIM capacitors over the coupling rows, the switch pair in eight
10-finger islands in ABBA ABBA order, the metal5 tank buses, the bank
switches and the varactors (each upper section in its isolated p-well, an
nBuLay region with an n-well ring on vdd), the bias rails and resistors, and
three rows of
MIM capacitors under two TopMetal1 sheets, one for each tank node, where the
coils and the divider and buffer inputs connect. The tail (240 fingers) runs
under both tanks. The ladder, the vbank divider, their decoupling capacitors
and the four bank inverters are on the left. Resistors and MIM capacitors are
the kit's KLayout PCells (``layout/kit_cells.py``); transistors and wiring are
drawn by the script. The layout is in ``doc/plots/qvco_core_layout.png``
(drawn by ``make layout-plot``).

Each coupling device is 16 units of 37.5u/0.13u (four fingers of 9.375 um)
and each switch four units of 30u/0.13u (ten fingers of 3 um), every unit its
own diffusion island and its own instance in the schematic. The kit's MOS
mismatch draws one gate-length and one width error for each instance and
scales the threshold and mobility errors with the instance's area, so the
length error of a device of N units falls as one over the square root of N,
while the threshold and mobility errors are as before. The tail is two
instances, one for each of its two rows. The coupling-gate columns at the
centre are shielded from the tank's own columns by a grounded metal3 line,
the crossing lines of the two tanks do not overlap, and a grounded TopMetal1
strip lies between the two n sheets. Each coupling gate also drives the
opposite source node of its pair through a 5.1u x 2.6u MIM (about 20 fF),
which cancels part of the coupling device's gate-drain feedthrough. Without these
the units raised the core's response to the coil coupling (see
``doc/failures/core_iq.rst``), because the kit's model adds its outer fringe
capacitance once an instance.

The benches simulate the core's own extraction (``layout/extract.tcl``,
capacitance only), in which ``layout/merge_fingers.py`` merges the
fingers that Magic extracts into one transistor for each diffusion island, as
the schematic's instances are. The fingers' places come from Magic's .ext
file. ``layout/well_junctions.py`` then adds the junction of each isolated
p-well to its nBuLay as a capacitor from vtune to vdd, 67.0 fF a well from the
kit's isolbox model at 0.6 V of reverse bias, because the sign-off LVS cannot
compare the kit's isolbox and neither netlist can hold one. Figures from
``signoff run signoff/qvco_core.toml`` (extracted layout):

=============================================== =============================
Figure                                          Value
=============================================== =============================
Outline (um)                                    170.1 x 221.2
Area (um2)                                      37634
Layout against schematic                        165 devices and 14 ports match
Wiring capacitance (fF)                         2076, and 268 of the
                                                isolated wells' junctions
Wiring on each tank node (fF)                   about 185, 58 of it to the
                                                other node of the same tank
Core I/Q error alone, k = +/-0.01 (deg)         0.25 / 0.27 / 0.43 at tt / slow /
                                                fast (core bench, CI)
Core response to k = +/-0.01 (deg)              0.13 / 0.13 / 0.32 (core bench, CI)
=============================================== =============================

The paper's figure for the coil coupling, 2 arctan k (section IV, equation
(13)), is 1.15 deg at k = 0.01, whatever the coupling strength. The
schematic core read about 0.05 deg at tt with the 1.214 nH coil, the drawn
core before the units 1.05 / 1.39 / 0.12 deg at tt / slow / fast, and the
drawn core as it is now 0.13 / 0.13 / 0.32 deg (core bench, development runs,
extracted layout). The neutralising capacitors were sized at the lock codes
of the final coil with the bias block's present tail current
(``doc/failures/core_iq.rst``, attempt 8). The share of the wiring was read
by editing scratch copies of the extraction before the core bench
(development runs, no mismatch, response to k in deg):

=============================================== ======== ======== ========
Extraction                                      tt       slow     fast
=============================================== ======== ======== ========
As drawn                                        0.13     0.13     0.32
Source nodes' wiring (598 fF in all) removed    0.18     0.18     0.31
Wiring between the two tanks' nets (24.9 fF)    0.15     0.15     0.35
moved to vss at both ends
Both                                            0.18     0.18     0.31
=============================================== ======== ======== ========

With the shields and the neutralising capacitors, the wiring moves the
response by at most 0.05 deg, and neither the source nodes nor the gate
lines set it. What remains follows the devices' speed at the corner: the
fast corner reads more than twice the others in every variant. Removing the
source nodes' wiring moves the lock code up by one, because it takes 598 fF
off the tanks' source side, and the response then rises slightly, since the
neutralising capacitors were sized with that wiring in place.

The core bench (``benches/core_iq.py``) holds 5.000 GHz with the core, its
coils and 48.4 fF on each tank node for the divider and buffer inputs (from
``tank.load_capacitance`` on the schematics at tt), and reads the departure
from quadrature for k = 0, +0.01 and -0.01 in one run. Its row takes the
worse of the two signs of k, and it prints the response to k as the larger
move from the k = 0 reading. The tail bias is an 8u/0.5u diode of four
fingers, as the bias block draws it, fed with the bias block's current at the
corner (234.5, 282.8 and 214.1 uA at tt, slow and fast, operating points of
the bias block's schematic), and vvar is 0.899 VDD. The
planted layout fault of the core's configuration widens the Q tank's metal5
p bus to 0.3 um under its n bus. On the core with matched units and the
re-centred coil the faults check of the CI run read 4.20 to 4.36 deg from the
core bench at the three corners, where the product reads at most 0.43.

Schematic to extracted layout at tt:

================================== ======================== ========================
Figure                             Schematic, 1.214 nH,     Extracted layout,
                                   20 fF allowance a node   1.0594 nH
================================== ======================== ========================
Band (GHz)                         4.786 - 5.305            4.830 - 5.249
Band with the 1.214 nH coil (GHz)  4.786 - 5.305            4.512 - 4.900
Ratio of the band's ends           1.108                    1.087
Kvco at 0.30 to 0.70 VDD (MHz/V)   178 to 195               155 to 169
Kvco at the lock point (MHz/V)     190.9                    155.1
Single-ended amplitude (V pk)      0.540 - 0.590            0.509 - 0.561
Core current (mA)                  12.34                    12.54
I/Q error, k = +/-0.01, no         0.08                     1.05
mismatch (deg)
Core I/Q error alone (deg)         0.29                     0.62
================================== ======================== ========================

The schematic figures are from the CI run before the core was drawn (qvco,
pump and iq benches) and from a development run of the core bench. The
extracted figures are from development runs of the same benches (qvco,
pump, iq and core at tt). The extracted wiring put about 230 fF of
differential load on each tank node, where 20 fF had been allowed, so the
coil was set from 1.214 to 1.0594 nH, and the band's ratio fell. Kvco fell
about 13%, and the pump current went from 200 to 220 uA to hold the loop
bandwidth. The extracted source nodes of the pairs carry about 100 fF to
the tail. The extracted wiring raises the core's response to k = +/-0.01
from about 0.05 deg on the schematic to 1.05 deg at tt, and moving the
wiring capacitance to vss in the core bench brought it from 0.62 to 0.23
deg (``doc/failures/core_iq.rst``). The bank's plates were later lengthened
by 12% and the coil set to 1.0448 nH for 1% of range margin; the table keeps
the figures of the change it describes.

I/Q phase
---------

The iq bench (``benches/iq.py``) holds the core, the coils, both divide-by-2
cells, the divide-by-16 with its Q-side input dummy, both I/Q buffers into
their serializer loads and the wire loads. It runs k = +0.01 first, then
k = -0.01 (with the checks without mismatch on the first sample), at the
code and Vtune that hold 5.000 GHz, at 100 steps a cycle (1.99 ps), and reads
the phase between the buffer outputs over 6 to 10 ns, signed against I
leading Q. A sample's own k = +0.01 run reads its frequency, and only a
sample over 10 MHz from 5.000 GHz holds the target, judged on the reading
corrected to 200 steps a cycle by (omega h)^2/12.

The figure must lie within 0.01 deg of a 30 ns run's. Against runs of 30 ns
at 200 steps a cycle, read over their last 4 ns, mismatch sample 12 reads
0.0065 deg high at tt, 0.016 deg high at slow and 0.0016 deg low at fast
(development runs of the iq bench, extracted layout). At slow the phase for
k = -0.01 settles only after about 20 ns, and the bench at 200 steps a cycle
already read 0.0144 deg high there, so slow misses the 0.01 deg on the safe
side of the row (``review_iq_window_slow`` in ``signoff/pending``). The step
of 100 steps a cycle moves the figure by +0.0013 to +0.0028 deg against 200
at the same window (tt samples 1, 2 and 12, slow and fast sample 12).

=================================== ========== ========== ========== =============================
Figure                              tt         slow       fast       Run (extracted layout)
=================================== ========== ========== ========== =============================
Phase error, k = +0.01, first       -0.45 deg  -0.54 deg  -0.43 deg  iq bench, sample 1, CI
sample
Phase error, k = -0.01, first       +0.07 deg  -0.21 deg  +0.15 deg  iq bench, sample 1, CI
sample
Phase error, k = 0, no mismatch     0.20 deg   0.20 deg   0.19 deg   iq bench, no mismatch, CI
Settled phase after a Q-ahead start 89.98 deg  90.03 deg  90.02 deg  iq bench, no mismatch, CI
Worst of 12 mismatch samples        1.86 deg   1.69 deg   1.96 deg   iq bench, samples, CI
Median of 12 mismatch samples       0.65 deg   0.63 deg   0.77 deg   iq bench, samples, CI
CPU seconds, first sample with the  232        245        249
runs without mismatch
CPU seconds, one sample             89 - 107   95 - 117   105 - 262
=================================== ========== ========== ========== =============================

The mismatch figures take one length and width draw for each unit instance
(16 units a coupling device and four a switch, each its own diffusion island
in the layout and its own instance in the schematic and the extraction), with
threshold and mobility scaled by each unit's area, as the kit draws them. The
kit draws one gate-length error for each instance, whatever its width, so
the figure depends on how many units are drawn. A sample runs its pair first
at the corner's real-load start point and holds the target only where its
own frequency is over 10 MHz from 5.000 GHz. The row is met at every corner.
The worst samples were set by their response to the coil coupling, which
the bias block's mismatch of the tail current raised, and by the
neutralisation's size at the lock codes (``doc/failures/core_iq.rst``,
attempts 7 and 8).

The same 12 samples at tt, read as drawn and with each pair device as one
instance (development runs, extracted layout):

=================================== ============== ============================
Figure (iq bench, tt)               Value          Matching assumption
=================================== ============== ============================
Worst of 12 mismatch samples        1.86 deg       one draw for each unit
                                                   instance (as drawn)
Median of 12 mismatch samples       0.65 deg       one draw for each unit
                                                   instance (as drawn)
Worst of 12, each pair device as    3.08 deg       one draw for each pair
one instance                                       device (the kit's most
                                                   pessimistic reading)
Median of 12, each pair device as   1.32 deg       one draw for each pair
one instance                                       device
CPU seconds, one sample             87 - 226 as    191 - 307 with one instance
                                    drawn          a device, six runs side by
                                                   side
=================================== ============== ============================

The reading with one instance for each pair device is a development run on
a scratch copy of the extracted netlist in which the units of each switch and
coupling device were merged back into one instance (same seeds). It holds
5.000 GHz at code 12 rather than 9, because the model's outer fringe then
comes once a device. The as-drawn runs of the table are development runs of
the same core as the one-instance run, and the slow and fast ones read a
worst of 1.69 and 1.96 deg and medians of 0.63 and 0.77 deg.

Switch and coupling lengths and units
-------------------------------------

Three choices of the switch and coupling pairs were drawn and run on the
whole loop's benches, each with the bias block, the 6u x 6.6u neutralising
MIM of the CI run before the bias block was resized. The present design ran
with its 0.9667 nH coil and the 0.18 um copy with a coil set for its band,
0.8354 nH; the 32-unit copy's coil was not re-centred. Every figure is from the extracted
layout. The worst and median are of 12 mismatch samples at tt with one draw
for each unit instance, as drawn; the phase noise is the oscillator's at
1 MHz from the noise bench's ISF estimate (paper's equation (6)); the margins
are the qvco bench's low end at slow and high end at fast; the response to k
is the core bench's at tt.

=============================== ============== ============== ===============
Figure                          0.13 um,       0.18 um,       0.13 um,
                                16 units       16 units       32 units
=============================== ============== ============== ===============
Coupling unit (W/L)             37.5u/0.13u    37.5u/0.18u    18.75u/0.13u
Switch unit (W/L)               30u/0.13u      30u/0.18u      30u/0.13u
Worst of 12 at tt (deg)         3.76           8.55           3.66
Median of 12 at tt (deg)        2.06           5.92           1.32
Core response to k at tt (deg)  0.99           4.73           0.81
Phase noise at 1 MHz (dBc/Hz)   -119.0         -119.0         -119.1
Margin, low end at slow (%)     0.73           0.73           1.85
Margin, high end at fast (%)    1.03           0.63           -0.18
Margin with the coil balanced   0.87           0.68           0.84
(%)
Core current at tt (mA)         12.60          12.58          12.66
Transistors in the core         106            106            170
CPU seconds, core bench at tt   143            139            185
CPU seconds, one iq sample      96 - 250       99 - 298       397 - 578
=============================== ============== ============== ===============

The 0.13 um, 16-unit column is the CI run of that design; the others are
development runs of the same benches on drawn copies of the core (the
32-unit copy in four rows of coupling units, its iq samples run beside other
runs on the same cores, so their CPU seconds are inflated). The balanced
margin is the margin at both ends for the coil that equalises them, from the
same qvco runs with frequency scaled as one over the square root of the
coil. The switch units of the 32-unit copy were not changed.

The longer devices slow the coupling path, and the core's response to the
coil coupling rose from 0.99 to 4.73 deg, so the 0.18 um choice's worst
sample is more than twice the present one's. Thirty-two coupling units cut
the median from 2.06 to 1.32 deg, since the kit draws one length error for
each instance, but the worst sample moved only from 3.76 to 3.66 deg, because
the worst samples are set by their response to k and not by their offset
(``doc/failures/core_iq.rst``, attempt 8), and the 64 more transistors cost
30 % more CPU in the core bench and two to three times more in an iq
sample. The core keeps 0.13 um and 16 units. The I and Q units are not
interleaved: the kit's mismatch draws no gradient across the die, so
interleaving would remove no error that the benches model, and it would run
each tank's nets across the other tank. The error of the worst samples was
then taken at its cause, the bias block's mismatch and the neutralisation
(attempt 8), whose figures stand in the tables above.

Dividers
--------

The iq bench drives the divider chain at 1.1 times the frequency of code 0 at
0.80 VDD, measured in the same run, from the tank's resistance at the tank's
amplitude (iq bench, first sample of each corner in CI, extracted layout).

=================================== ========== ========== ==========
Figure                              tt         slow       fast
=================================== ========== ========== ==========
Input frequency (GHz)               5.800      5.866      5.695
Divide ratio                        32.000     32.000     32.000
=================================== ========== ========== ==========

Reference path, PFD and charge pump
-----------------------------------

Each of the pump's four switches (UP, DN and their dummies) is driven by an
inverter of its own from one PFD output, so that both sides see the same
number of stages and the same load. The pump bench (``benches/pump.py``)
holds the bias, reference buffer, PFD, pump, filter and comparators on
transistors, with the core's vtune port as a load and div_clk from the
divide-by-2 and divide-by-16, driven by a 5.000 GHz sine of the tank's swing.
It moves the reference until the pump's net charge a cycle is zero. The
static phase offset is the div_clk edge minus the ref_clk edge at the PFD
inputs at that point, and the charge slope is the change of charge with that
skew there.

============================================= ========== ========== ==========
Figure                                        tt         slow       fast
============================================= ========== ========== ==========
UP/DN mismatch at the lock point              -0.88 %    -1.29 %    +0.84 %
Pump dc current at the lock point (uA)        241.2      203.0      288.0
Charge slope at the balance (uA)              274.4      232.9      363.8
Charge a cycle, aligned edges                 +1.93 fC   +2.10 fC   +1.18 fC
Static phase offset                           -7.05 ps   -9.02 ps   -3.23 ps
Vtune ripple at 156.25 MHz                    45.7 uV    37.8 uV    67.0 uV
Reference spur                                -93.3 dBc  -94.8 dBc  -90.1 dBc
CPU seconds, CI run of 04b9fee                354        486        509
============================================= ========== ========== ==========

The figures are from the CI run of fa5390f, which the CI run of d1f0f6d
repeated within 0.2 uA of charge slope (pump bench, extracted layout). Over ten
mismatch samples at tt (one draw for each schematic instance of the blocks
around the pump, and for each unit instance of the core) the spur was -77.13
dBc at worst and the static phase offset reached -20.9 ps (427 to 455 CPU
seconds a sample in the CI run of 04b9fee, each reading its spur at the second of its runs, within
1.2 fC a cycle of the balance). With div_clk from a kit buffer, as before,
the offset read -0.90, +0.31 and +1.09 ps with the pump at 290 uA, against the
-5 to -8 ps that the lock runs approached; through the dividers it now reads
-7.05 ps at tt, and the lock run's last five comparisons average -16.03 ps,
still returning toward it (``doc/failures/cp.rst``). The pump's mismatch at 0.20 and 0.80 VDD was
4.9 % and -6.2 % at slow before the pump current was raised to 220 uA, so its
compliance is stated as 0.30 to 0.70 VDD, with the window comparators inside
it.

A corner's bench runs its transients at two skews and a third only where the
first two lie more than 10 ps apart, and carries the spur of a two-run corner
to the balance from the two runs' ripple phasors. The divider run stops at
the first div_clk edge. The dc sweeps span 0.20 to 0.80 VDD and start by
Newton and source stepping without gmin stepping, which failed on every
analysis of that deck before source stepping converged, and a deck that still
fails runs again with ngspice's full start. The figures
hold to 0.02 ps of offset, 0.5 % of charge slope and 0.4 dB of spur, their
change when one settling cycle fewer is read from the same records
(development runs at tt, extracted layout).

========================================== ============ ============================
Figure                                     Value (tt)   Testbench (schematic)
========================================== ============ ============================
UP and DN current at 0.5 VDD, trim code 2  200.9, 201.6 ``benches/cp.sp``, with
                                           uA           ten mirror fingers before
                                                        the core was drawn
Trim codes 0 to 3 (UP)                     168.7, 184.7 ``benches/cp.sp``, ten
                                           200.9, 217.1 fingers
                                           uA
Pump power                                 402 uW       ``benches/cp.sp``, ten
                                                        fingers
PFD reset pulse (UP and DN overlap)        166 ps       ``benches/pfd.sp``
Net UP-DN width at +20 and -20 ps          +-24.7 ps    ``benches/pfd.sp``
Reference buffer delay, square input       235 ps       ``benches/refbuf.sp``
ref_clk duty cycle                         50.2 %       ``benches/refbuf.sp``
ref_clk edges in 10 us, reference stopped  0            ``benches/refbuf_quiet.sp``
========================================== ============ ============================

Bias, comparators and output buffers
------------------------------------

========================================== ================= =====================
Figure                                     Value (tt)        Testbench (schematic)
========================================== ================= =====================
vvar under the varactor ladder             1.079 V           ``benches/bias.sp``
Tail diode current (nbias_vco)             234.5 uA          ``benches/bias.sp``
Divider and buffer line (nbias_cml)        48.9 uA           ``benches/bias.sp``
Tail diode at 100 uA after a 1 us ramp     0.60 us           ``benches/bias.sp``
comp_hi trip points, rising and falling    0.706, 0.693 VDD  model bench
comp_lo trip points, falling and rising    0.306, 0.294 VDD  model bench
I/Q buffer supply current                  2.35 mA           ``benches/iqbuf.sp``
========================================== ================= =====================

The columns are from a run of ``benches/bias.sp`` by hand at tt. The bias
block is a beta multiplier of 8u/4u devices whose pmos mirrors feed each
line, and the tail's diode is four 2u fingers of 0.5u at 24 times the core
current, so that it copies the tail's length and finger width. The core's
response to the coil coupling is steep in the tail current (about 0.2 deg a
percent just below it, core bench at tt with the earlier bias block and
93 fF of neutralisation), so the devices that set that
current were made large: in operating points over 30 mismatch seeds at tt,
with a replica of the tail, the tail current's spread is 1.71 % (one
sigma), where the block with 2u/1u multiplier devices and a 2u/0.5u diode
read 4.98 % (``doc/failures/core_iq.rst``, attempt 8). The bias block is not
drawn, and those runs take one mismatch draw for each schematic instance.

Control logic
-------------

pll_ctrl is described in ``doc/pll_ctrl.rst``. Its self-checking testbench
runs the RTL in Icarus against a plant model, once for each of three tuning
tables: the qvco bench's tables of the extracted core at tt, slow and fast
(CI run of commit 5830834), generated into ``tests/cases/`` by
``tests/cases/plant_table.py``. Each table's cases run at its own supply and
temperature, and the lock codes exercised there are 8, 10 and 5. The plant's
R1, C1 and pump current are each corner's loop figures (model and pump
benches, CI run of commit fa5390f), typed into ``tests/cases/plant_loop.py``,
which generates ``tests/cases/plant_loop_*.mem``. The plant charges C1 alone:
C2 and the vtune port's capacitance (about 0.5 to 1.4 pF, up to 7 % of C1)
are left out, its pump delivers the dc current and not the charge slope, and
its comparator trip points are those of tt at every corner.

============================================ ================ =========================
Figure                                       Value            Run
============================================ ================ =========================
Cases, failed checks, unknown outputs        96, 0, 0         logic bench, three tables
Lint messages (Verilator -Wall)              0                logic bench
Cells after Yosys synthesis (generic)        1182 (187 flops) logic bench
Lock after reset (plant)                     49.8 to 51.5 us  logic bench, RTL, three
                                                              tables
Drift hold-off                               2.02 us          logic bench, RTL
ref_lost after the reference stops           0.25 to 0.30 us  logic bench, RTL
Retry count cleared after held lock          58 windows,      logic bench, RTL
                                             100.2 us
UP/DN pulse check threshold, slow/typ/fast   0.80/0.52/0.36   kit Liberty tables of the
                                             ns               delay cells, not simulated
Same, on the routed block, slow/fast         0.62/0.27 ns     flow bench's routed delays,
                                                              read by hand
============================================ ================ =========================

A div_clk drop-out in lock starts a new search, and the retry count stops
the searches only after four drop-outs that lock did not hold between: it
clears after 58 lock windows of held lock. The case of four drop-outs spaced
by held lock ends locked, and the case of an intermittent divider still stops
with ``search_fail``.

A loop closure that does not lock within eight windows is counted like a
drop-out, and the third in a row sets ``acquire_fail`` (register ACQUIRE)
while searching goes on. A search that finds no code sets ``search_fail`` and
is tried again every eight lock windows with the bit held, so a reference
that returns at the right rate with no gap is still found (cases
``pump_recovery`` and ``wrong_rate``).

The pulse check is stricter than 1 ns at typical and fast, and lock windows
that overlap the 2 us after a drift step are judged on the counts alone,
because a bank step widens the PFD pulses to about 0.4 ns.

The pulse check's threshold is the delay line's rising delay. On the routed
block of the flow bench, that delay less the falling delay from the port to
the check's D pin is about 0.62 ns at slow and 0.27 ns at fast, against 0.80
and 0.36 ns from the kit's tables, so the logic bench runs its pulse-check
cases at all four values.

Control logic layout
--------------------

pll_ctrl is placed and routed on ihp-sg13g2 by the stock OpenROAD flow
(``flow/``, ``make flow``). The flow bench (``benches/flow.py``) runs it from
the RTL and then times the routed block once for each Liberty corner, with
that corner loaded alone, the flow's extracted parasitics (6_final.spef, one
set of rules for both corners) and a 5% derate on cells and nets.

=============== ============================ ======= ==========================================
Clock           Defined at                   Period  Relation
=============== ============================ ======= ==========================================
ref_clk         port ref_clk                 6.4 ns  reference
logic_clk       logic_clk_root/X             12.8 ns ref_clk divided by 2, clocks the logic
logic_clk_port  port logic_clk               12.8 ns ref_clk divided by 2, times the register port
div_clk         port div_clk                 6.4 ns  asynchronous
up_check        end of the up delay line     6.4 ns  asynchronous
dn_check        end of the dn delay line     6.4 ns  asynchronous
=============== ============================ ======= ==========================================

============================================= ================================================
Ports or paths                                Constraint
============================================= ================================================
reg_addr, reg_wdata, reg_we                   input delay 5.12 ns max, 0 min, on logic_clk_port
reg_rdata                                     output delay 5.12 ns max, 0 min, on logic_clk_port
bank, cp_trim, bias_en, vco_en, cp_en,        output delay 6.4 ns max, 0 min, on logic_clk
preset, locked, search_fail, ref_lost
rst_n, comp_hi, comp_lo, up, dn               max delay 6.4 ns, no hold check
logic_clk to and from div_clk, up_check,      max delay 6.4 ns without clock latency,
dn_check                                      no hold check
every clock                                   uncertainty 0.2 ns setup, 0.05 ns hold
============================================= ================================================

================================== ======== ======== ========
Result (flow bench, CI)            slow     fast     worst
================================== ======== ======== ========
setup slack (ns)                   2.426    5.036    2.426
hold slack (ns)                    0.339    0.114    0.114
register port setup slack (ns)     2.426    5.369    2.426
register port hold slack (ns)      1.308    0.540    0.540
================================== ======== ======== ========

The routed block has 0 route violations, 1514 standard cells and 22780 um2
of cell area (CI run), on a die of about 260.4 um square at 45.5 %
utilisation (development run of the flow bench). The flow's own power report
gives 0.642 mW at its default switching activity, not at the logic's
workload, beside the analog top's 27.14 mW in lock at tt (cycles bench). The
flow bench took 281 CPU seconds on one core in CI.

Planted faults
--------------

Each planted fault is a patch in ``tests/cases/faults/`` that sign-off
applies to a copy of the project, rebuilds and reruns at every corner of the
row named; the fault counts as caught only when that row, met by the
product, fails. The product carries no switch for any of them.

================================= ================================== ================ =============================
Fault                             Slip                               Row that fails   Faulty copy, CI run of 04b9fee
================================= ================================== ================ =============================
drift_direction                   the drift tracker steps the bank   logic_failures   145 failed checks (logic bench)
                                  up on comp_hi and down on comp_lo
r1_resistor_kind                  the filter's R1 drawn in rhigh at  bandwidth_low    3.176, 3.527 and 2.536 MHz at
                                  the same 16 kohm, so Icp R1 no                      tt, slow and fast (model bench)
                                  longer tracks
pfd_reset_from_set_nodes          the PFD's reset NOR fed from the   settle_lock      24.93, 33.04 and 22.16 ps at
                                  set nodes, so the reset loses its                   tt, slow and fast (settle bench)
                                  delay and a dead zone opens
wide_q_bus (core configuration)   the Q tank's metal5 p bus drawn    core_iq_error    4.20 to 4.36 deg (core bench)
                                  wide under its n bus
================================= ================================== ================ =============================

The resistor fault fails bandwidth_low at fast only, where the product
reads 3.49 MHz; a fault is caught when its row fails at any corner. The drift
fault fails 145 checks over the three plant tables.

CPU time
--------

Sign-off runs every bench, corner and sample as a run of its own, side by
side on every core, and each bench runs one ngspice process at a time. The
figures below are CPU minutes of one bench over all its corners and samples,
from whole CI runs on clean clones with an empty HOME: the CI run of commit
fa5390f (before), and the CI runs of commits d1f0f6d and 04b9fee on this
machine. The qvco deck prints no CPU time, so its wall time is given. The
core's own bench did not change after fa5390f and took 144, 140 and 140 s at
tt, slow and fast in that run, 313, 310 and 311 s in the run of d1f0f6d and
226, 230 and 224 s in the run of 04b9fee. The run of d1f0f6d is divided by
2.20 to compare it with the first machine. In the run of 04b9fee every bench
that did not change read within 6 % of its CPU in the run of d1f0f6d (iq -2 %,
model +4 %, pump +4 % counting the runs served to it, flow 0 %, logic -6 %,
the drift fault -5 %), except the settle bench (+11 %), so it is divided by the
same 2.20; by the core bench's 1.60 of the same run it would be about 293
scaled minutes in all. The scale between the two machines is the weakest
figure of this table.

============== ========== ============ ============ ============ ============ ======= ========
Bench          fa5390f    d1f0f6d      d1f0f6d /    04b9fee      04b9fee /    minutes Budget
               (CPU min)  (CPU min)    2.20         (CPU min)    2.20
============== ========== ============ ============ ============ ============ ======= ========
iq             75         70.9         32.2         69.5         31.6         25      30
pump           60         96.6         43.8         96.3         43.8         30      20
model          42         83.5         37.9         86.7         39.4         95      20
cycles         32         52.0         23.6         46.6         21.2         55      20
lock           27         44.5         20.2         40.6         18.5         140     20
qvco           22         41.4 (wall)  18.8         44.1 (wall)  20.1         50      15
noise          18         32.3         14.7         23.9         10.9         35      15
settle         16         19.2         8.7          21.3         9.7          25      10
logic, flow    7          18.0         8.1          17.7         8.1          20, 40  7
faults         55         103.2        46.9         22.3         10.2                 20
sum            354        561.6        255          469.0        213                  180
============== ========== ============ ============ ============ ============ ======= ========

The run of 04b9fee shares ngspice runs through the run cache
(``bohquadsampler/runcache.py``, on in ``make check`` only): a deck whose text,
included files and the cells that it reaches equal an earlier run's gets that
run's files back, and leaves ``NAME.cached`` in its folder naming the run
that made them. The CPU of a shared run counts in the bench that ran it. In
that run:

- the resistor fault's copy of the model bench took 220 CPU seconds against
  4660, since only the decks that reach the filter ran again and 92 runs
  (4663 CPU seconds where they were first run) were served;
- the pfd fault's copies of the settle bench took 829 against 1229, with the
  tank points and capacitance decks served (15 runs, 307 s);
- the cycles bench ran the timing run and the Kvco pair at tt (137.5 and
  86.9 CPU seconds) that the lock bench took from it, and the Kvco pair of
  each corner served the pump and noise benches too (26 runs served between
  benches);
- the noise bench now holds at the start point wherever the Kvco pair that
  the lock, cycles and pump benches take there holds the target within the
  hold's tolerance, as its own hold search had already done at every
  corner, and takes its loop's Kvco from that pair, which is the deck its
  loop parameters had run under another name: 1435 against 1937 CPU seconds.

Every figure that any run of the rows or of the planted faults printed
repeated the run of d1f0f6d to its last digit, the 111 values of the
specification's table among them, and each planted fault failed its row
with the same figures as before (resistor bw_min 3.176, 3.527 and 2.536
MHz; pfd settle_lock 24.93, 33.04 and 22.16 ps; drift 145 failed checks).

Every bench's ``minutes`` is three times its largest single run in the CI
run of 04b9fee or more (lock 2439 s, model 1772 s, cycles 987 s, qvco 913 s
of wall time, flow 748 s, noise 506 s, pump 508 s, settle 450 s, logic 314 s
and the first iq sample at slow 276 s); the qvco and model benches' limits
were raised to 50 and 95 minutes after that run, since 45 minutes fell
short of three times the qvco deck's 913 s at fast. Scaled to the first
machine the configuration took about 213 CPU minutes against 354 before and
the 180 of the budget. The pump, model, iq and qvco benches stay over their
lines: the cuts tried on them moved their figures by more than their stated
accuracy and were not kept (``doc/failures/``, the notes of the model, iq,
noise, pump, lock and cycles benches); the deciding lock points' 50-step
Kvco pairs move by several percent with any change of the tank points
upstream of them, the pump's transients spend 87 % of their time in device
evaluation at the 5 ps step limit that their offset needs, and the 60 ns
hold of the lock and cycles runs is the fix of design review finding L4.
The budget is not met (``review_ci_cpu`` in ``signoff/pending``), and the
lock bench's line is met only on the 2.20 scale and only where another bench
runs the shared decks (``review_lock_bench_cpu``).

The whole ``.ci/run`` of commit 04b9fee took 74.1 minutes on 8 cores of
this machine, against 98.3 for d1f0f6d: 68.3 minutes for the
specification's rows and 5.0 for the planted faults. The lock bench's closed
run alone takes 41 minutes, so this machine cannot hold the 40 asked. Sign-off
started the logic and flow benches last, and over the last 11 minutes of the
rows they ran alone.

The figures of the first two runs, by bench (extracted layout of the core, other
blocks as schematics, model rows from the phase-domain model):

=============================== ======================= =======================
Figure                          Before, tt / slow /     After, tt / slow /
                                fast                    fast
=============================== ======================= =======================
iq: worst of 12 (deg)           1.86 / 1.69 / 1.96      1.8645 / 1.6886 / 1.9593
pump: spur (dBc)                -93.32 / -94.75 /       -93.30 / -94.75 /
                                -90.10                  -90.10
pump: worst mismatch spur (dBc) -77.13                  -77.13 (rerun)
pump: static offset (ps)        -7.05 / -9.02 / -3.23   -7.052 / -9.023 / -3.234
pump: charge slope (uA)         274.4 / 232.9 / 363.8   274.24 / 232.91 / 363.82
model: bw_min_mhz               3.95 / 3.99 / 3.49      3.949 / 3.992 / 3.491
model: bw_max_mhz               4.98 / 5.36 / 5.80      4.972 / 5.363 / 5.803
model: pm_min_deg               56.0 / 55.0 / 55.2      56.0 / 54.99 / 55.16
model: drift_settle_ps          0.19 / 1.00 / 0.02      0.186 / 1.003 / 0.018
cycles: correction (%)          63.8 / 64.0 / 71.2      63.9 / 63.5 / 70.7
cycles: count error, power      0, 27.14 mW             0, 27.14 mW
lock: start, largest, agreement 109.47 ps, 18.42 ps,    109.44 ps, 18.25 ps,
                                0.4 %                   0.6 %
qvco: fmin (GHz)                4.816 / 4.846 / 4.772   4.8161 / 4.8457 / 4.7715
qvco: fmax (GHz)                5.254 / 5.319 / 5.156   5.2539 / 5.3185 / 5.1560
qvco: overlap (%)               64.8 / 59.6 / 69.2      64.74 / 59.55 / 69.21
qvco: step (MHz)                27.8 / 30.5 / 23.5      27.89 / 30.54 / 23.73
noise: jitter (ps)              0.159 / 0.223 / 0.114   0.1586 / 0.2229 / 0.1138
settle: start error (ps)        149.98 / 150.00 /       149.99 / 149.99 /
                                150.00                  150.00
settle: largest error (ps)      11.10 / 12.28 / 6.24    11.11 / 12.28 / 6.25
settle: agreement (%)           12.5 / 21.6 / 0.4       12.5 / 21.6 / 0.4
logic: cases, failures          90, 0                   96, 0
flow: setup, hold slack (ns)    2.426, 0.114            2.302, 0.099
=============================== ======================= =======================

Each figure moved by less than the accuracy stated for it in its section:
the iq figure by at most 0.003 deg, the pump's figures by 0.02 dB and
0.055 %, the cycles correction by 0.5 points (1 point between 2 and 3 ps
steps), the lock run's comparisons by at most 0.33 ps, the qvco figures by
at most 0.24 MHz and 0.06 points at tt and 0.3 MHz of step at fast, and
the settle figures by 0.01 ps. The model rows moved only through the pump's charge slope at tt
(274.24 against 274.39 uA). The logic's figures changed with its new cases.

The CI run of d1f0f6d printed every figure of the second run's column again
to its last digit, the worst mismatch spur included, except the settle
bench's: start error 150.00 / 150.00 / 149.99 ps, largest error 11.13 /
12.24 / 6.29 ps and agreement 12.5 / 22.0 / 0.9 %, each within its stated
accuracy of the second run's. The CI run of 04b9fee, with the run cache,
printed every figure of the run of d1f0f6d again to its last digit, in every
run of the rows and of the planted faults.

Change table
------------

The oscillator follows the bottom-series QVCO of P. Andreani and X. Wang,
"On the phase-noise and phase-error performances of multiphase LC CMOS VCOs"
(IEEE Journal of Solid-State Circuits, 2004), sections III and V, which was
built in 0.35 um CMOS at 2 V and 2 GHz.

================== ================================ ================================ ==================================
Item               Prototype of the paper           bohquadsampler                   Reason
================== ================================ ================================ ==================================
Process and supply 0.35 um CMOS, measured at 1.3 V  SG13G2 sg13_lv, 1.2 V            the product's process and supply
Frequency          1.91 to 2.27 GHz                 4.82 to 5.25 GHz at tt           5.000 GHz for a 10 Gb/s half-rate
                                                                                     serializer
Device stack       Msw 800/0.35, Mcpt 400/0.35,     Msw 120/0.13, Mcpt 600/0.13,     at s_c = 0.5 the coil coupling
                   tail 2000/1.0 (s_c = 0.5)        tail 480/0.5 (s_c = 5)           of k = 0.01 gave 7 degrees of
                                                                                     phase error; s_c = 5 brings it to
                                                                                     about 2 arctan k
Current            16 mA                            14.2 mA                          17.1 mW against 14.4 mW first
                                                                                     allocated; the core's response to
                                                                                     coil coupling is less steep in
                                                                                     the tail current there
Tank               2 x 1.2 nH, Q about 6            0.9741 nH differential,          coil outside the drawn block,
                                                    Q 10 to 12 (pi model)            Q from the corner's coil_q; the
                                                                                     inductance centres the band
Tuning             accumulation MOS varactor        binary 4-bit cap_cmim bank and   a 10% continuous range would
                   over the whole range             two AC-coupled sg13_lv_nmos      need a Kvco far above the loop's
                                                    varactor sections biased from    150 to 250 MHz/V; two sections
                                                    vdd and 0.65 VDD                 keep Kvco within 1.2 times over
                                                                                     the window
Tuning rate        continuous only                  28 MHz a code, about 150 MHz/V   bank search sets the code, the
                                                    over the window                  loop holds Vtune
================== ================================ ================================ ==================================
