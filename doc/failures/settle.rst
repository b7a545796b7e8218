Settling testbench failures
===========================

Vtune moved while the pump was disabled
---------------------------------------

The first settled start held cp_en low for 60 ns after the oscillator started, with the reference and the
divider already running. Vtune, preset to 0.600 V, fell to 0.546 V and then rose again to 0.562 V before
the loop was closed, so the run started 1787 ppm slow. With cp_en low the pump's current sources are off,
but its switches still follow the pfd, and they join vtune to up_node, dn_node and the dummy node, which
then float. Every pfd pulse shared charge between the filter and those nodes.

Pump bias not settled when the loop closed
------------------------------------------

Starting those floating nodes at the preset kept Vtune within 1 mV through the hold, but the loop then
moved the wrong way. The first comparison read +146 ps, and Vtune fell by 6.6, 28 and 55 mV over the next
three reference cycles, so the error grew to 310 ps in ten cycles. After cp_en rose, nbias needed about
10 ns to settle and pbias had moved only from 1.20 to 0.90 V after 25 ns. Until then the dummy amplifier
had no tail current, the dummy node fell to ground, and the sink pulled far more than 200 uA while the
source was still off.

The testbench now enables the pump from time zero and keeps the pfd idle instead. The divider is held in
reset (vco_en low) and the reference source stays at 0 V until the first compared edge, so neither switch
closes. A pre-run with the same circuit finds the first div_clk edge after the release and the delay of
the reference buffer from a cold start, and the main run places its first reference edge from them.
The settling top at tt then started at exactly 150.00 ps and settled to 4.59 ps.

Reference buffer delay drifted after a cold start
-------------------------------------------------

With the reference source at 0 V until its first edge, the first comparison was placed exactly, but the
settling top then fell 30 ps in the first reference cycle and about 12 ps in each of the next ones, where
the model moved about 6 ps. The run's settling time came out 28% shorter than the model's. The reference
buffer's delay grew from 174 ps at the first edge to 248 ps after about 60 cycles. Its input capacitor
(cap_cmim, with the rppd feedback of the self-biased inverter) had charged toward the trip point while the
input sat at 0 V, and it settles with a time constant of about 80 ns. Starting that node from its settled
voltage did not help, because it drifted away again during the 62 ns hold.

The reference now rests at its mean level (VDD/2) through the hold and falls to 0 V half a period before
its first rising edge, so the capacitor starts with its settled charge. The first edge is then 3.5 ps
faster than the settled buffer, against 74 ps before.

Model Kvco from lumped loads at fast
------------------------------------

After the bank's plates were lengthened, the CI run read a settling agreement of 24.0% at fast (model
381.7 ns against the run's 307.8 ns). The model took Kvco from two tank points with lumped loads, the first
at a guessed swing, and read 135.8 MHz/V at code 5 and 0.6354 V, while the Verilog-A oscillator of the run
is fitted to tank points with real loads. The settle bench's model now takes Kvco with real loads, as the
lock bench's does: 149.0 MHz/V and 13.0% at fast, and 164.5 MHz/V and 6.6% at tt (development runs of
``signoff sim``, extracted layout).

Error outside the band at slow with the matched-unit core
---------------------------------------------------------

With the core of matched units, the varactor wells and the coil at 0.9667 nH, the settle bench at slow
ended its 60 reference cycles at -15.1 ps, just outside the 15 ps band of the 150 ps step, so no
settling time was read and settle_agreement was not measured (first CI run of that core, stopped after
it). The loop's tail toward its static phase offset is slow, and the run ended before the error was
inside the band. The bench now runs 80 cycles: 8.8 % at slow (lock_error_ps 13.00), 2.4 % at tt
(11.51 ps) and 9.5 % at fast (8.31 ps), and the planted PFD fault still reads 24.52 ps at tt
(development runs of ``signoff sim``, extracted layout, 190 to 224 CPU seconds).
