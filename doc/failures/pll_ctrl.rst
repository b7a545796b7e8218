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

Generated from an earlier extracted core's tt table (coil 1.0594 nH), three
cases failed, ``dead_pump`` and its two delay variants. The output read -2.06
to 18.00 MHz off instead of staying between 17 and 19 MHz. The case solved its
leak target once, for the code in use when the loop first closed, and a later
search moved the bank, so the old target left the output a bank step away from
18 MHz. The case now solves the target again each time the loop closes, for
the code that the search has just chosen. On the three tables of the CI run of
commit 5830834 no search in the case moves the bank (codes 8, 10 and 5), and
the case passes on each of them with every delay.

Re-search on a returning div_clk
--------------------------------

With the slow table, ``hold_lock`` failed (2 of 11 checks) on the RTL as it
stood. The case stops ``div_clk`` 2 us after each lock and lets it return 2 us
after the loop opens, which falls inside the first search window. That window
counted 779 instead of about 1035, so the successive approximation cleared the
top bit, ended on codes 7 and 8 (both above 5 GHz at slow, where the lock code
is 10) and set ``search_fail`` after the first drop-out. At tt and fast the
short count did no harm, because a cleared top bit still reaches their lock
codes (8 through the pair of 7 and 8, and 5). The first window of a search
after a count timeout in lock is now a probe at the current code whose count
is discarded, and ``hold_lock`` passes on all three tables.

Loop left open by drop-outs far apart
-------------------------------------

The retry count was cleared only by reset and by a restart. The new
``hold_lock_spaced`` case, four ``div_clk`` drop-outs each after more than 100
us of held lock, failed on that RTL at tt and fast (10 of 44 checks) and at
slow (3 of 14, after the failure above). At tt and fast the fourth drop-out
set ``search_fail`` and left the loop open with the pump off. The count is now
cleared after 58 lock windows of held lock (100.2 us), and the case ends
locked on all three tables, while ``hold_lock`` still stops at its fourth
drop-out.

First trial settled for 463 logic cycles
----------------------------------------

The cold-start cases declared lock 55.5 to 57.2 us after reset, against
47.5 us in the model. OSC left ``wait_count`` at 64 when it handed over to
TRIAL, and TRIAL counts up to 15, so the first trial after power-up waited
through the 9-bit wrap, 463 logic cycles (5.9 us) in place of 16. The
searches after a loss of the reference or a failed closure entered TRIAL
with the count at zero and were not affected. OSC now clears the count as it
leaves, and cold-start lock comes 51.5 us after reset on all three tables.

Drift case lost lock on the slow corner's loop
----------------------------------------------

Once the plant took R1, C1 and the pump current of each corner, the drift
case failed on the slow table with the pulse check at 0.27 ns (14 of 26
checks). The quick steps ramped the oscillator by 25 MHz/us from lock to
the first step and on, and the slow loop (C1 22 pF, 203 uA) tracked that
ramp with a lag that made the PFD pulses 0.28 to 0.29 ns wide, past the
threshold, and lock dropped once the ramp of the steps up ran outside a
hold-off. The
ramp now runs at 10 MHz/us, the rate of the slow drift, up to the first
step, then at 25 MHz/us only until the comparator has tripped again inside
the hold-off, and it holds there. The case passes on all three tables with
every delay.
