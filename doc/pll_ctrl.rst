Control logic (pll_ctrl)
========================

pll_ctrl is the synthesisable SystemVerilog controller of the loop, in
``rtl/``. It runs on the logic clock, ``ref_clk`` divided by two
(78.125 MHz), which is brought out as ``logic_clk``. It holds the start-up
sequencer, the bank search, lock detection, drift tracking and the register
block. Frequency counting and the reference watchdog run on ``div_clk``,
because the logic clock stops with the reference.

================================ ==============================================
File                             Contents
================================ ==============================================
``pll_ctrl.sv``                  clock divider, resets, sequencer, registers
``pll_ctrl_counter.sv``          count window, ``div_clk`` counter, handshake
``pll_ctrl_watchdog.sv``         reference watchdog on ``div_clk``
``pll_ctrl_pulse_check.sv``      UP and DN pulse width check
``pll_ctrl_delay.sv``            delay line of the pulse check
``pll_ctrl_sync.sv``             two-flop synchroniser
``pll_ctrl_reset_sync.sv``       reset synchroniser, asynchronous assertion
================================ ==============================================

A Yosys ``synth`` of the RTL (generic gates, not mapped to the kit) gives
1182 cells, of which 187 are flip-flops and 4 are kit delay cells (logic
bench, ``synth_cells``, in the run given under Testbench).

Ports
-----

============== ===== ===== ==========================================================
Port           Dir   Width Meaning
============== ===== ===== ==========================================================
ref_clk        in    1     reference from ``refbuf``, 156.25 MHz
div_clk        in    1     divided oscillator, asynchronous to the logic clock
rst_n          in    1     asynchronous reset, low active
comp_hi        in    1     Vtune above 0.70 VDD, asynchronous
comp_lo        in    1     Vtune below 0.30 VDD, asynchronous
up, dn         in    1     PFD outputs, for the pulse width check
reg_addr       in    4     register address
reg_wdata      in    8     register write data
reg_we         in    1     register write strobe
reg_rdata      out   8     register read data, one logic clock after the address
logic_clk      out   1     the logic clock, which times the register port
bank           out   4     bank code, 0 is the highest frequency
cp_trim        out   2     pump current trim, from the TRIM register
bias_en        out   1     bias enable
vco_en         out   1     oscillator enable, releases the divide-by-16 reset
cp_en          out   1     pump enable
preset         out   1     parks Vtune at vmid
locked         out   1     lock declared
search_fail    out   1     the last search found no code, or a count timed out in the
                           search, or a fourth count timeout in lock without held lock
                           between them
ref_lost       out   1     no reference since reset, or the watchdog has fired
============== ===== ===== ==========================================================

Every output comes straight from a flip-flop. The reference buffer's enable
is a chip pin (``ref_en`` on the analog top) and never an output of pll_ctrl,
because a reference buffer held off by the logic would stop the clock that
must turn it on.

Parameters
----------

============= ======= ==============================================================
Parameter     Default Meaning
============= ======= ==============================================================
BIAS_WAIT     64      logic cycles from ``bias_en`` to ``vco_en``
OSC_WAIT      64      logic cycles from ``vco_en`` to the first trial
SETTLE        16      logic cycles of settling for each trial code
SEARCH_LEN    512     logic cycles of a search window (1024 reference cycles)
LOCK_LEN      128     logic cycles of a lock window's gate (256 reference cycles)
TIMEOUT       64      logic cycles from a gate's fall to a count timeout
HOLDOFF       157     logic cycles of hold-off after a drift step (2.01 us)
RETRIES       3       searches after count timeouts in lock before ``search_fail``
CLOSURES      3       loop closures without lock in a row that set ``acquire_fail``
GOOD_WINDOWS  4       good windows in a row that declare lock
LOCK_WINDOWS  8       windows without lock before a new search, and windows of
                      pause before a failed search is tried again
HELD_WINDOWS  58      windows of held lock that clear the retry count (100.2 us)
============= ======= ==============================================================

