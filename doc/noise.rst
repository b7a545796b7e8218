Jitter estimate
===============

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter
(``noise.jitter_ps``) is an estimate. The oscillator's phase noise is its impulse sensitivity function (ISF),
measured by charge injection, applied to ``.noise`` sources taken at bias points around the cycle. The other
blocks' noise comes from ``.noise`` runs of those blocks and reaches the output through the loop's transfer
functions. The bench prints whether its netlists are schematic or extracted, and says that every figure is
an estimate. All figures below are from the schematic.

The bench is ``benches/noise.py``, the ``noise`` command bench of ``signoff/bohquadsampler.toml``. It runs
every simulation it needs at its own corner, in this order: the bank code and Vtune that hold 5.000 GHz
(``tank.hold``), the kick transient, the tank noise, the reference path's edges and stage noise, the pump and
filter currents, and the loop parameters. The code is in ``model/isf.py`` and ``model/noise.py`` and is tested
by ``tests/test_noise.py``.

Impulse sensitivity function
----------------------------

The oscillator runs with its real loads (both divide-by-2 cells, the divide-by-16, both I/Q buffers into
serializer inputs, the bias block and the wire loads) at the held code and Vtune, with coil coupling
k = +0.01. One transient holds 20 triangular current kicks of 15 fC and 6 ps, alternately into i_p and q_p,
15.382 oscillator cycles (3.08 ns) apart, so that successive kicks land at well-spread phases of the cycle. A
second run carries the same sources at zero current, so that both runs share their breakpoints and agree
exactly up to the first kick. Both use trap with a step of at most 1 ps, which is 200 steps a cycle.

The phase step of a kick is the change in the mean offset of the zero crossings of both differential tank
voltages, read from 1.9 ns after the kick until the next one, against the run without kicks. The ISF sample is::

    Gamma = q_max * delta_phi / delta_q,    q_max = C * V_max,    C = 2 / (w0^2 * L_diff)

where V_max is the single-ended peak amplitude and L_diff the coil's differential inductance, so C is the
single-ended tank capacitance of the oscillating mode. A kick on q_p samples the I tank's ISF earlier by the
measured I-to-Q phase. A Fourier series to the third harmonic is fitted to the 20 samples, and i_n and q_n
take the same ISF half a cycle later. Gamma_rms is the rms of the fitted series and is printed beside the
value of an ideal four-tank oscillator, Gamma_rms^2 = 1/(2 n^2) = 0.03125 with n = 4 (Gamma_rms = 0.177),
after P. Andreani and X. Wang, "On the phase-noise and phase-error performances of multiphase LC CMOS VCOs",
IEEE Journal of Solid-State Circuits, 2004, section II.

Oscillator phase noise
----------------------

Sixteen bias points are taken from one cycle of the unkicked run. At each point the four tank nodes are held
at their instantaneous voltages by sources, and ``.noise`` reads the sum of the four short-circuit noise
currents, each weighted by its node's ISF over q_max, at the oscillation frequency. The mean of these
densities over the points is the white part of the excess phase rate, with every correlation between the
nodes kept. Flicker enters through the ISF's mean: a second ``.noise`` run from 1 kHz to 100 MHz weights
each node's current by the ISF mean over q_max.

The single-sideband phase noise is the paper's equation (6)::

    L(dw) = Gamma_rms^2 * (i_n^2/df) / (2 * q_max^2 * dw^2)

applied to that rate, where i_n^2/df is the ISF-weighted density (``tank_noise_weighted_pa_rthz``). The
specification writes 4 in place of 2, which is the paper's N_L over A^2 (its equation (9) with (8)) and reads
3.01 dB lower, so both are printed (``vco_pn_1mhz_dbc`` and ``vco_pn_1mhz_spec_form_dbc``). The jitter
uses equation (6).

Loop sources
------------

The loop is the ``model.loop.Loop`` that ``model.parameters.measure`` returns at the held code and Vtune,
with C2 including the varactors' capacitance at the vtune port. The transfer functions to the output phase are built on
``closed_loop`` (H):

=========================================== =============================== ==========================
Source                                      Noise                           Transfer
=========================================== =============================== ==========================
oscillator                                  as above                        1 - H
reference buffer                            edge timing, both stages        N H (timing in phase)
PFD                                         edge timing, up_b and dn_b      N H
dividers                                    edge timing, both outputs       N H
charge pump                                 current into vtune, gated       2 pi N H / Icp
filter R1                                   current into vtune              2 pi N H / Icp
=========================================== =============================== ==========================

