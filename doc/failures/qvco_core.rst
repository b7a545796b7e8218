qvco_core design failures
=========================

Phase error of 7 degrees from coil coupling
-------------------------------------------

The first core used the coupling ratio of the prototype in Table III of
Andreani and Wang, "On the phase-noise and phase-error performances of
multiphase LC CMOS VCOs" (s_c = 0.5, coupling devices half the width of the
switches). With k_iq = +0.01 between the coils the I-to-Q phase settled at
97 degrees, and at 104 degrees while the coil Q was still wrong (see below).
With k_iq = 0 it was 90.1 degrees, so the error came from the coils and not
from the core. The sensitivity to k falls as the coupling gets stronger
(4.8 degrees at s_c = 1, 2.7 degrees at s_c = 2, 1.1 degrees at s_c = 5). The core now uses
s_c = 5, the value simulated for the BS-QVCO in section III of the same paper,
where the error is close to the 2 arctan k of its section IV.

Coil Q of 16.5 instead of 11
----------------------------

The series resistance of each half coil was first computed from the half
inductance, which leaves out the mutual term between the halves, so the
differential Q was (1 + k_ct) times coil_q. An AC check of the coil pair
(differential impedance at 5 GHz) showed it. The resistance is now taken from
the differential inductance, and the same check reads 1.00 nH and Q = 11.0.

Band 25% high on the first sizing
---------------------------------

The first core (switches 240u, coupling 120u, 1.2 nH) ran at 6.3 GHz, because
the device capacitance was well below the hand estimate. Since the bank holds
all of the MIM, the fixed capacitance has to come from the devices, so the
coupling devices were made wide (600u, which also gives s_c = 5) and the coil
was set by simulation to 1.28 nH.

Frequency drift from the varactor bias
--------------------------------------

With 20 kohm from vvar and a 1.36 pF coupling capacitor, the varactor gates
had a time constant of about 30 ns. When the oscillation starts, the average
gate voltage moves with the nonlinear varactor charge and then relaxes at that
rate, so each point of the range sweep was still moving by tens of MHz in its
measurement window and the tuning curves read non-monotonic. The feed is now
3 kohm with a 0.94 pF coupling capacitor, and the frequency of code 0 at
0.50 VDD moves by 2.3 MHz from 8 ns to 24 ns. By hand the feed costs about 4%
of the tank Q.

Range sweep read low after the first point
------------------------------------------

In the first range deck every transient after the first one in the same
ngspice process read up to 40 MHz low, and two points came out of sequence
with their neighbours, while the same point run alone did not. The deck now
issues ``reset`` before each point and applies the bank and Vtune settings
after it. Code 0 at 0.50 VDD then reads 5.233 GHz in a sequence, as it does
alone.

Kvco peaked at mid window
-------------------------

With one varactor section on each tank node, biased at 0.90 VDD, Kvco at code
7 (tt) was 109, 229 and 133 MHz/V at 0.30, 0.50 and 0.70 VDD. The C-V step of
a single section is about 0.4 VDD wide at the tank swing, so its peak fell in
the middle of the window and the loop bandwidth followed it. Each varactor is
now two sections. The upper one (56u/0.25u) has its gate fed from vdd and
covers the top of the window, and the lower one (48u/0.25u) is fed from vlow,
which a ladder of three equal rppd segments sets to 2/3 of vvar (0.60 VDD). A
sweep of one section at gate taps from 0.60 to 1.00 VDD showed the peak moving
from 0.25 to 0.63 VDD, and the two taps were chosen from it. The range deck
reads a largest-over-smallest Kvco of 1.10 to 1.20 over the three corners.

Bank bits not binary
--------------------

The bank's bit weights ran 1 : 2.07 : 4.23 : 8.54, so the step from code 7
to 8 was 1.24 LSB and set the largest step (41.8 MHz at slow). The plates of
bits 1 to 3 were shortened so that each bit is twice the one below in
frequency, and all four plates were then lengthened by 2.5% together to widen
the band (see below).

