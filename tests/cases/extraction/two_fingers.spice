* NGSPICE file in the form Magic writes: two switch fingers with source and drain swapped, a varactor of two
* fingers on one net, a capacitor, a resistor whose body is a net of its own, and wiring capacitance
.subckt cell_flat
X0 out in mid vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u
X1 mid in out vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X2 tune gate tune vss sg13_lv_nmos ad=0.76p pd=4.38u as=4.5p ps=0.05m w=4u l=0.25u
X3 tune gate tune vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.25u
X4 out gate cap_cmim l=20.8u w=20.8u
X5 gate vdd vss rppd l=8.24u w=0.5u
C0 out vss 10.5f
C1 vss out 0.5f $ **FLOATING
C2 a_100_200# vss 3f
C3 out in 2f
.ends
