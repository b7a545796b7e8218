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
