Design review findings
======================

The plan was reviewed before any circuit existed, and a second set of cases
was raised on the revised plan. Each finding below has its failing case, its
severity, the fix taken and the run or testbench that covers it. Where the
covering part is not built yet, the finding waits under the key of
``signoff/pending`` that is named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth read as the open-loop crossover. With Icp R1 = 4 V and Kvco
       of 250 MHz/V the closed-loop bandwidth reaches 7.1 MHz, over the 6 MHz
       limit.
     - high
     - Bandwidth is the closed-loop -3 dB point. Icp R1 = 3.1 V
       (200 uA and 15.5 kohm), zero 0.8 MHz, pole near 13 MHz. The pump
       reference is a V/R current on the same rppd as R1, so Icp R1 tracks
       over the resistor corners.
     - ``benches/cp.sp`` and ``benches/lpf.sp`` at tt. The model rows wait as
       ``bohquadsampler:spec:bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin``.
   * - R2
     - The reference stops while locked. The logic clock stops with it, lock
       stays asserted, the pump drives Vtune to a rail, and a stale drift
       step follows when the reference returns.
     - high
     - ``ref_lost`` acts asynchronously, clears lock, turns the pump off and
       presets Vtune to vmid. Drift steps wait for a new lock.
     - Written into the control logic's description. Waits as
       ``bohquadsampler:spec:logic_failures`` and ``pll_ctrl``.
   * - R3
     - The oscillator fails to start or a divider misses edges, so the count
       handshake never answers and the search waits for ever.
     - high
     - A 64-cycle timeout on every count request. Both dividers toggle to the
       oscillator's highest frequency plus 10%.
     - ``benches/div_toggle.sp`` divides by 32 at 5.9 GHz and at 5.0 GHz (tt,
       schematic), above 1.1 times the 5.271 GHz of code 0 at 0.80 VDD. The
       slow corner needs 6.0 GHz (code 0 at 5.406 GHz there), which a hand
       run of the deck also divided. The timeouts wait as ``pll_ctrl``.
   * - R4
     - An NMOS varactor with its gate on the tank and its diffusions on Vtune
       sits in strong inversion over most of the window, so Kvco collapses at
       the low end.
     - high
     - The varactor is AC-coupled through cap_cmim and biased through rppd
       from vvar.
     - ``benches/qvco_kvco.sp`` at tt. Every corner waits with the qvco rows.
   * - R5
     - A static dummy on the Q tank matches only the DC part of the live
       divider's load, and one sign of k hides up to 2.9 degrees of phase
       error.
     - high
     - A second working divide-by-2 on the Q tank, loaded as the first. The
       iq bench runs k = +0.01 and -0.01.
     - The analog top holds both dividers. Waits as
       ``bohquadsampler:spec:iq_phase_error``.
   * - R6
     - With the MIM corner the band loses 3%, which leaves about 20 MHz of
       range margin at the slow corner, and the top bank step grows past
       40 MHz.
     - medium
     - Every MIM of the tank is in the bank, so the MIM corner moves the band
       by about 1%. LSB about 1.15% of the tank.
     - ``benches/qvco.sp`` at tt, and by hand at slow and fast, where the bank
       step reads 41.8 MHz. Waits as ``bohquadsampler:spec:range_low``,
       ``range_high``, ``code_overlap`` and ``bank_step``.
   * - R7
     - With the reference stopped, the self-biased input inverter rests at its
       trip point and its own noise makes edges, so the watchdog never fires.
     - medium
     - A hysteresis stage after the input inverter.
     - ``benches/refbuf_quiet.sp``: no ref_clk edge in 10 us with a seeded
       noise source sized from ``.noise`` (tt, schematic).
   * - R8
     - The CPU time of the plan was under-counted and the lock run exceeded
       the default run limit.
     - medium
     - The lock run is at most 0.8 us from a settled oscillator with its own
       ``minutes``. Sweeps run inside one ngspice process.
     - The CPU time of each bench is recorded in the datasheet.
   * - R9
     - Trapezoidal integration reads an LC oscillator 0.13% low at 50 steps a
       cycle.
     - low
     - Frequencies come from at least 100 steps a cycle.
     - ``benches/qvco_steps.sp`` runs one code at 50 and 200 steps a cycle.
   * - R10
     - The phase-noise expression of the specification reads 3 dB low
       against the oscillator paper's equation (6).
     - low
     - The model uses equation (6) and the datasheet gives both.
     - Waits as ``bohquadsampler:spec:jitter``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lock detector counts only frequency. With a dead pump and the
       output 18 MHz off, four windows of 256 cycles differ by under one
       count, so lock is declared while the phase slips.
     - high
     - Any UP or DN pulse longer than 1 ns blocks or drops lock. The counts
       stay as the coarse check.
     - Written into the control logic's description. Waits as
       ``review_lock_phase_check``.
   * - 2
     - Nothing selects whether I leads or lags Q, and the phase-error row
       passes both orders.
     - high
     - I leads Q by 90 degrees. The measurement code signs the I-to-Q phase.
     - ``benches/qvco_order.sp`` at tt and the measurement tests. Every
       corner waits as ``review_iq_order``.
   * - 3
     - After a reference loss with a temperature change the loop closes on a
       stale code, cannot reach lock, and nothing starts a new search.
     - high
     - A bank search follows every return of the reference and every loop
       closure that has not locked within eight windows.
     - Written into the control logic's description. Waits as
       ``review_ref_return_search``.
   * - 4
     - A reference buffer enabled by ``bias_en`` deadlocks start-up, because
       the logic clock comes from ``ref_clk``.
     - high
     - ``ref_en`` is a chip pin of the analog top and never a pll_ctrl output.
     - The analog top and the lock run. The logic testbench case waits as
       ``review_ref_en_pin``.
   * - 5
     - A pump trim that follows the bank code corrects a Kvco change that
       does not exist in lock, and pushes the bandwidth to 6.4 MHz at the
       fast corner.
     - medium
     - One trim code for every bank code, set once as a calibration. The
       nominal code is 2 (200 uA).
     - ``benches/cp.sp`` at tt. Waits with the model's bandwidth rows.
   * - 6
     - The register port is synchronous to an internal clock that no port
       brings out.
     - medium
     - The logic clock is an output port (``logic_clk``) and the register
       port is timed against it.
     - Written into the control logic's description. Waits as
       ``review_register_clock``.
