Core I/Q bench design failures
==============================

Figures that sign-off did not read
----------------------------------

The first version of the bench printed its figures with the row's full
names (``core.phase_error_deg = 0.2898``). Sign-off read no figure from the
run and reported that no ``name = number`` line was printed, because it takes
a plain name from each line and puts the bench's name in front of it. The
bench now prints plain names (``phase_error_deg``), and the row's figure
``core.phase_error_deg`` is found only when the bench entry in the core's
configuration is named ``core``. A copy of the configuration with that name
read the row as met at tt, slow and fast.

Split of the I/Q error
----------------------

Without mismatch the iq bench on the extracted core reads -1.05 and +0.99
degrees for k = +0.01 and -0.01, and 0.04 degrees at k = 0 (development run,
tt). The 1.05 degrees is the core's response to the coil coupling, which the
extraction raised from about 0.05 degrees on the schematic. It is not a
difference between the I and Q halves. The core bench was rerun on the
extracted core at code 9 and 0.6065 V (tt) with its wiring capacitance edited
as in the table. Averaging every capacitor over its four images under the
rotation I, Q, -I, -Q moved the offset (mean of the two k values) from -0.11
to +0.01 degrees and left the response to k as it was, so the layout's
asymmetry accounts for 0.1 degrees. The response grows with the floating
wiring at the tank nodes and at the source nodes of the pairs.

=================================================  ==========  ==========  =======
Wiring of the extracted core (core bench, tt)      k = +0.01   k = -0.01   f (GHz)
=================================================  ==========  ==========  =======
As extracted                                       -0.620      +0.393      5.001
Averaged over the four images                      -0.497      +0.509      5.001
Source-node capacitors removed                     -0.387      +0.315      5.028
Tank-node capacitors to other nets moved to vss    -0.282      +0.248      4.976
Every capacitor moved to vss                       -0.226      +0.227      5.064
=================================================  ==========  ==========  =======

The random part was split on the schematic core bench (1.214 nH coil with the
20 fF allowance of the undrawn core, code 9, 0.6774 V, tt, offset +0.01
degrees) by lengthening one device by 2 nm, the kit's one-sigma draw.

=====================================================  ====================
Change                                                 Offset change (deg)
=====================================================  ====================
Coupling device M5, l + 2 nm                           +0.665
M5, l + 2 nm at the same gate area (w = 590.9u)        -0.165
M5, l + 2 nm at the same W/L (w = 609.2u)              +1.497
Switch M1, l + 2 nm                                    -0.190
=====================================================  ====================

The coupling device's length acts through its gate capacitance, which loads
the other tank and detunes the two tanks against each other. Its current
hardly matters. Because the kit draws one length a device, the capacitance
error is Cox W times 2 nm and follows the width alone. The four coupling
devices and four switches give about 1.4 degrees (one sigma) at the tank
nodes. Over 12 samples the iq bench on the schematic reads an rms offset of
2.47 degrees, and the CI figures of the extracted core (median 2.31, worst
4.55, with a k response near 1.0) correspond to about 1.9 degrees.

Without mismatch the same extracted core reads a k response of 1.39 degrees
at slow and 0.12 degrees at fast (iq bench, ``--samples 0``, development runs,
k = 0 within 0.08 degrees). Taking the CI medians, the random part is about
1.7, 1.9 and 2.2 degrees (one sigma) at slow, tt and fast.

The worst of the two k values is the offset's magnitude plus the k response.
The largest magnitude of 12 normal draws is 1.9 sigma at even odds and 2.6
sigma at 90 %. With the k response at 1.4 degrees (slow), 2.0 degrees needs a
random part of 0.31 degrees at even odds or 0.23 at 90 %. Held to 0.3 degrees
at every corner, the k response would leave 0.65 degrees. Both parts must
therefore fall, the random one by three to eight times.

Attempt 2: coupling pair of 200u/0.39u
--------------------------------------