Band too narrow for the corners
-------------------------------

After the varactor split and the 20 fF extraction allowance on each tank
node, the range deck read 4.736 to 5.282 GHz at slow and 4.613 to 5.041 GHz
at fast. The coil could centre that band for 1% of margin at both ends of
every corner only inside a 0.25% window of inductance, and the deck reads
about 0.1% low (see the range bench notes), which left almost nothing. The
cause is the MIM corner, which moves the whole bank span by 10% in opposite
directions at slow and fast. The LSB plate was lengthened by 2.5% with the
others, and the varactor sections by 8%, which raised the ratio of fast fmax
to slow fmin from 1.064 to 1.068 against the 1.062 that the margins need.
The coil was then set to 1.216 nH, and to 1.214 nH after the bank bias
change below.

Bank switches over the gate rating
----------------------------------

The range deck prints the largest terminal voltages of the tank-connected
devices. An off bank switch had its drain and source held at vdd through
20 kohm while its gate sat at vss, so the tank swing coupled through the
plate took the gate-drain voltage to 1.67 V at tt and 1.78 V at fast. The
SG13G2 process specification (section 2.1, NMOS) states VGS of at most
1.65 V for the thin-oxide devices. The bank inverters now take their supply
from vbank, a 40k + 40k divider at 0.5 VDD, so an off node rests at 0.5 VDD
and its gate-drain voltage stays under 1.40 V at every corner.

Kit cells placed by their bounding box
--------------------------------------

The layout script first placed the kit's resistor and MIM cells with a bare
``getcell``, which puts a cell's lower-left bounding-box corner at the box.
The PCells' origins sit inside their bounding boxes (0.6 um for the MIM,
0.2 and 0.61 um for the resistor), so every plate tab and resistor contact
missed its wire by that much, and the bank capacitors of row C were left
with one terminal. Cells are now placed by their origin (``getcell CELL
child 0 0``).

Stale cells reloaded by the layout script
-----------------------------------------

``load qvco_half`` reads an existing ``qvco_half.mag`` from the run folder,
so a second run of the script painted over the first one's shapes, and the
extraction merged varactor fingers of two placements into devices 0.36 um
long. The Makefile now removes the folder's ``.mag`` and ``.ext`` files before
the script runs.

Extracted fingers ran nine times slower, and merged ones lost their fringe
--------------------------------------------------------------------------

Magic's flat extraction has one transistor a finger, 972 for the core. A
tank point at tt took 153 CPU seconds on that netlist against 17.5 s on the
schematic, which would have put the loop benches far past the CI budget.
``layout/merge_fingers.py`` merges parallel fingers into one device. Its first
version kept Magic's summed junction areas and the extracted netlist's
``pre_layout=0``; the core then ran at 5.68 GHz without its wiring, against
4.95 GHz for the same fingers one by one. The kit's model divides the
fringe term ``cfrw`` by ``ng`` when ``pre_layout`` is 0, so a merged device of
100 fingers keeps a hundredth of it. Merged devices are now written as the
schematic writes them (summed width, ``ng``, the model's own junction areas and
``pre_layout`` left at 1), and read 4.975 GHz against 4.952 GHz for the
fingers one by one (tank point at tt, code 8, 0.6 V, no wiring). The merged
netlist runs a tank point in 24 CPU seconds with its wiring.

Floating resistor bodies stopped the operating point
----------------------------------------------------

Magic names the body of each rppd as a net of its own with wiring
capacitance to its neighbours but no device terminal. With those capacitors
in the netlist ngspice found a singular matrix at the operating point. The
merge step leaves out the capacitance on such nets (280 fF, nearly all of it
to vss) and says how much.

Inner nets unnamed in the extraction
------------------------------------

