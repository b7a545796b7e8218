qvco range bench failures
=========================

Open node on the bias wire loads
--------------------------------

The first deck with the real loads placed the bias wire loads (``wires_bias``)
with the comparator bias line left open. That node had only a capacitor on it,
so the operating point was NaN on every node and no point ran. The comparator
bias line is tied to ground in this bench, because the comparators are not in
it.

No operating point at the fast corner
-------------------------------------

With rst_b of the divide-by-16 tied to vdd, the operating point failed at the
fast corner after gmin and source stepping, with NaN on every node. At tt it
converged, but only after about 2850 iterations, against about 300 once the
reset is held. The deck now holds rst_b low through the operating point and
releases it at 0.5 ns, as the divider bench and the loop do, so every stage
starts from a defined state.

Twenty CPU minutes a corner
---------------------------

The first range deck kicked the I tank with 0.1 V on each side and timed 20
cycles after 6 ns, 11 ns a point. A tank .ic also drives a DC current through
the coil during the operating point (0.2 V over about 3.7 ohm), which is twice
the peak current of the settled oscillation, so the amplitude started far too
high. The coupling capacitors of the varactors started with the wrong charge
as well and relaxed over about 3 ns. The deck now sets 0.05 V on each side of
the I tank, which gives the settled coil current, and the matching offset on
the varactor gates. The frequency is then within 2 MHz of its 10 ns value
after 1.2 ns, and four periods are timed from there, so a point takes 2.35 ns.
Kvco comes from two more points at the holding code (0.40 and 0.60 VDD) and
three-point differences, not from separate pairs. A corner takes 330 to
400 CPU seconds.

Frequency still creeping after the window
-----------------------------------------

In a 15 ns run of one point the frequency rose by a further 6 MHz (0.1%)
after the timing window, while nbias_vco fell by 4 mV. The tail's drain
ripple reaches the bias line through the tail's gate-drain capacitance and is
rectified by the bias diode, and the line recovers with a time constant of
about 10 ns. Every point reads low by about the same amount, so steps,
overlap and Kvco are not affected, but fmin and fmax read about 0.1% low. The
coil was centred with that in mind.

Slow and fast runs at room temperature
--------------------------------------

The deck first kept its own ``.param vdd=1.2 coil_q=11`` and ``.temp 27``
lines for hand runs. signoff drops a deck's model lines and restates vdd and
coil_q after the deck, but the deck's ``.temp`` came after the header's, so
the slow run simulated the ss models at 1.14 V and 27 C. It read a
42.2 MHz step and a 10.0 mA core current where the hand copy of the deck at
the real slow corner read 36.9 MHz and 13.2 mA. The deck
now sets no corner value at all, and a hand run passes the header that
``bohquadsampler.spice`` writes for the corner after the deck on the ngspice
command line.