The coupling devices M5 to M8 were changed from 600u/0.13u (ng = 100) to
200u/0.39u (ng = 40). The gate area is the same, and the width and so the
capacitance error are a third. The switches, tail and tank current were left
as they were. The schematic was run in a scratch copy with the 1.214 nH coil
and the 20 fF allowance of the undrawn core, and an unchanged copy with the
same coil gave the baseline, each with ``signoff sim
signoff/bohquadsampler.toml iq --corner tt --schematic --samples 12 -j 2``.
Both copies ran the same seeds with the devices in the same order.

=========  ====================  ====================
Sample     Baseline (deg)        Attempt 2 (deg)
=========  ====================  ====================
1          0.85                  0.54
2          1.91                  1.70
3          1.73                  1.14
4          2.82                  2.07
5          3.01                  1.31
6          1.78                  0.91
7          3.02                  1.60
8          2.37                  1.02
9          0.03                  0.46
10         0.62                  0.84
11         2.03                  2.33
12         6.65                  2.46
Worst      6.65                  2.46
Median     1.97                  1.23
=========  ====================  ====================

The rms offset fell from 2.47 to 1.08 degrees, and the mean k response grew
from -0.07 to -0.50 degrees. The core bench put the coupling device's share at
0.234 degrees a device (0.665 before) and found the switch's share unchanged
at 0.208. The row was still missed in three samples. Sample 1 printed its
phase but failed the divider check, because the band moved up by about 3 %
(code 0 at 0.80 VDD near 5.53 GHz), so the coil would have to be re-centred.
Other sizings read on the core bench (schematic, tt) show the trade. A
300u/0.26u pair gave 0.37 degrees a device, with k responses of +0.50
and -0.48 degrees at 5.11 GHz. Slower switches made the k response worse
(80u/0.195u gave -0.90 and +0.92 degrees, and 40u/0.39u with the 200u/0.39u
pair gave -2.64 and +2.65 degrees).

Attempt 3: the same pair drawn
------------------------------

The layout's I/Q asymmetry is worth 0.1 degrees, so the drawn core was
changed where the error is larger. The coupling rows of the layout script
were redrawn for the 200u/0.39u pair (W_CPL = 5.0, L_CPL = 0.39, 20 two-finger
units a row in place of 50), and the coil was re-centred from 1.0594 to
1.1096 nH, because the smaller pair raised the core by 117 MHz at code 9 and
0.6065 V. The fewer fingers also cut the wiring on each source node from 175
to 99 fF and on the tail from 485 to 232 fF. DRC, LVS and extraction passed in
the scratch copy. The runs were made at tt on the extracted core.

==========================================  ==============  ==============
Run (extracted, tt)                         Drawn core      Attempt 3
==========================================  ==============  ==============
Core bench, k = +0.01 and -0.01 (deg)       -0.62, +0.39    -1.12, +0.97
iq bench without mismatch (deg)             -1.05, +0.99    -1.56, +1.63
iq bench, k = 0 (deg)                       0.04            0.03
Code 0 at 0.80 VDD (GHz)                    5.273 (CI)      5.302
Worst of 12 mismatch samples (deg)          4.55 (CI)       5.09
Median of 12 mismatch samples (deg)         2.31 (CI)       2.15
==========================================  ==============  ==============

The 12 samples of attempt 3 read 1.50, 2.17, 2.81, 3.59, 1.70, 1.57, 2.37,
5.09, 2.13, 1.84, 4.04 and 0.81 degrees. Their rms offset is 1.25 degrees,
below the 1.9 estimated for the drawn core, but the k response grew to 1.49
degrees on average and varies by 0.62 degrees between samples, so the row is
missed by more than before. A narrower, longer coupling device delays the
coupling current, and on the drawn core the extra delay outweighs the smaller
capacitance error. The pair is left as it is. Meeting the row needs a smaller
capacitance error without a slower coupling path, and no sizing read here
does both. The range bench was not run on this copy.