Clocks and resets
-----------------

Three clocks are used. ``ref_clk`` clocks only the divide-by-two flip-flop.
``logic_clk`` clocks the sequencer and the registers. ``div_clk`` clocks the
counter and the watchdog. Three resets are derived from ``rst_n`` and the
watchdog, each asserted at once and released on the second edge of its own
clock.

============ ============ =================================== ==========================================
Reset        Clock        Asserted by                         Clears
============ ============ =================================== ==========================================
register     logic_clk    ``rst_n``                           registers, bank, bias_en, vco_en,
                                                              search_fail, retry and closure counts
core         logic_clk    ``rst_n`` or the watchdog           sequencer, locked, cp_en, preset (to 1),
                                                              lock windows, hold-off, count handshake
div          div_clk      ``rst_n``                           counter and watchdog
============ ============ =================================== ==========================================

``ref_lost`` is the inverted core reset. It is therefore high from reset
until the logic clock has run for two cycles, and ``ref_lost`` reads high
while ``ref_en`` is low at start-up.

Registers
---------

The port is synchronous to ``logic_clk``. A write takes effect on the edge
at which ``reg_we`` is sampled high. Reads are registered, so ``reg_rdata``
shows the addressed register one edge after ``reg_addr`` is presented.
Writes to read-only addresses are ignored and unused addresses read 0.

======= ========== ====== ================================================= =======
Address Name       Access Bits                                              Reset
======= ========== ====== ================================================= =======
0x0     CONTROL    rw     [0] restart (write 1, reads 0), [1] track_en      0x02
0x1     TRIM       rw     [1:0] cp_trim                                     0x02
0x2     STATUS     ro     [0] locked, [1] search_fail, [2] ref_lost,        0x04
                          [3] drift_limit, [5:4] retries, [6] comp_hi,
                          [7] comp_lo (synchronised)
0x3     BANK       ro     [3:0] bank, [7:4] sequencer state                 0x08
0x4     COUNT_LOW  ro     last count [7:0]                                  0x00
0x5     COUNT_HIGH ro     [3:0] last count [11:8]                           0x00
0x6     STEPS      ro     drift steps since reset, wrapping                 0x00
0x7     ACQUIRE    ro     [0] acquire_fail, [2:1] loop closures without     0x00
                          lock since lock last held
======= ========== ====== ================================================= =======

``cp_trim`` is one calibration register for every bank code. Every locked
code runs at 5.000 GHz with the same total tank capacitance, so the
oscillator gain in lock does not change with the code, and a trim that
followed the code would add an error. The nominal trim is 2 (241.2 uA at tt
in the pump bench of the CI run of commit fa5390f). A restart drops lock,
clears the retry and closure counts, ``search_fail`` and ``acquire_fail``,
and runs the bank search again. ``track_en`` low blocks drift steps. The
STATUS register can only be read while the logic clock runs, so the
``ref_lost`` pin is the status during a loss of the reference.

Start-up sequence
-----------------

======= ============ ============================================================
State   Name         Action
======= ============ ============================================================
0       START        entered from the core reset, skips what is already enabled
1       BIAS         ``bias_en`` high, 64 logic cycles
2       OSC          ``vco_en`` high with ``preset`` high and the pump off,
                     64 logic cycles
3       TRIAL        applies a trial code, 16 logic cycles of settling
4       MEASURE      one count window of 1024 reference cycles
5       CLOSE        ``preset`` low, ``cp_en`` high
6       ACQUIRE      lock windows until lock or eight windows
7       LOCKED       lock windows and drift tracking
8       FAIL         loop open, ``preset`` high, waits for a restart (entered on
                     a count timeout)
9       PAUSE        loop open, ``preset`` high, eight lock windows, then a new
                     search (entered when a search finds no code)
======= ============ ============================================================

After a loss of the reference the core reset returns the sequencer to
START, and with bias and oscillator still enabled it goes straight to the
bank search.

Bank search
-----------

