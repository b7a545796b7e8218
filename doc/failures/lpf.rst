Loop filter design failures
===========================

Draft values off the loop design
--------------------------------

The first draft had C1 as one 70 um square plate (7.4 pF), no C2, and R1 at l=60u (15.58 kohm by the rppd formula). The zero sat near 1.4 MHz and the pole was missing. C1 is now two 65.3 um plates (12.8 pF), C2 a 23.04 um plate (0.80 pF) and R1 l=59.7u (15.50 kohm). The AC run now shows a phase of -48.6 degrees at 0.8 MHz and -47.0 degrees at 12.8 MHz, with 13.6 pF in total.