The qvco bench sets initial conditions on the varactor gates and reads the
terminal voltages of the bank switches and the coupling pair by their
schematic names. The first extraction named those nets by position, so the
bench stopped on an ``.ic`` syntax error. The top cell now labels every inner
net of the schematic, and the extraction carries the schematic's names.

Band 7% low after extraction
----------------------------

With the 1.214 nH coil the extracted core covered 4.512 to 4.900 GHz at tt
(qvco bench), against 4.786 to 5.305 GHz on the schematic with its 20 fF
allowance. Each tank node carries about 180 fF of wiring, 55 fF of it to the
other node of the same tank, so its differential load is near 230 fF, not
the 20 fF allowed for. The tank-bus pair in metal5 was first drawn 0.6 um
apart and coupled 15 fF between the nodes; it is now 3.5 um apart. The coil
was set to 1.0594 nH, which leaves 0.58% of margin at the low end at slow and
0.59% at the high end at fast. The 1% that the review asked for is not
reached, because the band's ratio fell from 1.108 to 1.087 at tt with the
added fixed capacitance.

Range margin, attempt 2: a larger bank
--------------------------------------

For 1% at both ends, fmax at fast must reach 5.151 GHz and fmin at slow must
stay under 4.851 GHz, a ratio of 1.0618 between them. The drawn core gave
5.130 and 4.872 GHz, a ratio of 1.0530, so in capacitance (1/f^2) the two
ends had to move 1.7% further apart. At slow the bank spans 15.8% of the
code 0 tank, and each 1% more bank capacitance adds about 0.14% to that
ratio. About 12% more bank was needed for 1%, and about 23% for 1.35%.

The extraction also left bit 0 light. At tt and 0.50 VDD the bits move 1/f^2
by 0.324, 0.741, 1.454 and 2.901 (10^-3 per GHz^2), so bit 0 gives 16% less
per micron of plate than the others, and the largest step fell where bit 0
turns off and bit 1 on (code 1 to 2, 32.3 MHz at slow).

The plates of bits 1 to 3 were lengthened by 22% (9.05, 17.79 and 35.23 um),
bit 0 to 5.12 um for a binary step, and the switch fingers from 3.5 to 4.25
um, so that each bit keeps its Q. The change was drawn in the layout script
and the kit's PCell list (DRC and LVS clean, 35972 um2 against 34764), and
the coil was re-centred to 1.0337 nH from a short run of the two end points.
Figures from the qvco bench on the extracted layout (``signoff sim`` at each
corner, in a copy of the project):

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Band (GHz)                        4.801 - 5.288 4.834 - 5.369 4.750 - 5.170
Margin, low / high end (%)        2.06 / 3.69   1.37 / 5.28   3.15 / 1.37
Least code overlap (%)            63.3          58.7          67.7
Largest bank step (MHz)           31.5          35.4          26.3
Kvco at 0.30 to 0.70 VDD (MHz/V)  155 to 168    144 to 173    146 to 163
Holding code, Vtune (VDD)         8, 0.447      10, 0.477     5, 0.496
CPU seconds                       285           314           310
================================= ============= ============= =============

The margins are 4.90 GHz over fmin and fmax over 5.10 GHz, less one. The
row's 1% is met at both ends at every corner. The largest step grows to 35.4
MHz at slow, and Kvco falls by up to 2%, because the smaller coil puts more
capacitance in the tank at 5.000 GHz. The model bench at tt reads a
bandwidth of 3.40 to 4.94 MHz and 60.8 degrees of phase margin, against 3.10
to 4.97 MHz and 60.6 degrees on an unchanged copy, because the lock points
over temperature sit further inside the window (the least Kvco at a lock
point is 134 MHz/V against 122).

Carried into the project, the change failed bandwidth_low at fast. The model
bench (``signoff sim``, fast, 662 CPU seconds) read 2.872 MHz against the
specification's 3 MHz, because the least Kvco at a lock point over
temperature fell to 103.9 MHz/V (the unchanged core gives 3.30 MHz at fast).
At slow it read 3.66 to 5.41 MHz. Raising the pump current to bring the fast
corner back over 3 MHz would take about 10%, which leaves bandwidth_high at
slow near 5.95 MHz against its 6 MHz. The larger bank was therefore taken
out again, and the range margin stays at 0.58 and 0.59%.

