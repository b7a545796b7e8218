Design review findings
======================

The plan was reviewed before any circuit existed, a second set of cases was
raised on the revised plan, and the first loop that locked on transistors at
tt was reviewed from its netlists, benches and plots. Each finding below has
its failing case, its severity, the fix taken and the run or testbench that
covers it. Where the finding is not closed, it stays under the key of
``signoff/pending`` that is named in the last column. Bench names
are those of the sign-off configuration, which runs each one in CI at the
corners of its rows.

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
     - The model bench prints the closed-loop -3 dB bandwidth and the
       open-loop crossover of every code, lock point and temperature at tt,
       slow and fast (rows bandwidth_low, bandwidth_high, phase_margin).
   * - R2
     - The reference stops while locked. The logic clock stops with it, lock
       stays asserted, the pump drives Vtune to a rail, and a stale drift
       step follows when the reference returns.
     - high
     - ``ref_lost`` acts asynchronously, clears lock, turns the pump off and
       presets Vtune to vmid. Drift steps wait for a new lock.
     - Logic bench case ``ref_lost`` (reference stopped for 20 us on the
       bench's own timer, restored after the plant moved two codes), and the
       model bench's run with the reference lost and restored.
   * - R3
     - The oscillator fails to start or a divider misses edges, so the count
       handshake never answers and the search waits for ever.
     - high
     - A 64-cycle timeout on every count request. Both dividers toggle to the
       oscillator's highest frequency plus 10%.
     - Logic bench cases ``hold_search`` and ``hold_lock``. The iq bench drives
       the divider chain at 1.1 times the frequency of code 0 at 0.80 VDD,
       measured in the same run, at tt, slow and fast, and prints
       ``divide_ratio``.
   * - R4
     - An NMOS varactor with its gate on the tank and its diffusions on Vtune
       sits in strong inversion over most of the window, so Kvco collapses at
       the low end.
     - high
     - The varactor is AC-coupled through cap_cmim and biased through rppd
       from vvar.
     - The qvco bench prints Kvco at five points of the window at every
       corner, and the model bench at -40, 27 and 125 C.
   * - R5
     - A static dummy on the Q tank matches only the DC part of the live
       divider's load, and one sign of k hides up to 2.9 degrees of phase
       error.
     - high
     - A second working divide-by-2 on the Q tank, loaded as the first. The
       iq bench runs k = +0.01 and -0.01.
     - The iq bench runs k = +0.01 and -0.01 in one process at every corner
       with 12 mismatch samples, and k = 0 in the run without mismatch
       (``phase_error_k0_deg``, expected under 0.1 degree).
   * - R6
     - With the MIM corner the band loses 3%, which leaves about 20 MHz of
       range margin at the slow corner, and the top bank step grows past
       40 MHz.
     - medium
     - Every MIM of the tank is in the bank, so the MIM corner moves the band
       by about 1%. LSB about 1.15% of the tank.
     - The qvco bench at tt, slow and fast (rows range_low, range_high,
       code_overlap, bank_step). The re-centring after extraction waits as
       ``qvco_core_drawn``.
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
     - The CPU time of each bench and the wall time of the whole CI run are
       recorded in the datasheet. The planted faults rerun the logic bench,
       the settling run and the model bench, the three shortest benches that
       show them.
   * - R9
     - Trapezoidal integration reads an LC oscillator 0.13% low at 50 steps a
       cycle.
     - low
     - Frequencies come from at least 100 steps a cycle.
     - ``benches/qvco_steps.sp`` runs one code at 50 and 200 steps a cycle.
       Every frequency bench runs at 100 steps a cycle or more.
   * - R10
     - The phase-noise expression of the specification reads 3 dB low
       against the oscillator paper's equation (6).
     - low
     - The model uses equation (6) and the datasheet gives both.
     - ``tests/test_noise.py`` checks the noise code against the paper's
       Table I (two tank resistors, about -146.5 dBc/Hz by equation (6) and
       3 dB less by the specification's form). The noise bench prints both
       forms at every corner.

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
     - Logic bench case ``dead_pump`` (18 MHz off, lock never declared), run
       with the pulse check's delay line at its typical, slow and fast
       delays.
   * - 2
     - Nothing selects whether I leads or lags Q, and the phase-error row
       passes both orders.
     - high
     - I leads Q by 90 degrees. The measurement code signs the I-to-Q phase.
     - ``tests/test_measure.py`` (Q leading fails), and the iq bench's start
       with Q ahead, which must return to I leading Q, at tt, slow and fast
       (``order_return_deg``).
   * - 3
     - After a reference loss with a temperature change the loop closes on a
       stale code, cannot reach lock, and nothing starts a new search.
     - high
     - A bank search follows every return of the reference and every loop
       closure that has not locked within eight windows.
     - Logic bench cases ``ref_lost`` and ``dead_pump``.
   * - 4
     - A reference buffer enabled by ``bias_en`` deadlocks start-up, because
       the logic clock comes from ``ref_clk``.
     - high
     - ``ref_en`` is a chip pin of the analog top and never a pll_ctrl output.
     - The analog top and the lock run, and the logic bench case ``ref_en``
       (ref_clk gated by the pin, start-up after it rises).
   * - 5
     - A pump trim that follows the bank code corrects a Kvco change that
       does not exist in lock, and pushes the bandwidth to 6.4 MHz at the
       fast corner.
     - medium
     - One trim code for every bank code, set once as a calibration. The
       nominal code is 2 (240 uA at tt, 12 times the reference, since the model
       took the pump's charge slope).
     - ``benches/cp.sp`` at tt, the logic bench case ``registers`` (the trim
       held through a search), and the model bench's bandwidth rows with one
       trim code.
   * - 6
     - The register port is synchronous to an internal clock that no port
       brings out.
     - medium
     - The logic clock is an output port (``logic_clk``) and the register
       port is timed against it.
     - Logic bench case ``registers`` (writes and reads on logic_clk), and
       the flow bench, which times the register port against the clock at
       the logic_clk port on the routed block at the slow and fast corners
       (``register_setup_slack_ns``, ``register_hold_slack_ns``).

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Kvco of 109, 229 and 133 MHz/V at 0.30, 0.50 and 0.70 VDD (code 7,
       tt) gives a closed-loop bandwidth of 2.57 to 5.06 MHz, and drift
       tracking moves Vtune to both ends of the window.
     - high
     - Each varactor is split into two sections, with gates fed from vdd and
       from 0.60 VDD, so that their C-V transitions tile the window. The
       filter is resized to R1 16 kohm, C1 20 pF and C2 0.1 pF around the
       flattened Kvco.
     - qvco bench (``kvco_030_mhz_per_v`` to ``kvco_070_mhz_per_v`` and
       ``kvco_ratio``) and model bench (Kvco at five points and three
       temperatures, bandwidth_low, bandwidth_high) at tt, slow and fast.
   * - L2
     - The varactors put 0.4 to 1.3 pF on vtune beside C2 = 0.80 pF, so the
       phase margin falls to 48.2 degrees.
     - high
     - The vtune port's capacitance, from an AC run of the core, counts as
       part of C2, and the C2 plate is cut to 0.1 pF.
     - Model bench ``pm_min_deg`` with C(Vtune) measured at every corner.
   * - L3
     - The fast corner had 6 MHz of range margin on the schematic, which
       15 to 30 fF of layout on each tank node removes.
     - high
     - 20 fF of extraction allowance on each tank node, binary bank weights,
       a wider band (bank plates and varactor) and a coil of 1.214 nH. Once
       drawn, the core carried about 230 fF of differential wiring load on
       each tank node, and the coil was re-centred to 1.0594 nH on the
       extracted core, which left 0.58% at the low end at slow and 0.59% at
       the high end at fast. The bank's plates were then lengthened by 12%
       with the coil at 1.0448 nH, which gives 1% at both ends, where a 22%
       longer bank had cut bandwidth_low at fast to 2.87 MHz. The pump
       current went from 200 to 220 uA to hold the bandwidth with the
       extracted core's lower Kvco.
     - qvco bench at tt, slow and fast on the extracted core (rows
       range_low, range_high); model bench (bandwidth_low,
       bandwidth_high).
   * - L4
     - The lock run started while the oscillator amplitude was still
       building, so it was a mixed phase and frequency step.
     - medium
     - For 60 ns (lock and cycles benches) or 62 ns (settle bench) after
       the oscillator starts, the divider is held in reset and the
       reference parked at VDD/2, so the PFD gives no pulse and the pump no
       charge. On the transistor top a short timing run gives the divider's
       phase and the reference buffer's delay, the closed run
       corrects its own Vtune preset (R9) late in the hold with a charge step
       on each filter node, and places its first reference edge at a stop
       just before the release. The pump stays
       enabled, because its bias needs over 25 ns after cp_en rises, and
       preset stays low, because vmid would pull Vtune away from the
       corner's lock point. On the settling top, which starts from its
       operating point, two timing runs with a 14 ns hold give the
       divider's phase and the buffer's delay.
     - lock, settle and cycles benches, each printing the frequency error at
       the start.
   * - L5
     - Unequal drive of the pump's UP and DN switches left a static phase
       offset of 7.6 ps.
     - medium
     - One inverter for each switch from its own PFD output, main and dummy
       drivers cross-coupled, the PFD's reset pull-up split into two stacks
       in opposite order, and the reference buffer's last stages widened so
       that ref_clk's edge matches the divider's.
     - pump bench (``static_offset_ps``, ``charge_per_cycle_fc``) at every
       corner, ``benches/pfd.sp`` with the pump as its load, and settle_lock.
   * - L6
     - UP/DN mismatch at slow reached +2.0% and -1.7% at the window's ends,
       and about 10% at 0.20 and 0.80 VDD.
     - medium
     - All four pump switches widened to 16 um, which halves their drop. The
       pump's compliance is stated as 0.30 to 0.70 VDD, with the window
       comparators inside it.
     - pump bench ``mismatch_pct`` at every corner and in the mismatch
       samples.
   * - L7
     - A Q-leads-I output read 0.2 degrees of quadrature error, and a
       doubled divider or a missing edge read as a small PFD error.
     - high
     - The quadrature error is signed against I leading Q and fails on the
       other order. PFD edges pair one to one, with exactly one divider edge
       in each reference period.
     - ``tests/test_measure.py`` (Q leading, doubled divider frequency and
       missing edge, each of which must fail).
   * - L8
     - The tank swings above the supply onto lv gates, and vvar from a
       supply divider pushes the frequency.
     - low
     - The largest terminal voltages of the tank-connected devices are
       printed at every corner beside the kit's ratings. The bank's off nodes
       moved to 0.5 VDD (bank switch gate to drain 1.78 V down to 1.40 V at
       fast). The supply pushing is measured and stated.
     - qvco bench (``*_max_v`` and ``pushing_mhz_per_v``) at every corner, for
       every tank-connected device of both tanks. The upper varactor sections
       are drawn in isolated p-wells with their bulk on vtune (fourth attempt
       of ``review_varactor_gate_bulk``, now closed), and every varactor
       section holds 1.28 V or less from gate to bulk at tt, slow and fast on
       the core with matched units, with every gate-to-source and
       gate-to-drain voltage at or under 1.42 V. The gates on the tank nodes
       (switch and coupling pairs, divider and buffer inputs) reach 1.80 V
       against vss at fast, which is open as ``review_tank_gate_bulk``.

Review of the built loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The model bench took Kvco from lumped-load tank points, whose error
       (up to 13 % at fast) exceeds the margins of the bandwidth rows.
     - high
     - ``tank.kvco`` takes real loads. The model bench runs five real-load
       points of the code nearest the target at each of its temperatures and
       takes Kvco from the slope of their quartic, and the lock points that
       set the least and greatest bandwidth and the least margin take Kvco
       from real-load pairs of their own code, Vtune and temperature. The pump, noise, cycles and
       lock benches take Kvco with real loads. The pump's dc current is
       scaled to its charge slope, which the pump bench reads (see B3).
     - bandwidth_low, bandwidth_high and phase_margin at every corner (model
       bench), and the datasheet's table of lumped against real Kvco.
   * - B2
     - The random part of the I/Q error was one gate-length draw for each
       merged pair device, and the coupling-gate wiring raised the core's
       response to coil coupling to 1.05 / 1.39 / 0.12 degrees (tt / slow /
       fast).
     - high
     - Each switch is drawn as four units and each coupling device as 16,
       every unit its own diffusion island and its own instance in the
       schematic, kept through LVS and the finger merge. The coupling-gate
       columns are shielded by grounded metal3 and TopMetal1, and a MIM from
       each coupling gate to the opposite source node cancels the gate-drain
       capacitance that the units add; it is sized at the lock codes, about
       20 fF. The bias block's beta multiplier, its mirrors and the tail's
       diode are larger, which cuts the tail current's mismatch, to which
       the response to coil coupling is steep. The datasheet states the
       matching assumption, gives the reading with each pair device as one
       instance, and holds the study of the pairs' lengths and units.
     - iq bench (``iq_phase_error``, 12 samples at each corner), the core
       bench's ``k_response_deg`` at k = 0 and +-0.01 at every corner, and the
       datasheet's two readings.
   * - B3
     - Settling was read against zero while the transistor loop settles to
       its static phase offset, so the offset decides ``lock_agreement``.
     - medium
     - Both settling times are read against the loop's equilibrium, the
       static offset that the pump bench measures at the corner's lock point
       with div_clk from the divide-by-2 and divide-by-16, and the model's
       phase step carries it. The pump bench's offset, charge slope and dc
       current stand in ``benches/pump_balance.csv``, generated from its runs,
       and the bench fails while the table is not its own. The runs print the
       mean error of their last five comparisons beside the offset and call
       a gap wider than the band a miss of the model.
     - lock_agreement at tt and settle_agreement at every corner;
       ``tests/test_model.py`` (settling about an equilibrium, the offset of
       the phase step, the agreement of a run with its offset).
   * - B4
     - The logic bench's plant table was the typical corner's schematic
       tuning table, and the slow and fast lock codes were never exercised.
     - medium
     - One plant table a corner (``tests/cases/plant_tuning_tt.mem``, slow,
       fast) is generated by ``tests/cases/plant_table.py`` from the qvco
       bench's tuning table of the extracted core in a CI run, and every
       logic case runs against each. The dead-pump case solves its leak
       target again for the code of every search. The plant's pump and
       filter figures are still those of the typical schematic.
     - The logic bench (``logic_failures`` over the three tables, with the
       lock codes 8, 10 and 5 at each table's own temperature).
   * - B5
     - Three lifetime re-searches left the loop open for good.
     - medium
     - The retry count clears after 58 lock windows (100.2 us) of held lock
       (``HELD_WINDOWS``), so it counts drop-outs that lock did not hold
       between. A search after a drop-out opens with a probe window whose
       count is discarded, because div_clk can return within it.
     - Logic cases ``hold_lock_spaced`` (four drop-outs spaced by held lock,
       ending locked) and ``hold_lock`` (an intermittent divider, which still
       stops searching), on the three plant tables.
   * - B6
     - The lock run started about 35 minutes into CI and set its end.
     - medium
     - The locked rows stand longest bench first, so the lock run starts at
       once, and the lock bench is cheaper (B8).
     - The CI run's wall time and CPU table in the datasheet.
   * - B7
     - ``make lock`` stopped on a fresh clone, because it simulated the
       schematic core with the extracted core's hold start point.
     - high
     - ``make lock`` and ``make qvco`` run their benches through ``signoff
       sim`` on the sign-off configuration's netlists, and ``make lock`` draws
       its plot from that run. A hold start that errors or misses hands over
       to the whole search.
     - ``make lock`` on a fresh clone with an empty HOME (datasheet), and
       ``tests/test_tank.py`` (a start at 5.5441 GHz, an unsettled start and
       a start that stays off the target, each of which must fall back).
   * - B8
     - On a second machine the lock bench, then the noise bench, ran past
       their time-outs and CI ran to 112 to 127 minutes.
     - high
     - Lock and cycles benches at a 3 ps step with a 60 ns hold, the lock
       bench over 54 cycles. Their free run is gone: a 20 ns timing run gives
       the divider's timing, and the closed run corrects its own preset late
       in its hold with a charge step on each filter node. KLU solves the
       loop, pump, iq and noise decks. The noise bench runs one kick
       transient with the start-up drift fitted and eight ``.noise`` bias
       points. The model bench runs one ngspice process at a time. The iq
       bench holds the target only where a sample's own pair run is over
       10 MHz from it. Every bench's ``minutes`` is at least twice its CPU
       time in the CI run.
     - The CI run's wall time and the CPU table in the datasheet, with the
       lock bench's CPU time against the 25 minutes asked for.

Review of the second cut and the model's fidelity
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C3
     - A loop closure that never locked (a dead pump, a shorted filter, a
       phase check that never passes) searched and closed again for ever,
       with nothing but a low ``locked`` to tell the host.
     - medium
     - Closures that reach eight windows without lock are counted
       (``CLOSURES`` = 3). The third in a row sets ``acquire_fail``
       (register ACQUIRE, bit 0) and searching goes on. The count and the
       bit clear with the retry count after 58 windows of held lock, and on a
       restart or reset.
     - Logic cases ``dead_pump`` and its delay variants (``acquire_fail`` at
       the third closure, searching goes on) and ``pump_recovery`` (lock once
       the pump works again, the bit cleared after held lock), on the three
       plant tables.

Review of the 8 Gb/s mode plan
------------------------------

Only the finding that bears on the 10 Gb/s mode's logic is built so far.
The mode itself, and the other findings, come with the dual-band core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4
     - A search that found no code stayed in S_FAIL until a restart write,
       ``rst_n`` or ``ref_lost``, so a reference that came back at the right
       rate with a gap shorter than the watchdog's was never found.
     - medium
     - A search that fails its pair check sets ``search_fail``, waits eight
       lock windows in S_PAUSE and searches again. ``search_fail`` holds
       until a search closes the loop. Count time-outs still stop in S_FAIL
       (R3, B5).
     - Logic cases ``wrong_rate`` (reference period from 6.4 to 8 ns and
       back with no gap, lock without a restart write) and ``no_solution``
       (re-search after 13.1 us with ``search_fail`` held), on the three
       plant tables. The 8 Gb/s directions come with that mode.

The other findings of these two reviews are not built yet and wait under
keys of ``signoff/pending``: C1 under ``review_model_pump_curve``, C2 under
``review_pump_dummy_node``, C4 under ``review_bias_startup``, C5 under
``review_loop_ripple``, and M1, M2, M3 and M5 under ``review_dual_band``.