The search holds Vtune at the preset level (``preset`` high, pump off) and
counts ``div_clk`` for 1024 reference cycles for each trial code. The target
is 1024 counts (5.000 GHz), and one count is 4.88 MHz at the output. A
successive approximation over the four bits finds the highest code whose
count is at least the target. The two codes that bracket the target (that
code and the next, or codes 14 and 15) are then counted again, and the
nearer one is chosen. The search succeeds when the nearer code lies within
half of the measured step between the two. Otherwise ``search_fail`` is set,
the bank stops at the nearer code, and the sequencer waits in PAUSE with the
loop open for eight lock windows (1024 logic cycles, 13.1 us) and then
searches again. A search takes six windows, about 41 us.

The search is repeated because the reference can come back at the right
rate without a gap that the watchdog sees, for example after a rate change
on the board, and no restart write then follows. ``search_fail`` stays set
through the pause and the searches that follow, and it is cleared when a
search closes the loop, by a restart or by reset.

Codes whose preset frequencies differ by less than one count are equal to
the search, so the chosen code can be the second nearest by up to 4.88 MHz.

Lock detection
--------------

Lock windows are 256 reference cycles (128 logic cycles). A window is good
when its ``div_clk`` count is 255 to 257 and no UP or DN pulse longer than
the pulse check threshold was seen in it. Lock is declared after four good
windows in a row, and dropped on any bad window, after which the sequencer
acquires again with the loop closed. A bank search follows eight windows
without lock.

A loop closure that ends in a new search without lock is counted in the
closure count. The third such closure in a row sets ``acquire_fail`` (ACQUIRE
register), and the searches go on. A closure that locks does not clear the
count, because a loop that locks briefly and drops again has not recovered.
The count and ``acquire_fail`` are cleared with the retry count, once lock
has held for 58 windows (HELD_WINDOWS), and by a restart or reset. A loop
that cannot lock (a dead pump, a shorted filter, a phase check that never
passes) therefore sets ``acquire_fail`` about 124 us after it first closes.

The count alone cannot see a loop whose pump has failed with the output
within 20 MHz of the target (0.92 counts a window at 18 MHz), so the pulse
check is required and the count remains the coarse frequency check.

Pulse width check
~~~~~~~~~~~~~~~~~

UP and DN each feed a delay line and a flip-flop that is clocked by the
delayed pulse and samples the pulse itself. A pulse still high one delay
after it rose is therefore longer than the delay, and the flip-flop sets and
holds until the next window clears it asynchronously. The two flags reach
the logic clock through two-flop synchronisers and are read at the end of
each window. A pulse close to the threshold can leave the flip-flop
metastable, and the synchronisers absorb it. The delay line is one
``sg13g2_dlygate4sd3_1`` and one ``sg13g2_dlygate4sd1_1``. Its rising delay
is 0.80 ns at the slow Liberty corner (1.08 V, 125 C), 0.52 ns at typical
and 0.36 ns at fast (1.32 V, -40 C), interpolated from the kit's Liberty
tables for a 70 ps input edge, the next pin and 2 fF of wire on each stage.
These figures are not simulated. The threshold is therefore under 1 ns at
every corner, and it stays above the PFD's reset pulse (168 ps at tt) with
the lock error of a few picoseconds. RTL simulation models the line as a
0.52 ns delay.

A drift step changes the frequency by one bank step at once, and the phase
error that follows widens the PFD pulses to 0.40 ns in the drift case,
against 0.23 ns elsewhere in that case and 0.168 ns in steady lock (a hand
run of the testbench with a pulse monitor). That is longer than the fast
corner's threshold. Windows that overlap the 2.01 us hold-off after a
drift step are therefore judged on the count alone, and the pulse check
returns with the first window that starts after the hold-off.

A pulse that starts before a window and stays high through it is not seen
by the check, because its delayed edge came before the clear. Such a pulse
means ``div_clk`` or the reference has stopped, which the count timeout and
the watchdog catch.

Counts and timeouts
-------------------