Varactor gate above its rating
------------------------------

The gates of the upper varactor sections are fed from vdd through 4.4 kohm
and coupled to the tank, and their bulk is the substrate. A gate swings
about vdd by 0.78 of the tank amplitude (0.427 V for 0.55 V at fast), so it
reaches 1.68 V at fast, over the 1.65 V rating. The gate cannot simply be
biased lower, because with the bulk on vss the section's C-V step lies near
Vtune = Vg - Vth, with Vth raised by Vtune itself, and the upper section
gives the Kvco at the top of the window. Three changes were tried in copies
of the project, with the qvco bench on the extracted layout.

Varactor gate to bulk, attempt 1: gates fed from vvar
-----------------------------------------------------

The first attempt moved the feeds of the upper sections from vdd to vvar
(0.90 VDD), in the schematic and in the layout (a vvar rail beside the vdd
rail, joined to the head of the ladder), with the bench's initial gate
voltage moved to match. At fast the gate reached 1.578 V and at tt 1.524 V.
The step of the upper section moved down by 0.1 VDD, so Kvco peaked in the
middle of the window and fell at its top, to 126 to 200 MHz/V at fast and
113 to 205 MHz/V at tt (ratios 1.59 and 1.82, against 1.11 and 1.09). That
fails the Kvco flatness of the design review, so the change was not taken
(``signoff sim``, 361 and 289 CPU seconds).

Varactor gate to bulk, attempt 2: an isolated p-well
----------------------------------------------------

The second attempt tied the bulk of the four upper sections to vtune, each
inside the kit's isolated p-well (isolbox, nBuLay with its n-well on vdd),
so that the gate-to-bulk voltage is the gate-to-channel voltage. It was not
drawn. The bulk terminals and four isolbox devices (13 x 8 um) were edited
into the extracted netlist, which keeps the drawn wiring, and the bench deck
was run by hand with the corner's header, its gate-to-bulk figure taken
against vtune for those sections. At fast the largest gate-to-bulk voltage
was 1.260 V, but Kvco fell to 128 to 151 MHz/V (67 MHz over the window at
code 4, against 80 MHz) and fmax to 5.116 GHz, 0.31% of margin. Without the
body effect the upper section's step is wider and lies about 0.1 VDD higher,
out of the window (335 CPU seconds).

Varactor gate to bulk, attempt 3: isolated and re-tiled
-------------------------------------------------------

The third attempt kept the isolated upper sections of the second and
re-tiled the window. vlow was moved from 0.60 to 0.65 VDD (the tap at 6.5 of
the nine ladder pieces), both sections were made 8% larger (60.5 and 51.8
um, with coupling plates of 21.61 and 19.43 um and feeds of 7.63 and 9.26
um, which keep their time constants), and the coil was set to 1.0493 nH to
hold the band. The netlist was edited and run as in the second attempt:

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Gate to bulk (V)                  1.22          1.20          1.27
Gate to channel (V)               1.21          1.19          1.25
Band (GHz)                        4.833 - 5.250 4.875 - 5.332 4.771 - 5.130
Kvco at 0.30 to 0.70 VDD (MHz/V)  153 to 167    149 to 170    154 to 161
Largest over smallest Kvco        1.090         1.144         1.044
CPU seconds                       278           309           350
================================= ============= ============= =============

