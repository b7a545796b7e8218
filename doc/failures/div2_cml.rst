div2_cml design failures
========================

Latches that did not steer
--------------------------

The first sizing (0.8 mA tails, 3u input and regeneration pairs, 500 ohm loads) never divided at 5 or 5.8 GHz with 0.4 V peak on the clock inputs. Because the clock gates sit at VDD in DC, the pairs above them needed about 0.9 V of gate drive at 0.8 mA, which put their common source at 0.28 V and the tail node at 0.19 V. The clock device on the low side (gate at 0.8 V) then stayed on, track and hold ran at once and the latch loop gain stayed below 1, so both outputs rested at the balanced level. A scratch run with the clock centred at 0.75 V divided correctly, which confirmed the cause.

The pairs were widened to 10u and the tails lowered to 0.6 mA, the clock pair was widened to 8u and the loads raised to 826 ohm. With a static 0.4 V clock the conducting common source now sits near 0.4 V and the tail node near 0.35 V, and the cell divides from 2 to 11 GHz at tt.

No start from the balanced operating point
------------------------------------------

With a perfectly symmetric netlist and clock, the transient starts from the balanced DC solution and the differential state stays at zero, so the divider never starts in simulation. A real circuit leaves this point on its own offset and noise. Every deck that holds the cell sets an initial condition on the master latch (``.ic v(<instance>.qm_p)={vdd} v(<instance>.qm_n)={vdd-0.4}``).