Attempt 4: the pairs as matched units
-------------------------------------

The kit draws one gate-length error for each device instance, so the
coupling devices were drawn as 16 units of 37.5u/0.13u (four 9.375 um
fingers, a diffusion island each, ABBA in one row and BAAB in the other) and
the switches as four units of 30u/0.13u (ten 3 um fingers an island, ABBA
ABBA). The schematic holds one instance a unit, and the finger merge keeps one
transistor a diffusion island. The coupling-gate columns of the inner column
got a grounded metal3 shield between them and the tank's own columns, the
crossing lines were moved so that no metal2 line of one tank lies under a
metal4 line of the other, and a grounded TopMetal1 strip was put between the
two n sheets at the centre. These cut the extracted capacitance from i_n to
q_n from 3.41 to 0.16 fF and from i_p to q_n from 1.58 to 0.08 fF. DRC, LVS
and extraction passed.

The core's response to the coil coupling grew instead of falling. The core
bench read 0.12, -0.84 and +1.08 degrees for k = 0, +0.01 and -0.01 at code 4
and 0.5308 V (development run, extracted layout, tt), a response of 0.96
degrees, where the drawn core with one instance a device had read about 0.5.
The band also fell by about five codes. The wiring was not the cause: with
every wiring capacitor removed the same netlist still read 0.59 degrees at
code 4. The cause is the kit's model. Its outer fringe capacitance (cfrw of
2e-16 divided by ng) comes once an instance, 0.2 fF a micrometre of finger
width on each side of the gate, so 16 units of 9.375 um fingers add about
30 fF from each coupling gate to its drain, which is the source node of the
other tank's switch pair. Runs of the schematic core bench at code 15 and
0.4 V with the 1.0448 nH coil (development runs, tt) show it:

=====================================================  ==========  ==========
Coupling devices (schematic, code 15, 0.4 V, tt)       f (GHz)     k response (deg)
=====================================================  ==========  ==========
One instance a device, 600u ng = 100                   5.139       0.68
16 units of 37.5u, ng = 4                              5.045       1.09
16 units of 37.5u, ng = 6                              5.080       1.06
16 units of 37.5u, ng = 8                              5.099       1.08
One instance, 600u ng = 96                             5.139       0.67
The same with 20 fF from each gate to its drain        5.101       0.99
The same with 20 fF to the drain and 20 fF to the      5.076       1.04
source
Switches as 4 units, coupling devices as one           5.127       0.65
=====================================================  ==========  ==========

The response follows the capacitance from a coupling gate to its drain, about
0.016 degrees a femtofarad. More units or wider fingers a unit add to it.

Neutralising capacitors
-----------------------

A capacitor from each coupling gate to the opposite source node (q_p to si_n,
q_n to si_p, i_n to sq_n and i_p to sq_p) cancels the gate-drain
feedthrough. Added to the schematic with units (code 15, 0.4 V, tt), 30 fF
brought the response from 1.05 to 0.74 degrees and 60 fF to 0.37. Added to
the extracted units core, 60 fF gave 0.15 degrees at code 2 and 80 fF gave
0.47 with the other sign. The core now has four drawn MIM capacitors of
6u x 6.6u (about 60 fF) over the coupling rows. With them the core bench
reads, on the extracted layout:

=========  =====  ========  =========  =========  =========  ================
Corner     Code   Vtune     k = 0      k = +0.01  k = -0.01  k response (deg)
=========  =====  ========  =========  =========  =========  ================
tt         2      0.6318    +0.161     +0.378     -0.055     0.22
slow       4      0.5678    +0.182     +0.041     +0.325     0.14
fast       5      0.5986    +0.137     +0.418     -0.144     0.28
=========  =====  ========  =========  =========  =========  ================

The fast run used a scratch copy of the coil at 0.98 nH, because with the
committed 1.0448 nH coil no code held 5.000 GHz inside 0.30 to 0.70 VDD (code
0 reached 4.986 GHz). The response is over-neutralised at tt and fast and
under-neutralised at slow, and is within 0.3 degrees at every corner.