Every gate stays 0.38 V under the rating, the smallest Kvco at tt is 1.1%
below the drawn core's and Kvco is flatter at slow and fast, and the ends of
the band stay within 3 MHz of the drawn core's. This attempt meets the row
on the netlist but is not drawn. Each upper section needs its nBuLay region
with an n-well ring and a p-tap on vtune, which does not fit the present
varactor row, where the upper and lower islands are 0.9 um apart. The four
isolated wells add about 0.24 pF to vtune (58 to 62 fF each at 0.3 to 0.6 V
by the kit's model), which the loop filter must count with the varactors.

Larger bank with isolated varactors
-----------------------------------

The larger bank of the range's second attempt was also run with the
varactors of the third attempt above and a coil of 1.0238 nH, on the edited
netlist in the same way:

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Band (GHz)                        4.804 - 5.289 4.837 - 5.371 4.753 - 5.170
Margin, low / high end (%)        2.00 / 3.70   1.30 / 5.31   3.08 / 1.38
Largest bank step (MHz)           31.3          35.2          26.1
Kvco at 0.30 to 0.70 VDD (MHz/V)  151 to 163    147 to 168    150 to 158
Gate to bulk (V)                  1.22          1.20          1.27
CPU seconds                       358           357           392
================================= ============= ============= =============

Together they meet both rows. The smallest Kvco at tt is then 2.7% below the
drawn core's.

Range margin, attempt 3: a smaller enlargement
----------------------------------------------

The third attempt took the smallest bank that the second attempt's figures
predict for 1%. The plates of bits 1 to 3 were lengthened by 12% (8.31, 16.33
and 32.35 um) and bit 0 to 4.75 um, half of bit 1 plus 0.6 um for the weight
that bit 0 loses in the extraction. The switch fingers went from 3.5 to 3.92
um, so that each bit keeps its Q near 30, and the coil was set to 1.0448 nH by
interpolation between the drawn core and the second attempt. The change was
drawn in the layout script, the kit's PCell list and the schematic (DRC and
LVS clean, 35426 um2). Figures from the qvco bench on the extracted layout
(``signoff sim`` at slow and fast, in a copy of the project):

================================= ============= =============
Figure                            slow          fast
================================= ============= =============
Band (GHz)                        4.850 - 5.353 4.758 - 5.152
Margin, low / high end (%)        1.03 / 4.96   2.98 / 1.02
Least code overlap (%)            62.2          70.5
Largest bank step (MHz)           32.4          24.0
Kvco at 0.30 to 0.70 VDD (MHz/V)  145 to 175    147 to 164
Holding code, Vtune (VDD)         10, 0.437     5, 0.532
CPU seconds                       354           358
================================= ============= =============

The ratio of fast fmax to slow fmin is 1.0623 against the 1.0618 needed.
A 0.1 pH step of the coil moves the two binding margins by about 0.005 points
each in opposite directions, so the coil was not re-centred. A second run of
each corner gave the same figures, and the CPU seconds are from it. The model
bench at fast (``signoff sim``, 618 CPU seconds) read a bandwidth of 3.339 to
4.339 MHz and 58.8 degrees of phase margin, with a least Kvco at a lock point
of 121.8 MHz/V, against 2.872 MHz and 103.9 MHz/V for the second attempt and
3.30 MHz for the drawn core.

This sizing meets the row's 1% at slow and fast and holds bandwidth_low at
fast. The tt corner and the model bench at slow and tt were not run.

The sizing was then carried into the project. Development runs of ``signoff
sim`` on it read a band of 4.814 to 5.271 GHz at tt (qvco bench), a bandwidth
of 3.49 to 5.03 MHz at tt and 3.15 to 5.77 MHz at slow (model bench), a
settle_lock of 15.67 ps at slow (settle bench) and a core I/Q error of 0.91
degrees at slow (core bench). The CI run gives the figures of record.

Varactor gate to bulk, attempt 4: the third attempt drawn
---------------------------------------------------------

