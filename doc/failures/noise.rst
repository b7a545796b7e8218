Noise bench failures
====================

.noise aborted with no input source
-----------------------------------

The first stage-noise deck named the reference source (``vref``, DC only) as the input of ``noise``. ngspice
printed "Noise input source vref has no AC value", aborted the analysis, and the following ``write`` found no
vector. Every ``noise`` command now names ``vnoise_in``, a source with ``ac 1`` that drives only a 1 kohm
resistor, so no output depends on it and the input-referred figure is never read.

Spectrum written from the wrong plot
------------------------------------

After a ``noise ... dec`` sweep, ngspice leaves the integrated-noise plot current, so ``write`` of
``onoise_spectrum`` found nothing. A single-point ``lin 1`` sweep makes no integrated plot. Each swept run
is now followed by ``setplot previous`` before its ``write``, and every run ends with ``destroy all`` so the
plot names start again from noise1.

Pump noise read four times high
-------------------------------

The first estimate at tt scaled the pump's on-state noise current by the duty of the reset pulse alone
(165 ps in 6.4 ns), which gave 0.43 ps of jitter from the pump and 0.45 ps in all. Most of the pump's in-band
noise comes from its bias chain and is filtered on the large mirror gates, so it is nearly constant through one
pulse and keeps the duty squared, not the duty. Only the output devices' channel noise, about 9 pA/rtHz up to
tens of GHz, is wider than the pulse. The pump's density is now folded from every harmonic of the reference
with the pulse's weights d^2 sinc^2(m d), out to 18 GHz, which gives 0.14 ps from the PFD and pump.

No operating point at fast for the reference-path decks
-------------------------------------------------------

The first run at fast found no operating point for the edge deck: gmin and source stepping both failed and
ngspice fell back to a transient operating point that had not finished after four minutes. The divide-by-16
in these decks ran out of reset from a quiet tank, which has no DC solution at fast, as the tank benches had
already found. Its reset is now held low in every reference-path deck, where the divider is idle and the noise
of its output stage is taken with that stage's input held.

Bench past its time-out under full load
---------------------------------------

The bench took 842 to 853 CPU seconds a corner in CI, and on a second machine under full load it ran past its
30-minute time-out at all three corners. Timed by stage (development run, signoff sim, tt, extracted core), it
spent 518 of 646 CPU seconds in the kick transient, which ran twice for 67.5 ns at 1 ps (with kicks and
without), then 40 s in the reference path's edges, 33 s in the loop parameters, 21 s in the tank noise at
sixteen bias points, 18 s in the hold and 16 s in the stage and current decks. The run without kicks now goes,
and the start-up drift that it cancelled is fitted with the kicks' steps. The kicks are read from 1.5 ns after
each in place of 1.9 ns and are 10.35 cycles apart in place of 15.382, so the run is 47.9 ns long in place of
67.5 ns. The tank noise takes eight bias points, and the edge run ends 1.5 ns after the third reference edge
and leaves out the idle dividers. Started together at tt, the two benches took 676 and 286 CPU seconds (178
of them in the kick transient), with the same jitter of 0.164 ps.

Drift fit thrown by a crossing inside a kick
--------------------------------------------

The first run with the drift fit at tt stopped with 6.21 fs of the crossings unfitted, 5.5 % of the rms step.
One falling crossing lay inside the 6 ps pulse of the next kick and was counted before it, 86 fs off, and the
fit bent around it over four kicks. Crossings from one kick width before each kick's centre are now left out,
and the same run leaves 0.56 fs.

No settled cycles after the last kick at fast
---------------------------------------------

With kicks 12.382 cycles apart the run ended one kick spacing after the last kick, and the fit drops the
last cycle, so 0.38 ns remained after the settling time. At fast that held a single rising crossing of the I
tank and the fit stopped. The run now ends 0.5 ns later.

ISF mean moved by the kicks' phases and signs
---------------------------------------------

