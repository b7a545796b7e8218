Jitter estimate
===============

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter
(``noise.jitter_ps``) is an estimate. The oscillator's phase noise is its impulse sensitivity function (ISF),
measured by charge injection, applied to ``.noise`` sources taken at bias points around the cycle. The other
blocks' noise comes from ``.noise`` runs of those blocks and reaches the output through the loop's transfer
functions. The bench prints whether its netlists are schematic or extracted, and says that every figure is
an estimate. The figures below simulate the QVCO core from its merged extraction and every other block from
its schematic. Under ``signoff sim`` the bench's first line reads schematic for these runs, because
signoff's copy of the extraction lacks the header line that the bench recognises, and signoff's row status
reads schematic as well.

The bench is ``benches/noise.py``, the ``noise`` command bench of ``signoff/bohquadsampler.toml``. It runs
every simulation it needs at its own corner, one ngspice process at a time, in this order: the bank code and
Vtune that hold 5.000 GHz, the kick transient, the tank noise, the reference path's edges and stage noise, the
pump and filter currents, and the loop parameters. The hold is the corner's start point wherever the Kvco pair
10 mV either side of it (``tank.start_pair``, the same deck that the lock, cycles and pump benches run) holds the
target within the hold's tolerance, and the search of ``tank.hold`` otherwise; the loop parameters take their
Kvco from that pair. It prints the CPU seconds of each of these
stages (``cpu_hold_s`` to ``cpu_loop_s``) and of the whole run (``cpu_s``). The code is in ``model/isf.py``
and ``model/noise.py`` and is tested by ``tests/test_noise.py``.

Impulse sensitivity function
----------------------------

The oscillator runs with its real loads (both divide-by-2 cells, the divide-by-16, both I/Q buffers into
serializer inputs, the bias block and the wire loads) at the held code and Vtune, with coil coupling
k = +0.01. One transient holds 20 triangular current kicks of 15 fC and 6 ps, alternately into i_p and q_p,
from 6 ns on and 8.35 oscillator cycles (1.67 ns) apart. The charge changes sign every second kick. Each
node's ten kicks then fall on ten evenly spaced phases of the cycle, and each of these phases is kicked once
on i_p and once on q_p, with opposite signs. The run uses trap with a step of at most 1 ps, which is 200 steps
a cycle.

There is no second run without kicks. The tanks' frequency still settles from the start-up during the run
(the zero crossings leave a straight line by up to 3 ps over 60 ns at tt), so this drift is fitted together
with the kicks. The rising and the falling zero crossings of both differential tank voltages form four
classes. Their crossings from 4 ns on, except those within 1.2 ns after a kick or one kick width before it,
are fitted by least squares with a Legendre series of degree 8 for each class plus one step of the excess
phase at each kick, which all four classes share. The bench stops if the fit leaves more than 3 % of the rms
step unexplained (``isf_drift_residual_fs``, about 1 fs against steps of about 110 fs). The ISF sample is::

    Gamma = q_max * delta_phi / (s * delta_q),    q_max = C * V_max,    C = 2 / (w0^2 * L_diff)

where s is the kick's sign, V_max the single-ended peak amplitude and L_diff the coil's differential
inductance, so C is the single-ended tank capacitance of the oscillating mode. A kick on q_p samples the I
tank's ISF earlier by the measured I-to-Q phase. A Fourier series to the third harmonic is fitted to the 20
samples, and i_n and q_n take the same ISF half a cycle later. Gamma_rms is the rms of the fitted series and
is printed beside the value of an ideal four-tank oscillator, Gamma_rms^2 = 1/(2 n^2) = 0.03125 with n = 4
(Gamma_rms = 0.177), after P. Andreani and X. Wang, "On the phase-noise and phase-error performances of
multiphase LC CMOS VCOs", IEEE Journal of Solid-State Circuits, 2004, section II.

The ISF's mean (``gamma_mean``) is below 0.001 and is the least certain figure of the fit, while the flicker
term below goes with its square. The even phases keep the ISF's fourth to sixth harmonics out of the fitted
mean, and the opposite signs at each phase cancel the kick's second-order part. A tt run repeated with every
sign reversed read each sample within 0.019 of the first (0.007 rms), which leaves the mean uncertain by about
0.001.

Oscillator phase noise
----------------------

Eight bias points are taken from the last cycle before the first kick. At each point the four tank nodes are
held at their instantaneous voltages by sources, and ``.noise`` reads the sum of the four short-circuit noise
currents, each weighted by its node's ISF over q_max, at the oscillation frequency. The mean of these
densities over the points is the white part of the excess phase rate, with every correlation between the
nodes kept. The density repeats every quarter cycle within 3 %, so eight points give the mean of sixteen
within 0.07 dB (compared on the sixteen points of a tt run). Flicker enters through the ISF's mean: a second ``.noise`` run from 1 kHz to 100 MHz weights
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