The third attempt was drawn in the layout script and the schematic. Each
upper section sits in an isolated p-well of its own: an nBuLay region of
11.72 by 8.27 um, an n-well ring over its edge with an n-tap and metal1 ring
tied up to the vdd rail in metal2, and a p-tap row on vtune above the
fingers, inside the ring. The fingers are 4.32 um wide (60.48 and 51.84 um for
the upper and lower sections), the coupling plates 21.61 and 19.43 um and the
feeds 7.63 and 9.26 um. The ladder's third piece is drawn as two stacked
halves of 63.81 and 62.69 um with vlow at their joint, which puts vlow at
6.5 / 9 of vvar (0.65 VDD). The lower sections were moved 1 um or more clear
of the nBuLay, the varactor row grew by 3.1 um and the capacitor rows by 1.5
um, so the core went from 35426 to 36210 um2. DRC and LVS are clean (``signoff run signoff/qvco_core.toml
--only drc,lvs,pex``) and the extraction gives the upper sections their bulk
on vtune. The coil was left at 1.0448 nH. Figures from the qvco bench on the
extracted layout (development runs of ``signoff sim``, no mismatch):

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Band (GHz)                        4.790 - 5.243 4.827 - 5.324 4.736 - 5.125
Margin, low / high end (%)        2.29 / 2.80   1.51 / 4.40   3.47 / 0.49
Least code overlap (%)            66.3          62.0          70.3
Largest bank step (MHz)           28.8          32.2          23.9
Kvco at 0.30 to 0.70 VDD (MHz/V)  152 to 166    147 to 168    152 to 159
Largest over smallest Kvco        1.093         1.145         1.049
Holding code, Vtune (VDD)         8, 0.562      10, 0.562     4, 0.538
Upper sections, gate to bulk (V)  1.22          1.20          1.26
Lower sections, gate to bulk (V)  1.24          1.21          1.28
CPU seconds                       440           459           462
================================= ============= ============= =============

A second run of each corner on the extraction with the wells' junctions
(below) gave the same figures, since vtune and vdd are held by sources in this
bench. Every varactor section stays 0.37 V or more under the 1.65 V rating, as
the third attempt's edited netlist gave. The band fell by about 0.5% at every
corner against the drawn core, because the sections and their coupling
plates are 8% larger, so the high end at fast keeps only 0.49% of margin. Fast fmax over slow fmin is 1.0617 against the 1.0618 that
1% at both ends needs, so a re-centred coil gives close to 1% at both ends
and no more.

The bench now prints the gate-to-bulk voltage of every tank-connected
transistor of both tanks. The tank nodes reach 1.73, 1.69 and 1.80 V against
vss at tt, slow and fast, and that is the gate-to-bulk voltage of the switch
and coupling pairs and of the divider and buffer inputs. Their channels are
inverted whenever their gates are that high, and their gate-to-source and
gate-to-drain voltages stay at or under 1.42 V, but the gate-to-bulk figure
is over the rating and is not mended.

Isolated wells and the sign-off LVS
-----------------------------------

The kit's isolbox was first placed in the schematic over each well, so that
the junction between the isolated p-well and its nBuLay would be simulated.
The sign-off LVS then extracts the core with the kit's KLayout deck and stops
on the schematic with "XD1 uses isolbox, which is neither a defined
subcircuit nor a device of the kit", whatever the instance's prefix. Magic's
extraction, which the LVS uses otherwise, takes the p-well as part of vtune
and the nBuLay and its ring as part of vdd, with no device between them, and
the check of the project's own extraction refuses an isolbox that the
schematic lacks. Neither netlist can therefore hold the isolbox.

The junction is instead added to the merged extraction as one fixed
capacitor a well between vtune and vdd (``layout/well_junctions.py``), from
the p-well's area and edge that the layout script lists and the area and edge
terms of the kit's isolbox model at a reverse bias of 0.6 V, vdd less vtune
at mid window at tt. That gives 67.0 fF a well and 268 fF in all. An AC run of
the kit's isolbox of the same size at tt read 71.7, 67.0 and 63.3 fF at 0.36,
0.6 and 0.84 V of reverse bias, so the fixed value is within 7% over the
window. The model bench's AC run at the vtune port counts it in C2.