Attempt 5: units with neutralising capacitors on the whole loop
---------------------------------------------------------------

The iq bench ran on the whole loop with the extracted core of attempt 4 and
the neutralising capacitors, 12 mismatch samples at tt (development run,
``signoff sim signoff/bohquadsampler.toml iq --corner tt --samples 12``,
extracted core, every other block from its schematic). The matching
assumption is the kit's: one length and width draw for each unit instance,
threshold and mobility scaled with each unit's area.

=========  ============  ============  ==============
Sample     k = +0.01     k = -0.01     Error (deg)
=========  ============  ============  ==============
1          +0.58         -0.04         0.58
2          -0.71         +0.10         0.71
3          -0.42         +1.49         1.49
4          -0.55         +2.53         2.53
5          +0.80         +0.81         0.81
6          +0.25         -0.05         0.25
7          +0.30         +0.64         0.64
8          -0.52         +1.17         1.17
9          -0.19         -0.26         0.26
10         +0.39         +0.35         0.39
11         -0.30         +0.43         0.43
12         +1.04         +0.23         1.04
Worst                                  2.53
Median                                 0.68
=========  ============  ============  ==============

The median fell from 2.37 to 0.68 degrees and the worst from 4.75 to 2.53, so
the row is still missed at tt, by sample 4. The offset (mean of the two signs
of k) has an rms of 0.50 degrees over the 12 samples (mean +0.34), against
about 1.9 for the drawn core, but the response to k, half the difference
between the two signs, ranges from -1.54 to +0.41 degrees between samples
(mean -0.28), where the core bench reads +0.22 without mismatch. The samples' tank mismatch
changes the core's sensitivity to the coil coupling, so that the
neutralisation tuned without mismatch leaves up to 1.5 degrees in a sample.
A sample took 248 to 327 CPU seconds (530 for the first, which also runs the
checks without mismatch), against 118 to 142 in CI before, on a machine
shared by other runs. Without mismatch the iq bench read -0.06, +0.51 and +0.22 degrees for
k = +0.01, -0.01 and 0 (development run, ``--samples 0``, 327 CPU seconds),
where the drawn core had read -1.05, +0.99 and 0.04. The slow and fast
corners were not run on the whole loop.

For the kit's most pessimistic reading the same 12 samples were run on a
scratch copy of the extracted netlist with the units of each device merged
back into one instance (development run). They read 1.91, 0.75, 2.99, 2.63,
2.99, 0.68, 1.66, 0.61, 2.39, 3.77, 1.11 and 0.71 degrees, a worst of 3.77
and a median of 1.78, at 134 to 284 CPU seconds a sample.

The band fell with the units and the capacitors. The qvco bench at tt
(development run, extracted core, coil at 1.0448 nH) read 4.671 to 5.080 GHz,
so range_low has 229 MHz of margin and range_high misses by 20 MHz, with a
band ratio of 1.088 (1.095 before), a code overlap of 68.0 %, a largest bank
step of 25.2 MHz, Kvco of 145 to 172 MHz/V at 0.30 to 0.70 VDD and a core
current of 12.56 mA. A smaller coil re-centres the band.

The planted fault that widens the Q tank's metal5 p bus still applies to the
layout script, and on a patched copy the core bench read 5.49 degrees at tt
(k = 0: 5.34), so the row still catches it.

Attempt 6: units with the varactor wells and the coil re-centred
----------------------------------------------------------------

