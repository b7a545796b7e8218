Phase-domain model
==================

The model (``model/``, Python with NumPy and SciPy) describes the loop from the reference edge to the
divided oscillator edge. Its parameters are measured by block decks at the corner every time it runs, and
it keeps no results between runs. The ``model`` bench (``benches/model.py``) measures them, judges the loop
gain at every lock point, and runs the time model through the drift, ramp, start-up and reference-loss
cases.

Loop gain
---------

The pump delivers Icp for the time between the two PFD edges, and the filter is R1 in series with C1, with
C2 across both. C2 holds the filter's own plate, the pump's and the comparators' input capacitance, the wire
load, and the capacitance of the varactors at the vtune port, which is large (0.4 to 1.3 pF) and moves with
Vtune. With Kvco in Hz/V the open-loop gain is

.. math::

   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)(1 + s \tau_p)}, \qquad
   \tau_p = \frac{R_1 C_1 C_2}{C_1 + C_2}

   G(s) = \frac{I_{cp}}{2\pi} \, Z(s) \, \frac{2\pi K_{vco}}{s} \, \frac{1}{N}

and the reference-to-output phase transfer, divided by N so that it is 1 at DC, is
H(s) = G(s) / (1 + G(s)). The bandwidth is the highest frequency at which abs(H) falls through
1/sqrt(2). The crossover is where abs(G) = 1, and the phase margin is 180 degrees plus the phase of G there.
The two differ by a factor near 1.5 at 60 degrees of margin, and the specification's bandwidth row is the
closed-loop -3 dB point.

.. list-table:: Functions of ``model/loop.py``
   :header-rows: 1
   :widths: 35 65

   * - Function
     - Returns
   * - ``Loop(kvco, icp, r1, c1, c2, n=32, f_ref=156.25e6)``
     - the loop in SI units (Kvco in Hz/V); every value must be positive and finite
   * - ``open_loop(loop, f)``, ``closed_loop(loop, f)``
     - G and H at the frequencies f (Hz)
   * - ``bandwidth_hz(loop)``, ``crossover_hz(loop)``
     - the last crossing of 1/sqrt(2) by abs(H), and of 1 by abs(G), below f_ref
   * - ``phase_margin_deg(loop)``
     - 180 degrees plus the phase of G at the crossover

Time model
----------

The time model advances one reference period T at a time. The phase error e is the div_clk edge minus the
ref_clk edge in seconds, so a positive error means that the divider lags and UP is asserted. Each period
the pump charge Icp e, limited to one period, lands on C2, and C1 and C2 then share their charge through R1
with the time constant tau_p. The oscillator runs for the period at the mean Vtune (v with a bar) of that
exchange, so the next error is

.. math::

   e_{k+1} = e_k + \frac{N}{f(\bar v_k)} - T

with f taken from the measured oscillator surface, or from f = N f_ref + Kvco v for ``phase_step``. Against
the continuous step response of 1 - H(s) the settling time and the undershoot agree within 5% when the
bandwidth is under a tenth of the reference.

The settling time used for every agreement figure is returned by ``settling_time(times, errors, step_s)``.
It is the time from the first sample to the point where abs(error) last enters the band of 10% of abs(step_s)
and stays there to the last sample, interpolated between the two samples that bracket that entry. A run that
ends outside the band has no settling time and fails.

Parameters
----------

.. list-table:: Sources of the parameters at each corner
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Measured by
   * - Icp (UP, DN)
     - operating points of the bias block and the pump (trim code 2) with Vtune held at each of the five
       points, UP and DN on in turn through kit buffers; Icp is their mean
   * - R1, C1, C2
     - an AC run at vtune of the filter with the pump (enabled, both switches off), the comparators and the
       wire loads, fitted to Z(s); the fit must hold within 5% from 10 kHz to 1 GHz
   * - Kvco, f
     - ``bohquadsampler/tank.py`` points with lumped loads at each point plus and minus 10 mV, for the code
       nearest 5.000 GHz at 0.5 VDD; other codes at 0.5 VDD only; 100 steps a cycle at 5.5 GHz
   * - C(Vtune)
     - ``tank.vtune_capacitance``, an AC run at the core's vtune port with the core's wire load
   * - comparator thresholds
     - a 12 mV/us sweep of vtune up and down through vtcomp, biased by the bias block, at the corner's
       temperature

