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
