Loop bring-up
=============

The loop was first closed on the behavioural top (``spice/pll_behav.spice``), and each block was then
replaced by its transistors, one step at a time, with a lock run at tt after every step. Each step was
run with the lock testbench as it stood then (bank code 8, trim code 2, Vtune preset at 0.5 VDD, vco_en
released at 10 ns, 62 reference cycles from a start error of 150 ps) in a run folder of its own. That
testbench closed the loop 10 ns after the divider's release, before the oscillator had settled. The
testbenches now start from a settled oscillator, as described under Settled start. A step counts as
locked when lock_error_ps is below 20 ps.

The tops of steps 1, 2, 4 and 5 were scratch edits of the behavioural top and are not kept. The top of
step 3 is ``spice/pll_settle.spice``. The three tops share ``spice/pll_frame.spice``, which holds the kit
buffers on the logic pins and the estimated loads of ``spice/wires.spice`` on the reference, pfd, filter
and comparator nets. Each top adds the wire loads of its other blocks that are transistors. The pfd
starts with both set nodes high and each div2_cml with its master latch unbalanced, as PFD design failures
and div2_cml design failures describe.

Steps
-----

The PFD error is the div_clk edge minus the ref_clk edge, so a negative error means that div_clk leads.
CPU seconds of the earlier runs in this table are the pre-run and the main run together; the pre-run has since been folded into the free run and the main run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 16 10 10 9 8 15

   * - Step
     - Swapped to transistors
     - Top
     - start_error_ps
     - lock_error_ps
     - Final Vtune (V)
     - CPU s
     - Run folder
   * - 0
     - none (Verilog-A oscillator and divider, kit flip-flop PFD, B-source pump and comparators)
     - ``spice/pll_behav.spice``
     - 150.00
     - 4.55
     - 0.5990
     - 526
     - ``build/runs/lock_behav``
   * - 1
     - bias and cp, with iref_cp, vmid, the buffered trim pins and cp_en
     - scratch
     - 150.00
     - 31.93
     - 0.5991
     - 956
     - ``build/runs/swap_1``
   * - 2
     - pfd
     - scratch
     - 150.00
     - 7.46
     - 0.5993
     - 769
     - ``build/runs/swap_2``
   * - 3
     - vtcomp, from nbias_comp
     - ``spice/pll_settle.spice``
     - 150.00
     - 29.37
     - 0.5991
     - 842
     - ``build/runs/swap_3``
   * - 4
     - div16_tspc, clocked at 2.5 GHz by the Verilog-A divider at ratio 2
     - scratch
     - 149.97
     - 34.01
     - 0.5986
     - 1082
     - ``build/runs/swap_4``
   * - 5
     - both div2_cml and both iqbuf, on an oscillator model at VDD common mode and 0.55 V peak per node
     - scratch
     - 149.98
     - 33.67
     - 0.5989
     - 1461
     - ``build/runs/swap_5``

Steps 1, 3, 4 and 5 do not lock. In each of them the loop settles without slipping, but toward a static
phase offset. The error at the last cycle was between -26.7 and -31.2 ps and still shrinking slowly.

Static phase offset of the pfd and cp
-------------------------------------

The pfd and the cp together deliver net UP charge when the two clocks are aligned, and the loop cancels
it with a longer DN pulse, so the PFD error settles with div_clk ahead of ref_clk. The offset first
showed at step 4, once div_clk came from the div16_tspc output inverter with a 98 ps edge (10 to 90%).
Step 2 and the first run of step 3 locked at 7.46 and 7.43 ps because the Verilog-A divider gave div_clk a
37 ps edge against 93 ps on ref_clk. The pfd responded about 30 ps later to the slower ref_clk edge,
which hid the pump's excess. Step 3 was rerun with the divider model's edge fitted to the div16_tspc
output (see the next section), and it then showed the same offset.

A scratch deck held Vtune at 0.6 V with a source and drove the drawn pfd and cp, with the bias cell, from
two clocks with equal 93 ps edges. It gave the following net charge per reference cycle.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Case
     - Net charge per cycle at zero phase error
   * - drawn pfd and cp
     - 5.6 fC UP, zero with div_clk 24 ps ahead
   * - cp alone, ideal drivers, symmetric 40 ps edges, 170 ps pulses
     - 0.02 fC UP
   * - cp alone, ideal drivers with the pfd's edge times, aligned at mid-supply
     - 3.8 fC UP
   * - pfd output inverters skewed (up pair 1.5u/3u, dn pair 6u/0.75u)
     - 3.8 fC UP
   * - pfd pass gates doubled (1.6u/3.2u)
     - 10.4 fC UP
   * - cp DN switch gated by a local inverter from dn_b (2u/1u)
     - 1.8 fC DN, zero with div_clk 7.5 ps behind