The core of attempt 5 was merged with the varactor sections in isolated
p-wells, and the coil was re-centred from 1.0448 to 0.9667 nH, so that code 9
holds 5.000 GHz at tt where code 2 had held it. At that point the core bench
(development runs, extracted layout, no mismatch) reads a response to
k = +/-0.01 of 0.99, 1.25 and 0.04 degrees at tt, slow and fast, against
0.22, 0.14 and 0.28 at code 2 and 4 with the longer coil. The neutralising
capacitors were sized for the tank of the longer coil, where the bank's
MIM is mostly off; with more bank capacitance switched in, the coupling
path's phase against the tank moves, and the cancellation no longer holds.
The 0.5-degree target for the response is therefore met only with the
longer coil, which misses range_high by 20 MHz. The iq bench at tt on this
core read 0.82 and 1.99 degrees on samples 1 and 2 (development run, one
draw for each unit instance). Sizing the neutralising capacitors at the
re-centred lock codes, or trimming them with the bank code, was not tried.

Attempt 7: neutralisation sized at the lock codes
-------------------------------------------------

The neutralising capacitors of attempt 6 were re-sized with the coil at
0.9667 nH, where the hold codes are 9, 11 and 6 at tt, slow and fast. The core
bench ran on the extracted core at every corner with four MIM widths at a
length of 6.6 um (development runs, ``signoff sim signoff/qvco_core.toml core``,
no mismatch). The table gives the signed response, half of the k = -0.01
reading minus the k = +0.01 reading, with the code the bench held.

============  ================  ================  ================
MIM           tt                slow              fast
============  ================  ================  ================
6u, 60 fF     +0.99 (code 9)    +1.25 (code 11)   -0.04 (code 6)
9u, 90 fF     +0.35 (code 8)    +0.61 (code 10)   -0.53 (code 5)
9.3u, 93 fF   +0.26 (code 8)    +0.52 (code 10)   -0.46 (code 4)
9.5u, 95 fF   +0.20 (code 8)    +0.75 (code 9)    -0.50 (code 4)
12u, 120 fF   -0.32 (code 7)    +0.24 (code 8)    -0.88 (code 3)
============  ================  ================  ================

The response falls by about 0.02 deg a femtofarad at every corner, but slow
and fast stay about 1.0 deg apart, so no single size brings all three under
0.5 deg. The spread is not the bank code alone. At tt, held at fast's point
(code 4, 0.5673 V) the 93 fF core reads +0.06 deg, and at slow's point (code
10, 0.6606 V) +0.32 deg, against -0.46 and +0.52 deg at those corners. The
corner's devices therefore set about 0.5 deg of the difference at fast and
0.2 deg at slow, and the split between bank and varactor moves the response
by about 0.25 deg at one corner (95 fF at slow held code 9 at 0.51 V and read
0.75 deg, where 93 fF held code 10 at 0.66 V and read 0.52). The core keeps
9.3u x 6.6u, about 93 fF, the size with the smallest worst corner, and the
target of 0.5 deg is missed by 0.02 deg at slow.

The larger capacitors lowered the band by about one code. The qvco bench
(development runs, extracted layout, coil at 0.9667 nH) read 4.838 to 5.286
GHz at slow and 4.764 to 5.122 GHz at fast, so the coil was re-centred to
0.9587 nH, which balances the margins at 0.86 % at the two ends.

Attempt 8: the tail current and its spread
------------------------------------------

The 12 samples of attempt 7 at tt (iq bench, development run, extracted
core with 93 fF and the 0.9587 nH coil, one draw for each unit instance) read
a worst of 2.81 deg and a median of 1.41. Their offset, the mean of the two
signs of k, stays within 0.8 deg, but their response to k ranges from 0.0 to
2.6 deg. Sample 4, the worst, was run again with parts of the mismatch
switched off (the kit's ``mm_ok = 0`` on the other devices, or its corner
libraries without mismatch):

==========================================  ==========  ==========
Mismatch in (sample 4, tt)                  k = +0.01   k = -0.01
==========================================  ==========  ==========
Every device                                -2.30       +2.81
MOS devices only                            -2.60       +3.66
Capacitors only                             -0.66       +1.19
Resistors only                              -0.70       +1.24
The core's MOS devices only                 -1.50       +0.25
Every MOS device outside the core           -2.94       +3.26
The divide-by-2 cells only                  -0.59       +1.18
The I/Q buffers only                        -0.39       +1.43
The bias block only                         -2.76       +3.41
==========================================  ==========  ==========

