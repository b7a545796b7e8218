Lock bench failures
===================

Static phase offset from a slow divider edge
--------------------------------------------

The first 62-cycle run of the behavioural top (``spice/pll_behav.spice``) at tt started at 150 ps and settled to a
steady PFD error of about -62 ps, so lock_error_ps read 63.4. The behavioural divider used an edge sharpness of 8,
which gives a div_clk edge of 280 ps (10 to 90%) against 34 ps on ref_clk. The clock-to-output delay of the kit
flip-flop in the PFD grows with the clock's edge time, so the loop settled where the two flip-flop outputs rose
together and not where the two clocks crossed mid-supply.

The sharpness was raised to 60 in the model default and in the behavioural top, which gives an edge of about
37 ps. A fitted divider must also match the edge time of the TSPC output buffer, not only its phase.

Static phase offset of about -18 ps on the whole loop
-----------------------------------------------------

The lock run at tt from the settled start (code 9, preset 0.664 V after the free run) settled toward about
-18 ps, so lock_error_ps read 20.77 over the last ten of 57 comparisons, and the error never stayed inside
15 ps, 10% of the 150 ps step. The model's settling time needs that band, so no agreement was read. The
settling top with the same pfd and cp settles toward about -14 ps. Both point to net charge from the pfd
and cp at zero phase error, the static offset that the pump testbench measures. Not fixed here.