The change moves the capacitance at the vtune port. An AC run of the vtune
port at tt and 27 C (code 8, the tank's lumped loads, as the model bench runs
it) read 1.24, 1.10, 1.05, 0.91 and 0.62 pF at 0.30, 0.40, 0.50, 0.60 and
0.70 VDD on the drawn core before the change, and 1.57, 1.35, 1.29, 1.23 and
1.08 pF after it. The wells give 0.27 pF of the difference; the rest, 0.07 to
0.19 pF at the ends of the window and about zero in its middle, comes from
the upper sections' bulk on vtune and the larger sections. The model bench
counts the port's capacitance in C2, and it meets the loop's rows at every
corner with the filter unchanged (development runs of ``signoff sim``, no
mismatch):

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Closed-loop bandwidth (MHz)       3.55 to 5.08  3.32 to 5.30  3.31 to 4.46
Least phase margin (deg)          57.1          56.6          56.0
Kvco at the lock points (MHz/V)   140 to 205    141 to 227    120 to 165
Vtune port, -40 to 125 C (pF)     1.01 to 1.61  0.88 to 1.50  1.18 to 1.69
Phase error 2 us after a drift    0.17          1.07          0.01
step (ps)
CPU seconds                       718           676           758
================================= ============= ============= =============

The phase margin falls by about 3 to 5 degrees against the CI run of the
drawn core (60.8, 61.2 and 58.8 degrees), because C2 grows against C1, and
the bandwidth stays inside 3 to 6 MHz, so the filter was not resized.

The core bench on the same extraction (development runs of ``signoff sim
signoff/qvco_core.toml core``, no mismatch) reads a core I/Q error of 0.93,
1.11 and 0.17 degrees at tt, slow and fast, against 0.69, 0.91 and 0.31 for
the drawn core in CI, inside the row's 2.0 degrees (88, 77 and 75 CPU
seconds).

Neutralising MIM under the TopMetal1 width rule
-----------------------------------------------

The neutralising MIM was first resized to 6u x 2.2u for about 20 fF. The
sign-off DRC of the core then failed TM1.a (TopMetal1 at least 1.64 um wide)
at all four capacitors, because the kit's MIM PCell draws its TopMetal1 plate
0.47 um inside the MIM on each side, 1.26 um wide at a 2.2 um plate. The
capacitors were drawn as 5.1u x 2.6u, the same area, whose TopMetal1 is
1.66 um wide. DRC and LVS pass, and the core bench's response to k moved by
at most 0.003 deg (development runs at tt, slow and fast).

Range margin, attempt 4: longer bank plates
-------------------------------------------

With the bias block's higher tail current and the 20 fF neutralising MIM,
and the coil re-centred to 0.9790 nH, the qvco bench (development runs,
extracted layout) read 4.825 to 5.244, 4.856 to 5.309 and 4.778 to 5.146
GHz at tt, slow and fast, so the ratio of the fast corner's top to the slow
corner's bottom was 1.0597, where 1 % at both ends needs 1.0618. Every bank
plate was lengthened by 5 % (bits 1 to 3 to 8.73, 17.15 and 33.97 um, bit 0
to 4.97 um, half of bit 1 plus 0.6 um), which took the ratio to 1.0639 at
the same coil. The coil was then re-centred to 0.9741 nH:

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Band, Vtune 0.30 to 0.70 VDD      4.816 - 5.254 4.846 - 5.319 4.772 - 5.156
(GHz)
Margin at the band's ends (%)                   1.10 (low)    1.10 (high)
Largest bank step (MHz)           27.8          30.5          23.5
Least code overlap (%)            64.8          59.6          69.2
Lock code at 5.000 GHz            8             10            5
Core current (mA)                 14.25         16.20         13.61
================================= ============= ============= =============

The figures are from development runs of the qvco bench on the extracted
core (``signoff sim``, no mismatch).