The sequencer opens a window by raising a gate for a fixed number of logic
cycles. The gate reaches ``div_clk`` through a two-flop synchroniser, the
counter counts ``div_clk`` edges while it is high, and on its fall the count
is held and an answer bit toggles. The toggle returns through a two-flop
synchroniser, and the held count is read once it has changed. Both gate
edges pass the same synchroniser, so the count is exact to one.

Every window has a timeout of 64 logic cycles from the gate's fall. A
timeout during the search sets ``search_fail`` and stops in FAIL, because
``div_clk`` is missing and a search cannot succeed without it. A timeout in
ACQUIRE or LOCKED drops lock, opens the loop (``cp_en`` low, ``preset``
high), adds one to the retry count and searches again. A timeout with the
retry count at three sets ``search_fail`` and stops instead.

``div_clk`` can return in the middle of the first window after such a
timeout, and a trial counted short would send the successive approximation
into the wrong half of the bank. The first window of that search is
therefore a probe at the current code whose count is discarded, and the
trials start with the next window. A timeout of the probe sets
``search_fail`` as in any search.

The retry count is cleared by reset, by a restart, and when lock has held
for 58 lock windows in a row (HELD_WINDOWS). In lock a window takes 135
logic cycles (1.728 us), the 128-cycle gate and the handshake, so the count
clears 100.2 us after lock is declared. That is well over the 59 us that a
drop-out costs from the loss of ``div_clk`` to the next lock (hold_lock_spaced
case under Testbench). A ``div_clk``
that drops out again within 100 us of each lock is therefore counted as one
fault, and the loop stops at its fourth drop-out rather than spend more than
a third of its time searching. Drop-outs that are each followed by 100 us of
held lock are recovered every time, and the retry count reads at most 1.

Reference loss
--------------

The watchdog counts ``div_clk`` cycles between edges of a reference tick
(``ref_clk`` divided by four, through a synchroniser). After 32 cycles
without an edge it sets ``ref_lost``, which asserts the core reset without a
clock. ``locked`` and ``cp_en`` fall and ``preset`` rises at once, so Vtune is
parked at vmid while the reference is away. When the reference returns the
watchdog clears, and the core reset is released on the second logic clock
edge after that. The sequencer then starts a new bank search, because the
die temperature may have moved the oscillator further than the varactor can
recover from the old code. Drift steps need lock, so none is taken until
lock is declared anew. The bank code, the trim and the enables are kept
through the loss.

The watchdog needs ``div_clk``. If the oscillator stops together with the
reference, the outputs hold their last state until either returns.

Drift tracking
--------------

While locked, a synchronised ``comp_hi`` steps the bank one code down and
``comp_lo`` one code up, and the loop settles again. A step starts a
hold-off of 157 logic cycles (2.01 us) before the next one. A comparator
that asks for a step at code 0 or 15 sets ``drift_limit`` and leaves the code
alone. ``drift_limit`` clears at the next search.

Timing exceptions
-----------------

=============================== =================================================================
Path                            Treatment
=============================== =================================================================
ref_clk to logic_clk            generated clock, divide by 2, at the ``ref_half`` flip-flop
div_clk                         own clock (at most 169 MHz at code 0), asynchronous to logic_clk
gate, answer, tick, comparators two-flop synchronisers, false paths into the first flip-flop
held count into logic_clk       false path, stable for at least 128 logic cycles when read
watchdog to the core reset      asynchronous assertion, false path; release timed as recovery
delay line and pulse flags      clocks of their own; keep the delay cells, no resizing or buffering
up and dn flags into logic_clk  two-flop synchronisers, false paths
register port                   timed against logic_clk at the pins
=============================== =================================================================

Testbench
---------

