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

Slow rising edge on up and dn
-----------------------------

The true outputs rise in about 70 ps at tt and 97 ps at slow, against 36 ps and 51 ps on the falling up_b and dn_b. The pass gate hands on the flip-flop's own set edge, which follows the input clock, while the complement path regenerates it through two inverters. A wider pass gate and set stack (Mu5, Mu6 and Mu9, Mu10 doubled) only brought the rise to 61 ps and moved up 24 ps ahead of up_b, so the PFD keeps its sizes and the pump's cross-coupled drivers take up the difference in edge rate.

Reset stack loaded up_b and dn_b unequally
------------------------------------------

In the reset NOR, up_b drove the top device of the series pull-up and dn_b the bottom one, so the two outputs saw different Miller loads. At slow the dn path switched 1.2 ps later than the up path and the pump's switches turned off 2.7 ps apart. The pull-up is now two 2 um stacks in opposite order (MR1, MR2 and MR5, MR6), and the two paths match within 0.1 ps at tt and slow.

Offset from unequal input edges
-------------------------------

Each flip-flop switches later on a slower input edge, so the PFD turns a difference in edge rate between ref and div into phase offset. With ideal ramps of 110 ps on ref and 80 ps on div (0 to 100%, 50% points aligned, 0.43 VDD, tt), the charge a cycle into the pump moved from -0.20 fC to -2.23 fC, about 0.3 ps of offset for each picosecond of difference. Input inverters in the PFD did not help (-2.17 fC), because they have the same dependence. In the pump bench, ref_clk from the reference buffer rose in 93 ps (10 to 90%) against 81 ps on div_clk from a kit buffer like the divider's output stage. The reference buffer's last two stages were doubled in width (4u/2u and 2u/1u), which brings ref_clk to 73 ps, and the static phase offset at tt to -2.4 ps. The offset now depends on the divider's output edge staying within about 10 ps of ref_clk's.

Reset from the set nodes at the present sizes
---------------------------------------------

The reset NOR fed from yu and yd, with every other device at its present size, is kept as a planted circuit fault. In pfd.sp at tt (schematic) the reset width then falls from 166 ps to 78 ps. With pulses this short the charge a cycle at +10 and -10 ps of phase error falls from 2.01 and -2.32 fC to 0.0004 and -0.04 fC (pfd.sp with its phase errors changed), which is a dead zone. Outside it the gain is higher than with the full reset, at 21.9 fC for +50 ps against 9.5 fC. At -500 ps the charge of the fourth cycle has the wrong sign (+210 fC). In the settling run (schematic, behavioural oscillator and dividers) the loop stalls at the edge of the dead zone, and lock_error_ps reads 25.45 at tt, 33.81 at slow and 22.78 at fast against the specification's 20 ps. The reset must therefore stay on up_b and dn_b.
