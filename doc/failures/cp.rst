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
