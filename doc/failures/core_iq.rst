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