The bias block's mismatch sets the large response. It moves the tail
current, and the core's response to k is steep in the tail current. The
core bench at tt with the bias stand-in's current scaled (93 fF,
development runs) read a signed response of +2.13, +0.26, -0.23, -0.47,
-0.82, -1.08 and -1.31 deg at 0.90, 1.00, 1.05, 1.10, 1.15, 1.20 and 1.30
times the current, so the slope is about 0.2 deg a percent just below the
design current and a fifth of that above 1.15 times. Moving vvar by 0.02
VDD changed the response by 0.02 deg. An operating-point run of the bias
block over 30 seeds put the tail current's spread at 4.98 % (one sigma),
4.2 % of it from the threshold mismatch of the beta multiplier's 2u/1u
devices and 2.5 % from the 2u/0.5u diode.

The bias block's beta multiplier and its pmos mirrors were made 8u/4u
(sixteen times the area at the same W/L), and the tail's diode four 2u
fingers of 0.5u fed with 24 times the core current, about 235 uA at tt. In
operating points of the bias block driving a replica of the tail at a drain
voltage equal to its gate voltage, the tail current rose from 11.96 to
14.07 mA at tt and its spread fell to 1.71 % (30 seeds). In the qvco bench
(development runs, extracted layout) the core current rose from 12.60 to
14.26 mA at tt, 13.47 to 16.22 mA at slow and 12.75 to 13.62 mA at fast,
with the 20 fF capacitors chosen below and the 0.9587 nH coil. The longer devices also move the
bias with temperature: the divider and buffer lines read 48.9, 59.2 and
44.6 uA at tt, slow and fast, against 49.8, 56.3 and 48.3 before.

At the higher current the response no longer changes sign between the
corners, and the neutralisation was sized again (core bench, extracted
layout, development runs, signed response in deg):

============  ===============  ===============  ===============
MIM           tt               slow             fast
============  ===============  ===============  ===============
6u x 2.2u     +0.05 (code 11)  +0.03 (code 12)  -0.13 (code 8)
6u x 3.3u     +0.02 (code 10)  -0.14 (code 12)  -0.31 (code 8)
4.5u x 6.6u   -0.28 (code 10)  -0.24 (code 11)  -0.47 (code 7)
6u x 6.6u     -0.39 (code 9)   -0.50 (code 11)  -0.61 (code 6)
7.5u x 6.6u   -0.70 (code 9)   -0.61 (code 10)  -0.86 (code 6)
9.3u x 6.6u   -0.88 (code 8)   -0.75 (code 9)   -1.04 (code 5)
============  ===============  ===============  ===============

The core takes 6u x 2.2u, about 20 fF. The smaller capacitors and the
higher current raised the band, so the coil was re-centred from 0.9587 to
0.9790 nH, where the qvco bench reads 4.825 to 5.244, 4.856 to 5.309 and
4.778 to 5.146 GHz at tt, slow and fast, 0.90 % of margin at both ends, and
a core current of 14.25, 16.20 and 13.61 mA (development runs, extracted
layout). At the lock codes of that coil (9, 10 and 5) the core bench reads a
response to k of 0.15, 0.15 and 0.24 deg at tt, slow and fast (development
runs, extracted layout).

The bank plates were then lengthened by 5 % for range margin and the coil
set to 0.9741 nH (qvco_core design failures, "Range margin, attempt 4"). At
its lock codes (9, 10 and 6) the core bench reads a response to k of 0.13,
0.13 and 0.32 deg at tt, slow and fast, and the iq bench (development runs,
12 samples, one draw for each unit instance) reads a worst of 1.86, 1.69 and
1.96 deg and medians of 0.65, 0.63 and 0.77 deg, which meets the row at
every corner. Sample 12 is the worst at each corner.