Edge timing noise is the rms output noise of a stage at its switching threshold, from 1 kHz to 100 GHz,
over the slew of that edge in a transient. The self-biased first stage of the reference buffer sits at its
threshold by itself. For each last stage (ref_clk, up_b, dn_b, the divide-by-2 output and div_clk) the input
node is held at the threshold found by a DC sweep of that stage. The edge timing is taken as white, sampled
once a reference period, with a one-sided density of 2 sigma^2 / f_ref.

The pump's noise is the short-circuit current into a held vtune with both output switches on, less the
filter's own current with the switches off. It flows only during the PFD's reset pulse, measured in the same
bench with both PFD inputs on ref_clk. The pulse folds the density at every harmonic of the reference down to
baseband with weight d^2 sinc^2(m d), where d is the pulse's duty. Noise wider than the pulse therefore keeps
about d of its density, while flicker and noise filtered on the pump's slow bias nodes keep d^2. The
filter's current is that of R1 through C1, and the held vtune makes the result exact for any C2.

The jitter of each source is sqrt(2 * integral of L(f) df) / (2 pi f0) from 10 kHz to 40 MHz, and the total
is their sum in power. Each source's share is its part of that power.

Results
-------

.. table:: Figures of ``signoff sim signoff/bohquadsampler.toml noise --corner CORNER -j 1`` (schematic, estimate)

   ============================== ========= ========= =========
   Figure                         tt        slow      fast
   ============================== ========= ========= =========
   jitter_ps (limit 1.5)          0.188     0.261     0.137
   oscillator (ps)                0.045     0.054     0.046
   reference buffer (ps)          0.053     0.062     0.027
   PFD and pump (ps)              0.141     0.200     0.102
   dividers (ps)                  0.072     0.112     0.049
   filter R1 (ps)                 0.073     0.094     0.057
   vco_pn_1mhz_dbc                -118.2    -116.6    -117.7
   vco_pn_1mhz_spec_form_dbc      -121.2    -119.7    -120.7
   gamma_rms (ideal 0.177)        0.271     0.258     0.277
   gamma_mean                     -0.0007   -0.0011   -0.0013
   code, vtune_v                  9, 0.676  10, 0.546 4, 0.597
   bw_mhz                         4.56      4.59      4.59
   reset_pulse_ps                 165       228       120
   CPU seconds                    808       804       925
   ============================== ========= ========= =========

The measured Gamma_rms is about 1.5 times the ideal four-tank value at every corner. The ISF is close to zero
for the quarter cycle in which a tank node sits at its minimum, where the switch transistor whose drain is on
that node is in triode and absorbs the kick, and its other lobes are correspondingly larger. The pump's
current noise is the largest share of the jitter at every corner.

``doc/plots/phase_noise.png`` shows the phase noise by source at tt, with the oscillator's own phase noise
with the loop open for comparison. It is made by ``python3 benches/noise.py --plot doc/plots/phase_noise.png``
at tt by hand, which prints the same figures. That run gave 0.182 ps, with code 9 at 0.684 V and a bandwidth
of 4.20 MHz, on netlists that had changed since the tt run of the table.

Limits of the estimate
----------------------

The edge noise of the dividers counts the output inverters of the divide-by-2 and the divide-by-16 only. The
four ripple stages of the divide-by-16 add jitter that is not counted. The flicker term uses the ISF mean with
the tank currents averaged over the cycle, not the Fourier mean of the ISF times the cyclostationary current.
The ISF of i_n and q_n is taken from symmetry. The excess phase still moves by up to about a twentieth of a
step after 1.9 ns, and that part is counted in the next kick's step. None of this is checked against a
periodic noise analysis, which ngspice lacks.

Known-answer test
-----------------

``tests/test_noise.py`` checks the phase-noise code against Table I of the paper: the differential VCO with
1.3 nH and 163 ohm a tank at 2 GHz, 820 mV peak, and Gamma_rms^2 = 1/8, at 3 MHz offset and 300 K (the paper
gives no temperature). Both tank resistors give -146.5 dBc/Hz by equation (6) and -149.5 dBc/Hz by the
specification's form, and one resistor gives the paper's N_L of 3.76e-16 V^2/Hz. The ISF extraction is tested
on synthetic waveforms with a known sinusoidal ISF and mean, with both signs, and must fail on kicks closer
than the settling time, a flat waveform, too few samples and a kick that is not small.
