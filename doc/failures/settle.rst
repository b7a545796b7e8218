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

Agreement at slow against the loop's equilibrium
------------------------------------------------

The settle bench now reads both settling times against the pump bench's static offset at the corner
(-7.05, -9.02 and -3.23 ps at tt, slow and fast), and the model takes the pump's charge slope at the
balance. With the pump at 12 times its reference, development runs of ``signoff sim`` (extracted layout)
read 12.5, 21.6 and 0.4 % at tt, slow and fast, where the same runs with the pump at 14.5 times read 7.7,
13.8 and 3.1 %. The mean of the last five comparisons sits 2.9, 2.3 and 2.0 ps below the offset.

The model descends faster than the run over the first ten cycles and undershoots deeper (-32.7 against
-28.0 ps at tt, -33.8 against -27.7 ps at slow). The run's own Vtune, integrated through the Verilog-A
oscillator's Kvco, gives back the run's errors within 3.5 ps, so the oscillator side agrees. The model's pump
and filter driven by the run's own error sequence swing Vtune 22 % further than the run at its peak (77
against 60 mV at tt), and a least-squares fit of the pump's gain to the run's Vtune gives 232 uA against a
dc current of 241 uA and a charge slope of 274 uA. The pump bench read 264 and 265 uA 25 ps to either side
of the balance, so the pump's gain falls with the size of the error, and a linear model with the
small-signal slope, which the bandwidth rows need, settles later than the run after a step of 150 ps.

Tried on the same runs' traces, with the model as the only change: the dc current (32.9, 47.2 and 31.2 %),
the slopes 25 ps to either side (17.7, 25.4 and 8.5 %), and a pump whose extra gain saturates over 10 to
80 ps (worse at every corner). None is taken, and the row stays open at slow in ``signoff/pending``.

Closed run at a 20 ps step
--------------------------

The pre-run and the closed run were tried at a 20 ps step in place of 10 ps, which takes about half their CPU
time. The figures moved by more than the step's own accuracy, read as their change when the step is halved
from 10 to 5 ps (development runs of ``signoff sim`` at tt, extracted layout of the core, the same fits in
every run).

========================= ========== ========== ==========
Figure                    5 ps       10 ps      20 ps
========================= ========== ========== ==========
start_error_ps            150.00     149.99     150.12
lock_error_ps             11.31      11.11      10.63
settling_run_ns           252.73     251.11     249.00
agreement_pct             11.7       12.4       13.4
========================= ========== ========== ==========

The mean of the last five comparisons moved from -9.93 ps to -10.13 ps at 5 ps and to -9.52 ps at 20 ps, so
the step sets part of the loop's static offset through the pfd's and the pump's edges. The step stays at
10 ps.

Divider fit read an unsettled edge at slow
------------------------------------------

The divider fit was cut from 1 ps to 2 ps and from 28.6 to 21.2 ns, reading the divided periods from one
reference period after the release. At slow the divide-by-16 then started on another divide-by-2 edge, and
the first div_clk edge read rose in 136.2 ps against 133.7 ps in every later period, so the fitted edge came
out 134.95 ps in place of 133.71 ps. The settling run moved by more than its accuracy (lock_error_ps 12.69
against 12.28 ps, agreement_pct 19.3 against 21.6 %). The fit now skips two divided periods and reads the
next two, which gives 735.27 ps and 133.72 ps against 735.43 ps and 133.71 ps at 1 ps (development runs of
``signoff sim`` at slow, extracted layout of the core).

First comparison off its placement at a 12.5 ps step
----------------------------------------------------

With the closed run at 12.5 ps in place of 10 ps, the first comparison read 150.024 ps against 149.989 ps,
more than the start error's accuracy of 0.02 ps, while lock_error_ps and agreement_pct moved by 0.01 ps and
0.0 points (development runs at tt, extracted layout of the core, fits of the 10 ps run). The timing run places
its reference after the first div_clk edge, but the closed run's reference rises 0.41 ns before that edge, and
the breakpoints of its pulse set the time steps across the edge. The two runs then read the same edge on other
steps.

A second short timing run now places the reference where the closed run will, from the first run's edge and
delay, and the closed run takes its edge and delay from it. That run read 150.024 ps, exactly what the closed
run read before, and the closed run then read 149.994 ps at tt and 149.997 ps at slow against 149.989 and
149.991 ps at 10 ps. The other figures stayed within their accuracy (lock_error_ps 11.118 and 12.252 against
11.111 and 12.276 ps, agreement_pct 12.5 and 21.8 against 12.5 and 21.6 %), so the closed run now steps at
12.5 ps.
