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
