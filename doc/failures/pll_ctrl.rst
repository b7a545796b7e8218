Control logic failures
======================

Core reset sampled as data
--------------------------

The first RTL set ``bias_en`` and the bank from the sequencer's state only
when the core reset was released, which used ``ref_lost`` both as an
asynchronous reset and as synchronous data. Verilator's lint reported it
(SYNCASYNCNET), because a reset net that is also sampled has no clean timing
at its release. The sequencer's reset state already excludes the cases that
the term guarded, so the term was removed and the registers follow the state
alone.

Lock dropped at every drift step at the fast corner
---------------------------------------------------

With the delay line of the pulse check set to its fast-corner delay
(0.36 ns), the drift case lost lock at the first bank step and never
tracked. A drift step changes the frequency by one bank step at once, and
the phase error that follows widened the PFD pulses to about 0.45 ns in
that run, past the fast threshold though well under 1 ns. A longer line
does not help, because it must stay under 1 ns at the slow corner and the
kit's delay cells spread by about 2.2 times between the corners. Windows
that overlap the 2 us hold-off after a step are now judged on the count
alone, and the cases that the pulse check bears on are run with the line at
both its corner delays.

Lock dropped under the fast ramp of the drift case
--------------------------------------------------

With the plant built from the qvco bench's tuning table and the delay line
at 0.36 ns, the drift case lost lock before its first quick step. The case
ramped the oscillator by 100 MHz/us to trip a comparator again inside the
hold-off, about 12000 times the rate of the specification's temperature
ramp, and the tracking error with the PFD's reset pulse passed 0.36 ns. The
case now ramps at 25 MHz/us, which is still faster than one code in 2 us and
trips the comparator again 1.9 us after a step. Lock holds through the case
with the line at 0.36, 0.52 and 0.80 ns.

Outputs unknown after a reset at time zero
------------------------------------------

The first reset test read 21 output bits unknown. The testbench drove
``rst_n`` low from time zero, and the reset synchronisers, which assert on
the rising edge of their hold input, never saw an edge, so their flip-flops
stayed unknown and the sequencer never left reset. This is a property of
event simulation, not of the circuit, where the reset is a level. The
testbench now starts ``rst_n`` unknown and drives it low at 1 ns, as the
reset case does with every other input unknown.

Plant locked 0.6 MHz off the target
-----------------------------------

With a 1 ps time precision the plant's divider rounded each half period to
the picosecond, about 0.016% of 3.2 ns, so the loop settled where the
rounded period was exact and the frequency read from Vtune was 0.6 MHz low.
The plant and the testbench now use a 1 fs precision, and the error at lock
reads 0.00 MHz.

Dead-pump case on the extracted core's tuning table
---------------------------------------------------

The plant table of the logic testbench (``tests/cases/plant_tuning.mem``) is
generated from the qvco bench's tuning table at tt. Generated from the
extracted core's table (coil 1.0594 nH), three cases failed, ``dead_pump`` and
its two delay variants: the output read -2.06 to 18.00 MHz off instead of
staying between 17 and 19 MHz. The case solves the leak target for the bank
in use when the loop closes, and with the new table a later search moved the
bank, which the check does not allow for. The committed table is still the
schematic's, on which all 21 cases pass; the case is to be made to solve its
leak target again after each search before the table is renewed.
