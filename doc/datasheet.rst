bohquadsampler datasheet
========================

bohquadsampler delivers differential I and Q clocks at 5.000 GHz from a
156.25 MHz reference for the transmitter of a 10 Gb/s half-rate serial link.
It is an integer-N charge-pump PLL (N = 32, a CML divide-by-2 and a TSPC
divide-by-16) around a bottom-series quadrature LC VCO, built from SG13G2
sg13_lv devices at 1.2 V.

Every figure on this page is from the schematic (no layout exists yet) at
the typical corner (tt, 1.2 V, 27 C) unless the row says otherwise, and
names the testbench that produced it. No figure is from extracted layout.

Operating conditions
--------------------

============================== =========================
Supply                         1.14 to 1.26 V
Temperature                    -40 to 125 C
Reference                      156.25 MHz, CMOS level
Output                         5.000 GHz, I and Q, CML
============================== =========================

Loop
----

============================================ ============== ===================================
Figure                                       Value          Run
============================================ ============== ===================================
Reference, N, output                         156.25 MHz,    
                                             32, 5.000 GHz
Icp, R1, C1, C2                              200 uA,        ``benches/cp.sp``, ``benches/lpf.sp``
                                             15.5 kohm,
                                             12.8 pF,
                                             0.80 pF
Lock code and Vtune preset                   6, 0.574 V     ``benches/lock_tt.args``
PFD error at the start                       149.97 ps      lock testbench, whole loop
Largest PFD error, last ten reference cycles 8.67 ps        lock testbench, whole loop
Settled PFD error (static phase offset)      +7.6 ps        lock testbench, whole loop, last cycle
Peak undershoot after the 150 ps step        -63 ps         lock testbench, whole loop
============================================ ============== ===================================

The lock testbench is ``benches/lock.py @benches/lock_tt.args`` (``make lock``):
the whole loop on transistors at tt, started from bank code 6 with Vtune
preset at 0.574 V and a 150 ps phase error, for 62 reference cycles. The
oscillator's varactors pull Vtune up by about 25 mV while the oscillation
builds up before the first comparison, so the run starts with a small
frequency error as well as the phase step. The transient is in
``doc/plots/lock.png``.

CPU time
--------

============================== ================== ===================================
Testbench                      CPU seconds (tt)   Note
============================== ================== ===================================
lock (whole loop, 62 cycles)   1865               pre-run 86, main run 1779
lock on the settling top       838                Verilog-A oscillator and divider
lock on the behavioural top    555
``benches/qvco.sp``            1231               real tank loads
``benches/div_toggle.sp``      146
``benches/cp.sp``              109
``benches/refbuf.sp``          42
``benches/refbuf_quiet.sp``    31 to 43
``benches/pfd.sp``             37
============================== ================== ===================================

Oscillator
----------

========================================== ================= ============================
Figure                                     Value             Testbench
========================================== ================= ============================
Band over 16 codes, Vtune 0.30 to 0.70 VDD 4.714 to 5.259 GHz ``benches/qvco.sp``
Code 0 at 0.80 VDD                         5.271 GHz         ``benches/qvco.sp``
Least overlap of adjacent codes            60.4 %            ``benches/qvco.sp``
Largest bank step at 0.50 VDD              35.9 MHz          ``benches/qvco.sp``
Least single-ended tank amplitude          0.538 V pk        ``benches/qvco.sp``
Kvco at 0.30, 0.50, 0.70 VDD (code 7)      109, 229, 133     ``benches/qvco_kvco.sp``
                                           MHz/V
Codes 0, 7, 15 at 0.50 VDD                 5.236, 5.003,     ``benches/qvco_quad.sp``
                                           4.772 GHz
I-to-Q phase at codes 0, 7, 15             +90.37, +90.22,   ``benches/qvco_quad.sp``
                                           +90.02 deg
Differential amplitude, I and Q tank       0.98, 1.01 V pk   ``benches/qvco_quad.sp``
Core current                               12.1 mA           ``benches/qvco_quad.sp``
Return to I leading Q after a kick that    +90.2 deg at      ``benches/qvco_order.sp``
puts Q ahead (code 7)                      36 ns
Frequency at 50 and 200 steps a cycle      4.9642,           ``benches/qvco_steps.sp``
(code 8)                                   4.9666 GHz
========================================== ================= ============================

``benches/qvco.sp`` holds the core, the coils, both divide-by-2 cells (the I
one clocking the divide-by-16), both I/Q buffers into their serializer loads
and the estimated wire loads. The other oscillator testbenches load each tank
node with an estimate of 20 fF for the divider and 20 fF for the buffer. I
leads Q by 90 degrees: ``i_p`` peaks a quarter period before ``q_p``. The
tuning curves are in ``doc/plots/tuning.png``.