The self-checking testbench (``tests/logic/``) runs in Icarus against a
plant model. The plant turns the bank code and Vtune into a ``div_clk``
frequency from the tuning table of one corner (three points a code at 0.30,
0.50 and 0.70 of that corner's VDD, quadratic inside and linear outside the
window). The table's last two words hold the corner's VDD and temperature.
The frequency is shifted by an assumed -100 ppm/K about the table's
temperature and by an offset that the cases set. The plant contains a
tri-state PFD with a 168 ps reset delay, a pump into R1 in series with C1, a
preset to vmid (0.5 VDD) with a time constant of 50 ns, and comparators that
trip at the model bench's fractions of VDD at tt (0.706 and 0.693 VDD for
``comp_hi``, 0.294 and 0.306 VDD for ``comp_lo``), polled every 20 ns. The
reference reaching pll_ctrl is gated by the ``ref_en`` pin, and its period
can be changed at an edge, without a gap.

The pump and filter of each corner come from a second generated file,
``tests/cases/plant_loop_CORNER.mem``, written by
``tests/cases/plant_loop.py`` from the figures typed into it. They are the
datasheet's loop figures of the CI run of commit fa5390f (extracted layout of
the core): R1 and C1 from the model bench's fit of the filter, and the pump's
dc current at the lock point with trim code 2 from the pump bench. The other
trim codes keep the current ratios of ``benches/cp.sp`` at tt (168.7, 184.7,
200.9 and 217.1 uA). C2 (a 0.1 pF plate) and the varactors' capacitance at
the vtune port (0.4 to 1.3 pF) are left out, up to about 7 % of C1, because
the plant has no second pole.

======================= ========== ========== ==========
Figure                  tt         slow       fast
======================= ========== ========== ==========
R1 (kohm)               16.0       17.6       14.4
C1 (pF)                 20.0       22.0       18.0
Pump, trim code 2 (uA)  241.2      203.0      288.0
======================= ========== ========== ==========

There is one table for each corner, ``tests/cases/plant_tuning_tt.mem``,
``plant_tuning_slow.mem`` and ``plant_tuning_fast.mem``. Each is generated
by ``tests/cases/plant_table.py`` from the qvco bench's ``tuning.txt`` of
that corner and names its source and corner in its first lines. The present
tables come from the CI run of commit 5830834 (``.ci/run`` on a clean clone,
``signoff run signoff/bohquadsampler.toml``, extracted layout of the core),
and the generator takes the corner's VDD and temperature from the project's
corner list. It was run from the root of that clone as follows.

.. code-block:: sh

   python3 tests/cases/plant_table.py build/signoff/bohquadsampler/spec/qvco/slow/tuning.txt \
       --corner slow --run "qvco bench of signoff run signoff/bohquadsampler.toml in the CI run (.ci/run) of commit 5830834, extracted layout of the core" \
       --out tests/cases/plant_tuning_slow.mem

The bench runs every case against each of the three tables and their loop
files. Every case runs
at the table's own temperature (tt 27 C, slow 125 C, fast -40 C), except the
cold-start cases, which set -40, 27 and 125 C. The drift, dead-pump,
cold_27 and reference-loss cases are run again with the delay line at 0.27,
0.36, 0.62 and 0.80 ns, the corner delays of the pulse check. The dead-pump
case solves its leak target again each time the loop closes, for the code
that the search has just chosen, so the output stays 18 MHz off whichever
code is in use. The pump_recovery case runs the dead-pump case to
``acquire_fail`` and then lets the pump work again, and the wrong_rate case
moves the reference from 6.4 to 8 ns and back to 6.4 ns, each time at an edge
without a gap. The figures ``failures``, ``cases`` and ``unknown_outputs``
are the sum over the three tables (the worst for ``unknown_outputs``), and
``failures_tt``, ``failures_slow`` and ``failures_fast`` are the failed
checks of each. A failed case is printed on a line of its own starting with
``miss:`` and is counted in ``misses``, and its failed checks count in
``failures``.

The results below are from a development run of ``signoff sim
signoff/bohquadsampler.toml logic`` (RTL simulation against the plant tables
of the CI run above and the loop files of the CI run of commit fa5390f), 96
cases with no failed check and no miss.

