Loop filter design failures
===========================

Draft values off the loop design
--------------------------------

The first draft had C1 as one 70 um square plate (7.4 pF), no C2, and R1 at l=60u (15.58 kohm by the rppd formula). The zero sat near 1.4 MHz and the pole was missing. C1 is now two 65.3 um plates (12.8 pF), C2 a 23.04 um plate (0.80 pF) and R1 l=59.7u (15.50 kohm). The AC run now shows a phase of -48.6 degrees at 0.8 MHz and -47.0 degrees at 12.8 MHz, with 13.6 pF in total.

Phase margin lost to the varactors on vtune
-------------------------------------------

C2 was sized as 0.80 pF on its own, but the varactors put 0.5 to 1.2 pF more on vtune (measured at the core's
vtune port at tt over 0.30 to 0.70 VDD), so the filter's upper pole fell to 6 to 8 MHz. The model bench at tt
(schematic, run by hand in ``build/runs/model``) gave a least phase margin of 49.3 degrees at Kvco
148 MHz/V and 2.0 pF, below the specification's 50 degrees, with the bandwidth at 3.32 to 4.75 MHz. The
varactors now set most of C2. The plate was cut to 0.1 pF, C1 raised to 20 pF (three 6.67 pF plates) and R1
to 16 kohm (l=61.9u on the same rppd width as the pump's reference), which puts the zero at 0.5 MHz. The AC
fit at tt gives R1 16.03 kohm, C1 20.00 pF and 0.17 pF on vtune besides the varactors.

C1 above 25 pF slows the drift recovery
---------------------------------------

A larger C1 bought more margin (64 degrees with 32 pF and R1 16.5 kohm) but put the zero near 0.3 MHz. The
time model, run by hand over the tt lock points of the first model run, then left 4.9 to 6.5 ps of phase
error 2 us after a 30 MHz drift step, against the specification's 5 ps. C1 was held at 20 pF, where the same
step leaves 0.1 to 0.2 ps.
