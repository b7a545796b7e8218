Window comparator design failures
=================================

Upper comparator hysteresis too small
-------------------------------------

The first version shorted a resistor next to the upper threshold tap with a PMOS switch driven from the second-stage output. The tap moved by 14.6 mV, but the trip points were only 6 to 8 mV apart, and widening the switch made it worse. The switch began to conduct while the second stage was still in its linear region, so the threshold moved before the comparator had decided and the loop gain, not the ladder, set the hysteresis. The hysteresis resistor of comp_hi was moved to the foot of the ladder and is now shorted by an NMOS switch driven from comp_hi itself, as the lower comparator already was. Both comparators now show 13 to 15 mV in the vtcomp testbench.
