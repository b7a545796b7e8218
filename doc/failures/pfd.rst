PFD design failures
===================

Reset pulse too wide
--------------------

The first cut built the reset as a NOR of the two internal set nodes followed by two minimum inverters. At tt the UP and DN overlap at zero phase error was 272 ps, above the 200 ps limit that keeps the reference spur down. The two inverters were removed, which brought the overlap to 164 ps but caused the next failure.

Runt pulse on the lagging side
------------------------------

With the NOR fed straight from the set nodes, the reset fired before the lagging flip-flop had finished switching, so its output was a partial pulse whose width shrank as the phase error grew. The transfer stayed monotonic but its slope was 2.6 near zero and 1.2 at 500 ps (net widths of -45, 9 and 61 ps at -20, 0 and +20 ps). The reset is now the NOR of up_b and dn_b, the final outputs, so it is asserted only once both outputs have switched fully. The output drivers took the place of the delay inverters and the overlap was trimmed to 168 ps by sizing the drivers and the NOR.

Start-up at the metastable op point
-----------------------------------

The reset loop has a DC solution with every internal node near mid-rail. ngspice found it from a cold start, and the flip-flops then left the first reference cycle with DN set, which corrupted the next phase comparison in pfd.sp. The testbench sets both set nodes high with a nodeset. A loop run that starts the PFD from its own op point can show one wrong correction in the first reference cycle unless it does the same.

Complement skew
---------------

The up_b and dn_b path (two inverters) and the up and dn path (pass gate and one inverter) differed by 29 ps at first, and by -23 ps after the complement inverter was enlarged for the reset. The pass gate was resized to 0.8 um and 1.6 um, which gives a skew within 1 ps at tt.
