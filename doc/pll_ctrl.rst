Control logic (pll_ctrl)
========================

pll_ctrl is the synthesisable SystemVerilog controller of the loop. It runs on
the logic clock, which is ``ref_clk`` divided by two (78.125 MHz), and holds the
start-up sequencer, the bank search, lock detection, drift tracking and the
register block. It is not built yet. This page gives the behaviour that the RTL
and its testbench must have, including the rules that came out of the reviews
of the plan.

Ports
-----

============== ===== ===== ==========================================================
Port           Dir   Width Meaning
============== ===== ===== ==========================================================
ref_clk        in    1     reference from ``refbuf``, divided by two inside
div_clk        in    1     divided oscillator, asynchronous to the logic clock
rst_n          in    1     asynchronous reset, synchronous release
comp_hi        in    1     Vtune above 0.70 VDD, asynchronous
comp_lo        in    1     Vtune below 0.30 VDD, asynchronous
up, dn         in    1     PFD outputs, for the phase check of the lock detector
reg_addr       in    4     register address
reg_wdata      in    8     register write data
reg_we         in    1     register write strobe
reg_rdata      out   8     register read data
logic_clk      out   1     the logic clock, which times the register port
bank           out   4     bank code
cp_trim        out   2     pump current trim, from a register
bias_en        out   1     start-up sequence
vco_en         out   1     start-up sequence, releases the divide-by-16 reset
cp_en          out   1     start-up sequence
preset         out   1     start-up sequence, parks Vtune at vmid
locked         out   1     status, also in a register
search_fail    out   1     status, also in a register
ref_lost       out   1     status, also in a register
============== ===== ===== ==========================================================

The reference buffer's enable is a chip pin (``ref_en`` on the analog top) and
never an output of pll_ctrl. The logic clock comes from ``ref_clk``, so a
reference buffer held off by the logic would stop the clock that must turn it
on. The logic testbench gates ``ref_clk`` with that pin.

Sequence
--------

After reset the sequencer enables the bias, starts the oscillator, runs the
bank search with the pump off and Vtune preset to vmid, closes the loop from
the chosen code, and declares lock. Frequency counting and the reference
watchdog run in the ``div_clk`` domain. Counts cross into the logic clock by a
toggle handshake with two-flop synchronisers, and every request has a timeout
of 64 logic cycles. A timeout during the search sets ``search_fail``. A timeout
in lock drops lock, opens the loop and searches again, at most three times.

Lock detection
--------------

Lock is declared after four windows of 256 reference cycles in which the
``div_clk`` and ``ref_clk`` counts differ by at most one, and while no UP or DN
pulse longer than 1 ns is seen in those windows. Lock is dropped on a count
difference of two or on any UP or DN pulse longer than 1 ns. The counts alone
cannot see a loop whose pump has failed with the output within 20 MHz of the
target (0.92 counts a window at 18 MHz), so the phase check is required, and the
count remains the coarse frequency check.

If lock is not declared within eight windows after the loop closes, the bank
search runs again.

Reference loss
--------------

The watchdog's ``ref_lost`` acts asynchronously. It clears ``locked``, forces
``cp_en`` low and ``preset`` high, so that Vtune is parked at vmid while the
reference is away, and it is released synchronously once the logic clock runs
again. A bank search always follows the return of the reference, because the
die temperature may have moved the oscillator by more than the varactor can
recover from the old code. Drift steps stay blocked until lock is declared
anew.

Drift tracking
--------------

While locked, ``comp_hi`` steps the bank one code down and ``comp_lo`` one code
up, and the loop settles again. A drift step waits 2 us before the next one,
and stops at code 0 or 15 with a status bit.

Pump trim
---------

``cp_trim`` is a calibration register written once and held for every bank
code. With N and the reference fixed, every locked code runs at 5.000 GHz with
the same total tank capacitance, so the oscillator gain does not change with
the code in lock, and a trim that followed the code would add an error. The
nominal trim code is 2.

Register port
-------------

The register port is synchronous to the logic clock, which is brought out as
``logic_clk``. A host samples and drives the port on that clock, and the flow
times the port against it.
