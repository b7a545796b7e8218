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