The same range deck was run by hand at the slow and fast corners (copies of
the deck with the corner's models, supply, temperature and coil Q), which are
not yet in the sign-off configuration:

========================= ========== ========== ==========
Figure                    tt         slow       fast
========================= ========== ========== ==========
fmin (GHz)                4.714      4.776      4.641
fmax (GHz)                5.259      5.392      5.106
Least overlap (%)         60.4       55.3       65.2
Largest bank step (MHz)   35.9       41.8       29.6
Least amplitude (V pk)    0.538      0.510      0.554
CPU seconds               1231       1240       1197
========================= ========== ========== ==========

The band moves the opposite way to the plan: up at the slow corner and down
at the fast one, because the fixed device capacitance of the tank moves with
the corner. The bank step misses its 40 MHz limit at the slow corner. The
fitted bit weights are 1 : 2.07 : 4.23 : 8.54 instead of binary, and shorter
plates for bits 1 to 3 brought the slow step to 39.0 MHz in a scratch run,
which is not yet in the cell.

Dividers
--------

========================================== ============ =========================
Figure                                     Value        Testbench
========================================== ============ =========================
Ratio at 5.9 GHz and at 5.0 GHz, 0.4 V pk  32 and 32    ``benches/div_toggle.sp``
Divide-by-2 supply current at 5.9 GHz      1.52 mA      ``benches/div_toggle.sp``
Divide-by-16 supply current at 5.9 GHz     0.097 mA     ``benches/div_toggle.sp``
========================================== ============ =========================

The divide-by-2 needs at least about 0.4 V peak on each tank node. At 0.25 V
peak it divides wrongly at 5.0 GHz (a scratch run, not a testbench).

Reference buffer and PFD
------------------------

========================================== ============ ============================
Figure                                     Value        Testbench
========================================== ============ ============================
Reference buffer delay, square input       229 ps       ``benches/refbuf.sp``
ref_clk duty cycle, square input           50.2 %       ``benches/refbuf.sp``
Supply current, running                    25 uA        ``benches/refbuf.sp``
ref_clk edges in 10 us, reference stopped  0            ``benches/refbuf_quiet.sp``
PFD reset pulse (UP and DN overlap)        168 ps       ``benches/pfd.sp``
Net UP-DN width at +20 and -20 ps          23.3, -23.2  ``benches/pfd.sp``
PFD supply current at 156.25 MHz           39 uA        ``benches/pfd.sp``
========================================== ============ ============================

Charge pump and loop filter
---------------------------

========================================== ================= ===================
Figure                                     Value             Testbench
========================================== ================= ===================
UP and DN current at 0.5 VDD, trim code 2  200.6, 200.4 uA   ``benches/cp.sp``
UP-DN mismatch over 0.30 to 0.70 VDD       0.94 % worst      ``benches/cp.sp``
Trim codes 0 to 3 (UP)                     168.5, 184.5,     ``benches/cp.sp``
                                           200.6, 216.8 uA
Vtune drift, equal 150 ps pulses           1.4 uV a cycle    ``benches/cp.sp``
R1, C1, C2                                 15.5 kohm,        ``benches/lpf.sp``
                                           12.8 pF, 0.80 pF
Filter phase at 0.8 and 12.8 MHz           -48.6, -47.0 deg  ``benches/lpf.sp``
========================================== ================= ===================

Bias, comparators and output buffers
------------------------------------

========================================== ================= =====================
Figure                                     Value             Testbench
========================================== ================= =====================
Current in each nbias line                 49.8 uA           ``benches/bias.sp``
Pump reference current                     19.98 uA          ``benches/bias.sp``
vmid, vvar                                 0.601, 1.020 V    ``benches/bias.sp``
Bias block power                           0.265 mW          ``benches/bias.sp``
comp_hi trip points, rising and falling    0.847, 0.832 V    ``benches/vtcomp.sp``
comp_lo trip points, falling and rising    0.353, 0.367 V    ``benches/vtcomp.sp``
I/Q buffer output into one serializer      0.37 V pk         ``benches/iqbuf.sp``
input, single-ended
I/Q buffer supply current                  2.35 mA           ``benches/iqbuf.sp``
========================================== ================= =====================

Change table
------------

The oscillator follows the bottom-series QVCO of P. Andreani and X. Wang,
"On the phase-noise and phase-error performances of multiphase LC CMOS VCOs"
(IEEE Journal of Solid-State Circuits, 2004), sections III and V, which was
built in 0.35 um CMOS at 2 V and 2 GHz.

================== ================================ ================================ ==================================
Item               Prototype of the paper           bohquadsampler                   Reason
================== ================================ ================================ ==================================
Process and supply 0.35 um CMOS, measured at 1.3 V  SG13G2 sg13_lv, 1.2 V            the product's process and supply
Frequency          1.91 to 2.27 GHz                 4.74 to 5.29 GHz at tt           5.000 GHz for a 10 Gb/s half-rate
                                                                                     serializer
Device stack       Msw 800/0.35, Mcpt 400/0.35,     Msw 120/0.13, Mcpt 600/0.13,     at s_c = 0.5 the coil coupling
                   tail 2000/1.0 (s_c = 0.5)        tail 480/0.5 (s_c = 5)           of k = 0.01 gave 7 degrees of
                                                                                     phase error; s_c = 5 brings it to
                                                                                     about 2 arctan k
Current            16 mA                            12.1 mA                          power allocation of 14.4 mW
Tank               2 x 1.2 nH, Q about 6            1.28 nH differential,            coil outside the drawn block,
                                                    Q 10 to 12 (pi model)            Q from the corner's coil_q
Tuning             accumulation MOS varactor        4-bit cap_cmim bank and an       a 17% continuous range would
                   over the whole range             AC-coupled sg13_lv_nmos          need a Kvco far above the loop's
                                                    varactor biased at 0.90 VDD      150 to 250 MHz/V
Tuning rate        continuous only                  36 MHz a code, about 190 MHz/V   bank search sets the code, the
                                                    mean over the window             loop holds Vtune
================== ================================ ================================ ==================================
