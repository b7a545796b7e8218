Model design failures
=====================

Open-loop gain 2 pi too high
----------------------------

The first open-loop gain multiplied Icp, not Icp/(2 pi), by the oscillator's 2 pi Kvco/s, so with the
loop of the first transistor lock (Kvco 109 MHz/V, Icp 200 uA, R1 15.5 kohm, C1 12.8 pF, C2 0.80 pF) it
gave a bandwidth of 13.96 MHz instead of 2.57 MHz. The PFD gain is Icp/(2 pi) per radian, and Kvco is in
Hz/V, so the two factors of 2 pi cancel. A test now holds the function to 2.57 MHz for that loop and to
48.2 degrees with C2 at 2.0 pF.

Floating tank nets in the filter deck
-------------------------------------

The filter deck first carried the core's wire-load subcircuit to put its 15 fF on vtune, and its four tank
capacitors hung on nets with no DC path. The operating point failed at every Vtune step with a singular
matrix at tank_ip. The subcircuit was dropped, because the tank's port capacitance run already holds the
core's vtune wire, and counting it in the filter deck as well would have added it twice.

Bank frequency out of order between runs
----------------------------------------

A signoff run at tt, made while the core schematic was being changed, read code 7 at 5.064 GHz and code 8
at 5.150 GHz at 0.5 VDD and -40 C, and the scaled surface then held no code at -40 C. With the core's later
netlist the same codes, run alone and in one process, were in order (5.044, 5.013 and 4.983 GHz for codes
7, 8 and 9), so the cause was not found. The
bench now stops with the frequencies listed when the bank frequency does not fall with the code, and
names each run after its temperature so that no log is overwritten.