Pump and filter are measured at -40, 27 and 125 C, like the oscillator, and are interpolated linearly in
temperature. The bench runs one ngspice process at a time, the three temperatures one after another. The
tank points keep the order of the bank search, the nearby codes and the Kvco pairs, because each lumped-load
point takes its load from the amplitude of the point run before it at the same temperature. ``parameters.measure(setting, code, vtune, temp)`` returns one ``Loop`` from these runs.

In lock every code runs at 5.000 GHz with the same total tank capacitance, so Kvco depends on Vtune and not
on the code. The other codes therefore take the measured curve of the reference code, scaled by their
frequency ratio at 0.5 VDD. Between the five points f follows a cubic Hermite curve through the measured
frequencies and gains, and it is extended straight beyond 0.30 and 0.70 VDD.

Lock points
-----------

A lock point is the Vtune at which a code gives 5.000 GHz inside 0.30 to 0.70 VDD. The bench finds it for
every measured code every 5 C from -40 to 125 C, and judges the loop gain there with the Kvco, C(Vtune),
Icp, R1, C1 and C2 of that point. Drift tracking moves Vtune across the whole window as the temperature
changes, so this set covers the window.

Control rules
-------------

The time model applies the rules of the control logic (pll_ctrl) cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - Value in the model
   * - lock declared
     - four windows of 256 reference cycles in a row, each with counts within one and no pulse over 1 ns
   * - lock dropped
     - a count difference of two in a window, or a pulse over 1 ns
   * - pulse width
     - abs(e) plus 200 ps of PFD reset delay
   * - drift step
     - comp_hi steps the code down and comp_lo up, only while locked, 2 us between steps, stops at 0 and 15
   * - comparators
     - the measured rising and falling trip points, with their hysteresis
   * - bank search
     - the code nearest 5.000 GHz at vmid, after six trials of 32 settling and 1024 counting cycles
   * - loop closure
     - after a search, with a phase error of half a reference period
   * - no lock in eight windows
     - a new search
   * - reference lost
     - loop open and Vtune parked at vmid, then a search once it returns

The static phase offset from pump mismatch is left out, because the time model uses the mean of UP and DN.
The pump bench measures it.

Results
-------

The figures below are from the model, with every parameter measured on the schematic at the named corner
(``signoff sim signoff/bohquadsampler.toml model --corner CORNER``). Each corner runs its process and
supply at -40, 27 and 125 C. The filter is R1 16 kohm, C1 20 pF and a 0.1 pF plate for C2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Icp at 0.5 VDD and 27 C (uA)
     - 201.0
     - 171.1
     - 237.6
   * - largest UP/DN mismatch over the window (%)
     - 1.01
     - 1.19
     - 1.11
   * - R1 at 27 C (kohm)
     - 16.03
     - 17.62
     - 14.44
   * - comparator trips, comp_hi rising and comp_lo rising (VDD)
     - 0.706, 0.294
     - 0.703, 0.295
     - 0.706, 0.294
   * - C(Vtune) of the core over the window (pF)
     - 0.56 to 1.29
     - 0.55 to 1.17
     - 0.63 to 1.38
   * - Kvco ratio over the window, worst temperature
     - 1.32 (125 C)
     - 1.40 (-40 C)
     - 1.44 (125 C)
   * - Kvco at the lock points (MHz/V)
     - 141.3 to 227.0
     - 162.2 to 254.4
     - 127.0 to 194.5
   * - lock points judged
     - 109
     - 100
     - 121
   * - crossover (MHz)
     - 2.08 to 3.36
     - 2.33 to 3.55
     - 2.03 to 3.06
   * - bw_min_mhz, bw_max_mhz
     - 3.260, 5.158
     - 3.353, 5.324
     - 3.177, 4.763
   * - pm_min_deg
     - 60.60
     - 61.22
     - 58.70
   * - ramp_lock_drops (drift steps in the ramp)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - drift_peak_ps
     - 294.9
     - 334.5
     - 258.0
   * - drift_settle_ps
     - 0.216
     - 1.191
     - 0.019
   * - cold start, code and time to lock (us)
     - 8, 47.5
     - 11, 47.5
     - 4, 47.5
   * - reference lost for 20 us, code and time to lock after its return (us)
     - 8, 48.7
     - 11, 48.7
     - 4, 48.7
   * - CPU seconds of the bench
     - 680
     - 640
     - 697

The lock point of the starting code stays inside the comparators' trip points from -40 to 125 C (Vtune
0.43 to 0.69 VDD over the three corners), so the ramp takes no drift step. The drift figure therefore comes
from the forced steps, one code each way from the comparator trip points at the corner's temperature. The time to lock is set by the search (six
trials of 6.8 us) and the four lock windows, not by the loop.