In the drawn pfd, up and dn, which come through the pass gate, rise in 66 to 69 ps (20 to 80%), while every
other output edge takes 26 to 37 ps. The pump's switches turn on well away from mid-supply, because up_node
rests at 0.80 V and dn_node at 0.41 V. The DN switch is therefore turned on late by the slow rise of dn,
while the UP switch is turned on by the fast fall of up_b. At mid-supply the four outputs cross within 8 ps
of each other, which is where the pfd testbench measures the complement skew, so that testbench does not
show the difference.

One of two cell changes is needed. Either the pfd gives up and dn a rising edge as fast as its other edges
without losing the complement match, or the cp drives its DN switch (XM23) from a local inverter on dn_b.
The second was tried in a scratch copy of the cp, with the result in the table and in the trial run
below. Neither cell was changed here.

The step 4 top with that scratch pump locked with lock_error_ps 3.97 (start_error_ps 149.98, final Vtune
0.5987 V, 1036 CPU s). Its error crossed zero near cycle 47 and was still rising slowly toward the +7.5 ps
that the deck predicts. The run folder was scratch and is not kept.

Divider edge in the settling top
--------------------------------

The divide-by-32 model in ``spice/pll_settle.spice`` uses sharpness 23 in place of the default 60, which
gives div_clk the 98 ps edge of the div16_tspc output at tt. With the default, step 3 read 7.43 ps
(``build/runs/swap_3_first``), a figure that the transistor divider does not reach. The settling
testbench must refit this edge at each corner together with the oscillator, as the note on the slow
divider edge in Lock bench failures already asks.

Step 1 and the flip-flop PFD
----------------------------

Step 1 keeps the kit flip-flop PFD of the behavioural top, whose outputs now drive the cp's switch gates
directly. The first run (``build/runs/swap_1_first``) settled to +73 ps (lock_error_ps 73.12, 938 CPU s).
The flip-flops' weak outputs gave slow gate edges that turned the DN switch on about 50 ps ahead of the UP
switch. Kit inverters (sg13g2_inv_4) were then placed between the flip-flops and the pump. The first run
with them (``build/runs/swap_1_drivers``) started from a mid-rail DC solution of the reset loop, which
the inverters turned into a held UP pulse that drove Vtune to 1.16 V before release, so its figures
(lock_error_ps 33.41) are not a fair lock test. Step 1 in the table is the rerun with the flip-flop
outputs started low. It settles toward about -22 ps, where a 45 ns scratch run with the same drivers put
the zero of the net pump charge. A variant with a pass gate against an inverter in each complement pair
put that zero near -36 ps in the same kind of run. The pump's net charge depends on the edge times and the
timing of its four gate signals, so the kit stand-in does not show what the drawn pfd gives, and step 1 is
not counted as locked.

After the pump change
---------------------