================= ======================================================== ========== ========== ==========
Case              Result                                                   tt         slow       fast
================= ======================================================== ========== ========== ==========
cold_m40          lock at 51.5 us (fast 49.8 us), codes 10, 13 and 5       7 pass     7 pass     7 pass
cold_27           lock at 51.5 us, codes 8, 12 and 4                       7 pass     7 pass     7 pass
cold_125          lock at 51.5 us (slow 49.8 us), codes 6, 10 and 1        7 pass     7 pass     7 pass
drift             from the lock code two quick steps down and two up,      70 pass    74 pass    64 pass
                  each pair 2.022 us apart, then one code at a time to 0
                  and on to 15, drift_limit at both ends, lock held
                  throughout
ref_lost          ref_lost 0.30 us after the reference stopped, loop       19 pass    19 pass    19 pass
                  parked for 20 us, released 0.04 us after the return,
                  new search and lock two codes lower 48.1 to 49.8 us
                  after the return, no drift step before it
hold_search       search_fail 1.10 us after div_clk stopped near the end   6 pass     6 pass     6 pass
                  of a window, loop open, stays stopped after div_clk
                  returns
hold_lock         div_clk dropped 2 us after every lock, four drops, three 20 pass    20 pass    20 pass
                  searches, then search_fail
hold_lock_spaced  four drop-outs, each after the retry count has cleared,  47 pass    47 pass    47 pass
                  lock again 58.7 us after each, ends locked
no_solution       search_fail at code 15 with every code high, searched    13 pass    13 pass    13 pass
                  again 13.1 us later with search_fail held and failing
                  at code 15 again, then search_fail at code 0 with every
                  code low after a restart
dead_pump         output 18.0 MHz off, 24 of 24 windows pass the count,    8 pass     8 pass     8 pass
                  lock never declared, acquire_fail at the third closure
                  without lock (123.9 us after the first closure), the
                  next search closes the loop again, every search at the
                  table's lock code
pump_recovery     the dead-pump case to acquire_fail, then the pump works  16 pass    16 pass    16 pass
                  again: lock 6.9 us later (slow and fast 8.6 us) at the
                  lock code, acquire_fail held until lock has held for 58
                  windows, then clear with the closure count
wrong_rate        reference from 6.4 to 8 ns without a gap, search_fail    17 pass    17 pass    17 pass
                  68.6 to 70.8 us later at code 15, searched again after
                  16.4 us (eight windows of the slower logic clock),
                  reference back to 6.4 ns 20 us into that search, lock
                  87.7 to 87.8 us later at the first lock code, ref_lost
                  never set
ref_en            nothing runs while ref_en is low, lock 49.7 to 51.4 us   6 pass     6 pass     6 pass
                  after it rises
registers         trim written and read back on logic_clk, held through a  20 pass    20 pass    20 pass
                  search, ACQUIRE reads 0 after the first lock
reset             no unknown output bit with every input unknown in reset, 3 pass     3 pass     3 pass
                  nor through the start-up that follows
\*_delay_0p27     cold_27, drift, ref_lost and dead_pump with the delay    104 pass   108 pass   98 pass
                  line at 0.27 ns, same results
\*_delay_0p36     the same four cases at 0.36 ns, same results             104 pass   108 pass   98 pass
\*_delay_0p62     the same four cases at 0.62 ns, same results             104 pass   108 pass   98 pass
\*_delay_0p80     the same four cases at 0.80 ns, same results             104 pass   108 pass   98 pass
reset_gates       the reset case on the synthesised netlist, 80 us from    2 pass     2 pass     2 pass
                  release
================= ======================================================== ========== ========== ==========

The lock codes at each table's own temperature are 8 (tt), 10 (slow) and 5
(fast), the qvco bench's codes nearest 5.000 GHz at 0.50 VDD.

The bench also runs ``verilator --lint-only -Wall`` (no message) and the
Yosys synthesis above (no error, no problem found by ``check``). The
reset_gates case simulates the Yosys netlist with the kit's models of the two
delay cells. Those models carry no delay, so every PFD pulse reads as long
there, and the case watches for unknown outputs without waiting for lock.