.. table:: Figures of ``signoff sim signoff/bohquadsampler.toml noise --corner CORNER --samples 0`` (development runs, extracted core with the other blocks' schematics, estimate)

   ============================== ========= ========= =========
   Figure                         tt        slow      fast
   ============================== ========= ========= =========
   jitter_ps (limit 1.5)          0.164     0.234     0.119
   oscillator (ps)                0.047     0.047     0.038
   reference buffer (ps)          0.037     0.057     0.025
   PFD and pump (ps)              0.125     0.180     0.090
   dividers (ps)                  0.065     0.104     0.045
   filter R1 (ps)                 0.059     0.078     0.046
   vco_pn_1mhz_dbc                -118.6    -118.7    -120.6
   vco_pn_1mhz_spec_form_dbc      -121.6    -121.7    -123.6
   gamma_rms (ideal 0.177)        0.249     0.238     0.256
   gamma_mean                     0.0009    -0.0003   0.0005
   code, vtune_v                  9, 0.651  11, 0.636 5, 0.635
   bw_mhz                         3.67      3.73      3.69
   reset_pulse_ps                 165       229       120
   CPU seconds                    328       307       334
   ============================== ========= ========= =========

The CPU seconds were taken at a load average of about 13 on eight cores. At tt they split into 233 s for the
kick transient, 25 s for the hold, 26 s for the loop parameters, 16 s for the edges, 15 s for the stage
decks, 12 s for the tank noise and 1 s for the currents. The kick transient grows with the number of device
instances in the oscillator and its loads, and the other stages hardly at all.

The bench ran two kick transients (one without kicks) 15.382 cycles apart and sixteen bias points until the
change recorded in the failure notes. Its tt run on the same netlists and machine compares as follows:

.. table:: tt, development runs, extracted core with the other blocks' schematics

   ============================== ================= =================
   Figure                         two runs          one run
   ============================== ================= =================
   jitter_ps                      0.164             0.164
   oscillator (ps)                0.044             0.047
   gamma_rms                      0.2535            0.2491
   gamma_mean                     0.00009           0.0009
   isf_fit_residual               0.015             0.017
   tank_noise_weighted_pa_rthz    38.23             37.86
   vco_pn_1mhz_white_eq6_dbc      -119.5            -119.7
   vco_pn_1mhz_dbc                -119.5            -118.6
   CPU seconds (kick transient)   646 (518)         328 (233)
   CPU seconds, side by side      676               286 (178)
   ============================== ================= =================

The first row of CPU seconds comes from separate runs at load averages of about 8 (two runs) and 13 (one
run), the second from both benches started together at a load average of about 11. On the kicked run of the
two-run bench, the drift fit reproduces the steps taken against the run without kicks
to 0.4 % rms (1 % at worst). The higher ``vco_pn_1mhz_dbc`` comes from the flicker term and the larger ISF
mean, which is inside the mean's uncertainty.

The measured Gamma_rms is about 1.5 times the ideal four-tank value at every corner. The ISF is close to zero
for the quarter cycle in which a tank node sits at its minimum, where the switch transistor whose drain is on
that node is in triode and absorbs the kick, and its other lobes are correspondingly larger. The pump's
current noise is the largest share of the jitter at every corner.

``doc/plots/phase_noise.png`` shows the phase noise by source at tt, with the oscillator's own phase noise
with the loop open for comparison. Every run of the noise bench writes its spectra by source to
``phase_noise.txt`` in its run folder, and ``benches/plot_noise.py`` draws the plot from that file of the
CI run at tt (extracted layout of the core).

Limits of the estimate
----------------------

The edge noise of the dividers counts the output inverters of the divide-by-2 and the divide-by-16 only. The
four ripple stages of the divide-by-16 add jitter that is not counted. The flicker term uses the ISF mean with
the tank currents averaged over the cycle, not the Fourier mean of the ISF times the cyclostationary current.
The ISF of i_n and q_n is taken from symmetry. The excess phase still moves slightly after 1.2 ns, and the
fit leaves that part in its residual or counts it in the next kick's step (reading a tt run from 1.9 ns
after each kick moved the steps by 0.6 % rms, and reading the earlier bench's tt kick run from 1.2 ns in
place of 1.5 ns moved Gamma_rms by 1 % and the ISF mean by 0.0011). The drift fit assumes that the start-up drift is smooth over
2 ns. None of this is checked against a periodic noise analysis, which ngspice lacks.

Known-answer test
-----------------

``tests/test_noise.py`` checks the phase-noise code against Table I of the paper: the differential VCO with
1.3 nH and 163 ohm a tank at 2 GHz, 820 mV peak, and Gamma_rms^2 = 1/8, at 3 MHz offset and 300 K (the paper
gives no temperature). Both tank resistors give -146.5 dBc/Hz by equation (6) and -149.5 dBc/Hz by the
specification's form, and one resistor gives the paper's N_L of 3.76e-16 V^2/Hz. The ISF extraction is tested
on synthetic waveforms with a known sinusoidal ISF and mean, with both signs of the ISF and of the kicks and
with a start-up drift, and must fail on kicks closer than the settling time, a flat waveform, no settled
cycles before the first kick, too few samples and a kick that is not small.