The cp now drives its DN switch to vtune from dn_b through a local inverter (cp design failures). The
settling top and the step 5 top were run again with it, and the oscillator was then swapped in, which
gives the whole loop on transistors (``spice/pll_analog.spice``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 12 12 10 8 15

   * - Run
     - Top
     - start_error_ps
     - lock_error_ps
     - Final Vtune (V)
     - CPU s
     - Run folder
   * - step 3 again
     - ``spice/pll_settle.spice``
     - 150.00
     - 8.40
     - 0.5992
     - 838
     - ``build/runs/swap_3_fixed``
   * - step 5 again
     - scratch
     - 149.98
     - 4.52
     - 0.5990
     - 1367
     - ``build/runs/swap_5_fixed``
   * - whole loop, code 6, Vtune preset 0.574 V
     - ``spice/pll_analog.spice``
     - 149.97
     - 8.67
     - 0.5728
     - 1865
     - ``build/runs/lock_a``

The first run of the whole loop, made before the pump change with Vtune preset at 0.553 V, settled to a
static error near -20 ps that was still growing slowly, and read lock_error_ps 21.18 (2093 CPU s). That
preset was taken from the oscillator's range testbench with estimated tank loads. With the real divider
and buffer loads, code 6 runs at 5.011 GHz and code 7 at 4.983 GHz at 0.60 V, measured with the pump off
in a scratch run of the whole top, and the settled Vtune of that first run (0.574 V) became the preset.

Settled start
-------------

The lock, settle and cycles testbenches share one start sequence in ``bohquadsampler/lockrun.py``. The
oscillator starts at time zero from a small offset on the I tank, with Vtune and the filter's zero node
preset. The divide-by-16 is held in reset and the reference source rests at VDD/2, so the pfd is idle and
the pump delivers no charge, although cp_en is high. The reference falls to 0 V half a period before its
first rising edge, which leaves the reference buffer's input capacitor with its settled charge. The pump is enabled from the start because its bias needs
more than 25 ns to settle after cp_en rises (Settling testbench failures). The preset switch is not used
to hold Vtune. It joins vtune to vmid, which is 0.5 VDD through about 40 kohm, and would pull Vtune away
from the corner's preset with a time constant near 0.5 us.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0
     - bias, pump and oscillator on, divider in reset, reference at VDD/2
   * - 50 to 62 ns
     - oscillator frequency measured (tank zero crossings, or the Verilog-A model's phase)
   * - 62 ns
     - vco_en rises and the divider is released
   * - first div_clk edge
     - first comparison, with the reference edge placed ``--error-ps`` ahead of it

The free run of the same circuit, with the reference held off until after the first div_clk edge, gives the
time of that edge, the divide-by-2's phase and the delay of the reference buffer from a cold start. The main
run stops just before its release, measures the divide-by-2 there, and places the release and its first
reference edge with ``alter`` before it resumes, which takes out the small difference that the preset's
correction makes to the divider's phase. start_error_ps is then read from the waveforms at the first comparison, and
freq_error_start_ppm is the oscillator frequency at the release against 5.000 GHz.

The bank code and the preset Vtune are those that hold 5.000 GHz at the corner, found by the oscillator
testbench (``tank.hold``). On transistors the varactors pull Vtune during the oscillator's build-up, and
trapezoidal integration reads the tank slow by an amount that depends on the time step. With
``--free-run`` the preset is therefore corrected first from a free run of the same top at the run's own
step, by the measured error over Kvco at the preset.

Runs from the settled start
---------------------------

Each run below is ``signoff sim signoff/bohquadsampler.toml BENCH --corner CORNER -j 1`` on the schematic,
except the lock run, which was ``benches/lock.py @benches/lock_tt.args`` by hand at tt in
``build/runs/loop/lock``. The code and Vtune are those that ``tank.hold`` found at the corner in the same
run. Every run started 150 ps from lock with div_clk late, so UP acts first. CPU seconds are those of the
whole command, the oscillator and model testbenches that it runs included.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 12 12 12 12 10

   * - Testbench
     - Corner
     - Code, Vtune
     - freq_error_start_ppm
     - start_error_ps
     - lock_error_ps
     - agreement_pct
     - CPU s
   * - settle
     - tt
     - 9, 0.684 V
     - 0.0
     - 149.99
     - 15.22
     - 4.9
     - 412
   * - settle
     - slow
     - 11, 0.621 V
     - 0.6
     - 149.98
     - 15.52
     - 6.2
     - 455
   * - settle
     - fast
     - 4, 0.590 V
     - 0.0
     - 149.97
     - 11.79
     - 26.6
     - 448
   * - lock
     - tt
     - 9, 0.679 V
     - -17.2
     - 150.00
     - 20.77
     - none
     - 2606

The lock run settled toward a static error of about -18 ps (-17.99 ps at the last of 57 comparisons, with
a least value of -28.8 ps near 260 ns), so it never stayed inside the 10% band of the model's settling time
and no agreement could be read. The settling top settles toward about -14 ps at tt. The lock plot
(``doc/plots/lock.png``) was drawn from that run's waveforms by ``lockrun.plot``, because that run exited at
the agreement before ``--plot`` was reached.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 12 12 14 12 10

   * - Corner
     - Code, Vtune
     - freq_error_start_ppm
     - start_error_ps
     - count_error
     - correction_pct
     - power_mw
     - CPU s
   * - tt
     - 8, 0.536 V
     - -74.0
     - 149.99
     - 0
     - 67.1
     - 24.60
     - 1497
   * - slow
     - 11, 0.621 V
     - -31.2
     - 149.99
     - 11
     - not read
     - 24.01
     - 1224
   * - fast
     - 4, 0.590 V
     - -74.6
     - 150.04
     - 4
     - not read
     - 26.47
     - 1230

At slow the divide-by-32 gave 21 oscillator cycles between its first and second edges after the release of
reset, and at fast 36, so the second comparison read -2121 ps and +982 ps and the loop ran away (Ten-cycle
testbench failures). Those runs printed correction_pct 1056.6 and -218.5, which are not figures of the
loop, and the testbench now reads no correction and exits non-zero after a miscount.