With the drift fit, kicks 12.382 cycles apart and the sign changed every second kick, the tt run read
``gamma_mean`` as -0.00177 against 0.00009 from the two-run bench, and the flicker term, which goes with its
square, moved ``vco_pn_1mhz_dbc`` from -119.5 to -116.5 dBc/Hz and the jitter from 0.164 to 0.168 ps. The
same run with every sign reversed read -0.00023, and the mean of the two runs -0.00069. The mean of 20
samples at uneven phases takes in part of the ISF's higher harmonics, which the fit's residual (0.017) puts
at about 0.005, and the kick's second-order part, about 0.003 a sample. The kicks are now 10.35 cycles apart
(12.35 in the first such run), so each node's kicks fall on ten even phases and every phase is kicked once
with each sign. The tt run then reads 0.00095, -118.6 dBc/Hz and 0.164 ps (0.00076, -118.9 dBc/Hz and
0.1641 ps at 12.35 cycles).

Over its CPU line in CI again
-----------------------------

The bench took 350 to 358 CPU seconds a corner in the CI run of fa5390f, against a line of 300. A
development run at tt (signoff sim, extracted core) spent 304 of 477 CPU seconds in the kick transient, 80 in
the loop parameters (two real-load tank points for Kvco) and 35 in the hold. The kicks are now 8.35 cycles
(1.67 ns) apart, their steps are read from 1.2 ns after each kick with 0.45 ns of settled cycles before the
next, and the run is 39.85 ns long in place of 47.9 ns. Reading the kick run of the earlier bench again from
1.2 ns in place of 1.5 ns moved Gamma_rms from 0.2387 to 0.2364 and the ISF mean from -0.00048 to +0.00063,
and left 1.78 fs unfitted. The new bench at tt reads 0.2378, -0.00043 and 2.07 fs, and the same jitter
(0.1586 ps), oscillator phase noise (-121.1 dBc/Hz) and oscillator share of the jitter (0.0344 ps).

Drift fit failed with kicks 7.35 cycles apart
---------------------------------------------

With kicks 7.35 cycles (1.47 ns) apart and their steps read from 1.0 ns after each, the tt run stopped with
3.37 fs of the crossings unfitted, over the 3 % of the rms step (2.92 fs) that the bench allows. The excess
phase still moves 1.0 ns after a kick, and 0.47 ns of settled cycles leave too few crossings to read it from
1.1 ns on. The kicks are 8.35 cycles apart and read from 1.2 ns.

Kvco at 50 steps a cycle read 2 % low
-------------------------------------

Kvco for the loop was taken from the two real-load tank points at 50 steps a cycle to halve their cost. At tt
it read 144.7 MHz/V against 147.6 at 100 steps, where trap's error alone would leave it about 0.4 % low, and
moved the jitter from 0.1586 to 0.1574 ps. The points stay at 100 steps a cycle.

Kick run at 100 steps a cycle moved the ISF
-------------------------------------------

The kick transient was run at 2 ps (100 steps a cycle) in place of 1 ps to cut about half of its CPU time. Reading the 1 ps kick run of a tt run again at every second point left Gamma_rms within 0.2 % and the slews of the divider outputs within 0.1 %, so the crossings themselves lose nothing at 2 ps. The run at 2 ps (development run of signoff sim at tt, extracted layout of the core) read Gamma_rms as 0.2118 against 0.2378, the ISF mean as -0.00272 against -0.00043 and the oscillator's phase noise at 1 MHz as -120.6 against -121.1 dBc/Hz, so the error comes from the integration of the kicks and not from their reading. The jitter moved only from 0.1586 to 0.1583 ps because the oscillator's share is 5 %, but the ISF figures moved far beyond their accuracy, and the run stays at 1 ps. The bench took 442 CPU seconds against 614 at 1 ps in the same session, 175 against 343 of them in the kick run.
