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

Over its CPU line in CI
-----------------------

The deck took 413 to 460 wall seconds a corner in the CI run of fa5390f,
against a line of 300. Each of the 52 points costs a reset, an operating
point with gmin stepping and a transient of 2.35 ns at 1.8 ps. In a
development run at tt the transient took about 83 % of a point, nearly all
of it in device evaluation at about three Newton iterations a time point, so
a looser reltol (2e-3 and 5e-3) removed under 3 % of the iterations and was
dropped. Two changes now shorten the transient. Each point's step gives 100
steps a cycle at the frequency of the code before it at the same vtune,
which is higher, in place of 100 steps at 5.55 GHz for every point. The
period is timed over the two periods from the second to the fourth rising
crossing after 1.2 ns, and the run stops 4.1 cycles after 1.2 ns. In
development runs of ``signoff sim`` at tt on the extracted core the deck
took 628 CPU seconds against 816 before, with every point within 0.30 MHz
of its earlier value (trap reads 0.2 to 0.3 MHz lower at the longer step).

Operating point lost without a reset
------------------------------------

Setting the bank and vtune sources with ``alter`` in place of
``alterparam`` and ``reset`` would save the 0.9 s of parsing at every point.
In a development run at tt the first point read as before, but the second
(code 0 at 0.50 VDD) read 5.134 GHz against 5.214 GHz: its operating point
came out with the q divider's mirror at 0.488 V in place of 0.601 V and the
supply current reversed. The deck keeps the reset before every point.

Short window read low at code 15
--------------------------------

Two periods from the first rising crossing after 1.2 ns, in place of four,
read 0.61 MHz low at code 15 and 0.30 VDD and 0.29 MHz low at code 0 and
0.30 VDD (development run at tt, extracted core), because the frequency is
still falling through the window. Two periods from the second crossing to
the fourth are centred where the four were and read within 0.12 MHz of them
at codes 0 and 15, so the deck times those.
