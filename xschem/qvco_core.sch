v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 1 {name=p3 lab=i_p}
C {iopin.sym} -400 -480 0 1 {name=p4 lab=i_n}
C {iopin.sym} -400 -440 0 1 {name=p5 lab=q_p}
C {iopin.sym} -400 -400 0 1 {name=p6 lab=q_n}
C {iopin.sym} -400 -360 0 1 {name=p7 lab=ctap}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vtune}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=b0}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=b1}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=b2}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=b3}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=nbias}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=vvar}
T {ctap only passes the coil center tap to the level above} -340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=i_p}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=i_n}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=si_p}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {switch 120u/0.13u, 3 mA mean, regenerates its tank} 70 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M2 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l5 lab=i_n}
C {lab_pin.sym} -20 -450 0 0 {name=l6 lab=i_p}
C {lab_pin.sym} 20 -420 0 0 {name=l7 lab=si_n}
C {lab_pin.sym} 20 -450 0 0 {name=l8 lab=vss}
T {switch 120u/0.13u, 3 mA mean, regenerates its tank} 70 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M3 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=q_p}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=q_n}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=sq_p}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vss}
T {switch 120u/0.13u, 3 mA mean, regenerates its tank} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M4 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l13 lab=q_n}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=q_p}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=sq_n}
C {lab_pin.sym} 20 -150 0 0 {name=l16 lab=vss}
T {switch 120u/0.13u, 3 mA mean, regenerates its tank} 70 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=M5 l=0.13u w=600u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 0 {name=l17 lab=si_p}
C {lab_pin.sym} 480 -600 0 0 {name=l18 lab=q_p}
C {lab_pin.sym} 520 -570 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 520 -600 0 0 {name=l20 lab=vss}
T {coupling 600u/0.13u, s_c = 5 keeps the k phase error near 2 arctan k} 570 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -450 0 0 {name=M6 l=0.13u w=600u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l21 lab=si_n}
C {lab_pin.sym} 480 -450 0 0 {name=l22 lab=q_n}
C {lab_pin.sym} 520 -420 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 520 -450 0 0 {name=l24 lab=vss}
T {coupling 600u/0.13u, s_c = 5 keeps the k phase error near 2 arctan k} 570 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M7 l=0.13u w=600u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l25 lab=sq_p}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=i_n}
C {lab_pin.sym} 520 -270 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 520 -300 0 0 {name=l28 lab=vss}
T {coupling 600u/0.13u, s_c = 5 keeps the k phase error near 2 arctan k} 570 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M8 l=0.13u w=600u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l29 lab=sq_n}
C {lab_pin.sym} 480 -150 0 0 {name=l30 lab=i_p}
C {lab_pin.sym} 520 -120 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 520 -150 0 0 {name=l32 lab=vss}
T {coupling 600u/0.13u, s_c = 5 keeps the k phase error near 2 arctan k} 570 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M9 l=0.5u w=480u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 520 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l36 lab=vss}
T {tail 240 x the 2u/0.5u diode for 12 mA, 2u fingers like the diode} 570 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=C1 model=cap_cmim w=21.61e-6 l=21.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l200 lab=i_p}
C {lab_pin.sym} 1000 -570 0 0 {name=l201 lab=ga_ip}
T {coupling 21.61u x 21.61u, about 3 x the section} 1050 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -450 0 0 {name=R1 w=0.5e-6 l=7.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -480 0 0 {name=l202 lab=ga_ip}
C {lab_pin.sym} 1000 -420 0 0 {name=l203 lab=vdd}
T {feed 4.1k keeps the 3k feed's time constant} 1050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -300 0 0 {name=M10 l=0.25u w=60.48u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l204 lab=vtune}
C {lab_pin.sym} 980 -300 0 0 {name=l205 lab=ga_ip}
C {lab_pin.sym} 1020 -270 0 0 {name=l206 lab=vtune}
C {lab_pin.sym} 1020 -300 0 0 {name=l207 lab=vtune}
T {upper section 60.48u/0.25u, biased from vdd, covers the top of the window; in an isolated p-well with its bulk on vtune, so its gate sees vdd less vtune} 1070 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=C2 model=cap_cmim w=21.61e-6 l=21.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 0 {name=l208 lab=i_n}
C {lab_pin.sym} 1400 -570 0 0 {name=l209 lab=ga_in}
C {sg13g2_pr/rppd.sym} 1400 -450 0 0 {name=R2 w=0.5e-6 l=7.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -480 0 0 {name=l210 lab=ga_in}
C {lab_pin.sym} 1400 -420 0 0 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 -300 0 0 {name=M11 l=0.25u w=60.48u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l212 lab=vtune}
C {lab_pin.sym} 1380 -300 0 0 {name=l213 lab=ga_in}
C {lab_pin.sym} 1420 -270 0 0 {name=l214 lab=vtune}
C {lab_pin.sym} 1420 -300 0 0 {name=l215 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=C3 model=cap_cmim w=21.61e-6 l=21.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l216 lab=q_p}
C {lab_pin.sym} 1800 -570 0 0 {name=l217 lab=ga_qp}
C {sg13g2_pr/rppd.sym} 1800 -450 0 0 {name=R3 w=0.5e-6 l=7.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -480 0 0 {name=l218 lab=ga_qp}
C {lab_pin.sym} 1800 -420 0 0 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 -300 0 0 {name=M12 l=0.25u w=60.48u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l220 lab=vtune}
C {lab_pin.sym} 1780 -300 0 0 {name=l221 lab=ga_qp}
C {lab_pin.sym} 1820 -270 0 0 {name=l222 lab=vtune}
C {lab_pin.sym} 1820 -300 0 0 {name=l223 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 2200 -600 0 0 {name=C4 model=cap_cmim w=21.61e-6 l=21.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -630 0 0 {name=l224 lab=q_n}
C {lab_pin.sym} 2200 -570 0 0 {name=l225 lab=ga_qn}
C {sg13g2_pr/rppd.sym} 2200 -450 0 0 {name=R4 w=0.5e-6 l=7.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -480 0 0 {name=l226 lab=ga_qn}
C {lab_pin.sym} 2200 -420 0 0 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -300 0 0 {name=M13 l=0.25u w=60.48u ng=14 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l228 lab=vtune}
C {lab_pin.sym} 2180 -300 0 0 {name=l229 lab=ga_qn}
C {lab_pin.sym} 2220 -270 0 0 {name=l230 lab=vtune}
C {lab_pin.sym} 2220 -300 0 0 {name=l231 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 2600 -600 0 0 {name=C22 model=cap_cmim w=19.43e-6 l=19.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -630 0 0 {name=l232 lab=i_p}
C {lab_pin.sym} 2600 -570 0 0 {name=l233 lab=gb_ip}
T {coupling 19.43u x 19.43u, about 3 x the section} 2650 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -450 0 0 {name=R24 w=0.5e-6 l=9.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -480 0 0 {name=l234 lab=gb_ip}
C {lab_pin.sym} 2600 -420 0 0 {name=l235 lab=vlow}
T {feed 4.9k keeps the 3k feed's time constant} 2650 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2600 -300 0 0 {name=M30 l=0.25u w=51.84u ng=12 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l236 lab=vtune}
C {lab_pin.sym} 2580 -300 0 0 {name=l237 lab=gb_ip}
C {lab_pin.sym} 2620 -270 0 0 {name=l238 lab=vtune}
C {lab_pin.sym} 2620 -300 0 0 {name=l239 lab=vss}
T {lower section 51.84u/0.25u, biased from vlow, covers the bottom of the window} 2670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -600 0 0 {name=C23 model=cap_cmim w=19.43e-6 l=19.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -630 0 0 {name=l240 lab=i_n}
C {lab_pin.sym} 3000 -570 0 0 {name=l241 lab=gb_in}
C {sg13g2_pr/rppd.sym} 3000 -450 0 0 {name=R25 w=0.5e-6 l=9.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -480 0 0 {name=l242 lab=gb_in}
C {lab_pin.sym} 3000 -420 0 0 {name=l243 lab=vlow}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3000 -300 0 0 {name=M31 l=0.25u w=51.84u ng=12 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l244 lab=vtune}
C {lab_pin.sym} 2980 -300 0 0 {name=l245 lab=gb_in}
C {lab_pin.sym} 3020 -270 0 0 {name=l246 lab=vtune}
C {lab_pin.sym} 3020 -300 0 0 {name=l247 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 -600 0 0 {name=C24 model=cap_cmim w=19.43e-6 l=19.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -630 0 0 {name=l248 lab=q_p}
C {lab_pin.sym} 3400 -570 0 0 {name=l249 lab=gb_qp}
C {sg13g2_pr/rppd.sym} 3400 -450 0 0 {name=R26 w=0.5e-6 l=9.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -480 0 0 {name=l250 lab=gb_qp}
C {lab_pin.sym} 3400 -420 0 0 {name=l251 lab=vlow}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3400 -300 0 0 {name=M32 l=0.25u w=51.84u ng=12 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 0 {name=l252 lab=vtune}
C {lab_pin.sym} 3380 -300 0 0 {name=l253 lab=gb_qp}
C {lab_pin.sym} 3420 -270 0 0 {name=l254 lab=vtune}
C {lab_pin.sym} 3420 -300 0 0 {name=l255 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3800 -600 0 0 {name=C25 model=cap_cmim w=19.43e-6 l=19.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -630 0 0 {name=l256 lab=q_n}
C {lab_pin.sym} 3800 -570 0 0 {name=l257 lab=gb_qn}
C {sg13g2_pr/rppd.sym} 3800 -450 0 0 {name=R27 w=0.5e-6 l=9.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -480 0 0 {name=l258 lab=gb_qn}
C {lab_pin.sym} 3800 -420 0 0 {name=l259 lab=vlow}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3800 -300 0 0 {name=M33 l=0.25u w=51.84u ng=12 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 0 {name=l260 lab=vtune}
C {lab_pin.sym} 3780 -300 0 0 {name=l261 lab=gb_qn}
C {lab_pin.sym} 3820 -270 0 0 {name=l262 lab=vtune}
C {lab_pin.sym} 3820 -300 0 0 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l69 lab=vbank}
C {lab_pin.sym} 980 -100 0 0 {name=l70 lab=b0}
C {lab_pin.sym} 1020 -70 0 0 {name=l71 lab=b0_b}
C {lab_pin.sym} 1020 -100 0 0 {name=l72 lab=vbank}
T {inverter holds the bank nodes at vbank when the bit is off, source and well on vbank} 1070 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l73 lab=b0_b}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=b0}
C {lab_pin.sym} 1020 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l76 lab=vss}
T {inverter pull-down, static load only} 1070 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l77 lab=vbank}
C {lab_pin.sym} 1380 -100 0 0 {name=l78 lab=b1}
C {lab_pin.sym} 1420 -70 0 0 {name=l79 lab=b1_b}
C {lab_pin.sym} 1420 -100 0 0 {name=l80 lab=vbank}
T {inverter holds the bank nodes at vbank when the bit is off, source and well on vbank} 1470 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l81 lab=b1_b}
C {lab_pin.sym} 1380 0 0 0 {name=l82 lab=b1}
C {lab_pin.sym} 1420 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l84 lab=vss}
T {inverter pull-down, static load only} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l85 lab=vbank}
C {lab_pin.sym} 1780 -100 0 0 {name=l86 lab=b2}
C {lab_pin.sym} 1820 -70 0 0 {name=l87 lab=b2_b}
C {lab_pin.sym} 1820 -100 0 0 {name=l88 lab=vbank}
T {inverter holds the bank nodes at vbank when the bit is off, source and well on vbank} 1870 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l89 lab=b2_b}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=b2}
C {lab_pin.sym} 1820 30 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l92 lab=vss}
T {inverter pull-down, static load only} 1870 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l93 lab=vbank}
C {lab_pin.sym} 2180 -100 0 0 {name=l94 lab=b3}
C {lab_pin.sym} 2220 -70 0 0 {name=l95 lab=b3_b}
C {lab_pin.sym} 2220 -100 0 0 {name=l96 lab=vbank}
T {inverter holds the bank nodes at vbank when the bit is off, source and well on vbank} 2270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l97 lab=b3_b}
C {lab_pin.sym} 2180 0 0 0 {name=l98 lab=b3}
C {lab_pin.sym} 2220 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l100 lab=vss}
T {inverter pull-down, static load only} 2270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C5 model=cap_cmim w=3.75e-6 l=4.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l101 lab=i_p}
C {lab_pin.sym} 0 330 0 0 {name=l102 lab=bi0_p}
T {bit 0: 3.75u x 4.75u, 27 fF, half of bit 1 in step on the extracted core} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C6 model=cap_cmim w=3.75e-6 l=4.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l103 lab=i_n}
C {lab_pin.sym} 0 630 0 0 {name=l104 lab=bi0_n}
T {bit 0: 27 fF} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M22 l=0.13u w=7.84u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l105 lab=bi0_p}
C {lab_pin.sym} -20 450 0 0 {name=l106 lab=b0}
C {lab_pin.sym} 20 480 0 0 {name=l107 lab=bi0_n}
C {lab_pin.sym} 20 450 0 0 {name=l108 lab=vss}
T {7.84u gives a bit Q near 30 by hand} 70 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 300 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 270 0 0 {name=l109 lab=bi0_p}
C {lab_pin.sym} 250 330 0 0 {name=l110 lab=b0_b}
T {20k bias to vbank when off and to vss when on} 300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 600 0 0 {name=R6 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 570 0 0 {name=l111 lab=bi0_n}
C {lab_pin.sym} 250 630 0 0 {name=l112 lab=b0_b}
T {20k bias} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C7 model=cap_cmim w=3.75e-6 l=8.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l113 lab=i_p}
C {lab_pin.sym} 400 330 0 0 {name=l114 lab=bi1_p}
T {bit 1: plate 8.31u, 12% over the first sizing for range margin on the extracted core} 450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C8 model=cap_cmim w=3.75e-6 l=8.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l115 lab=i_n}
C {lab_pin.sym} 400 630 0 0 {name=l116 lab=bi1_n}
T {bit 1: plate 8.31u} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M23 l=0.13u w=15.68u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l117 lab=bi1_p}
C {lab_pin.sym} 380 450 0 0 {name=l118 lab=b1}
C {lab_pin.sym} 420 480 0 0 {name=l119 lab=bi1_n}
C {lab_pin.sym} 420 450 0 0 {name=l120 lab=vss}
T {15.68u gives a bit Q near 30 by hand} 470 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 300 0 0 {name=R7 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 270 0 0 {name=l121 lab=bi1_p}
C {lab_pin.sym} 650 330 0 0 {name=l122 lab=b1_b}
T {20k bias to vbank when off and to vss when on} 700 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 600 0 0 {name=R8 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 570 0 0 {name=l123 lab=bi1_n}
C {lab_pin.sym} 650 630 0 0 {name=l124 lab=b1_b}
T {20k bias} 700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C9 model=cap_cmim w=3.75e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l125 lab=i_p}
C {lab_pin.sym} 800 330 0 0 {name=l126 lab=bi2_p}
T {bit 2: plate 16.33u, as bit 1} 850 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C10 model=cap_cmim w=3.75e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l127 lab=i_n}
C {lab_pin.sym} 800 630 0 0 {name=l128 lab=bi2_n}
T {bit 2: plate 16.33u} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M24 l=0.13u w=31.36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l129 lab=bi2_p}
C {lab_pin.sym} 780 450 0 0 {name=l130 lab=b2}
C {lab_pin.sym} 820 480 0 0 {name=l131 lab=bi2_n}
C {lab_pin.sym} 820 450 0 0 {name=l132 lab=vss}
T {31.36u gives a bit Q near 30 by hand} 870 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 300 0 0 {name=R9 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 270 0 0 {name=l133 lab=bi2_p}
C {lab_pin.sym} 1050 330 0 0 {name=l134 lab=b2_b}
T {20k bias to vbank when off and to vss when on} 1100 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 600 0 0 {name=R10 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 570 0 0 {name=l135 lab=bi2_n}
C {lab_pin.sym} 1050 630 0 0 {name=l136 lab=b2_b}
T {20k bias} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C11 model=cap_cmim w=3.75e-6 l=32.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l137 lab=i_p}
C {lab_pin.sym} 1200 330 0 0 {name=l138 lab=bi3_p}
T {bit 3: plate 32.35u, as bit 1} 1250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C12 model=cap_cmim w=3.75e-6 l=32.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l139 lab=i_n}
C {lab_pin.sym} 1200 630 0 0 {name=l140 lab=bi3_n}
T {bit 3: plate 32.35u} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M25 l=0.13u w=62.72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l141 lab=bi3_p}
C {lab_pin.sym} 1180 450 0 0 {name=l142 lab=b3}
C {lab_pin.sym} 1220 480 0 0 {name=l143 lab=bi3_n}
C {lab_pin.sym} 1220 450 0 0 {name=l144 lab=vss}
T {62.72u gives a bit Q near 30 by hand} 1270 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 300 0 0 {name=R11 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 270 0 0 {name=l145 lab=bi3_p}
C {lab_pin.sym} 1450 330 0 0 {name=l146 lab=b3_b}
T {20k bias to vbank when off and to vss when on} 1500 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 600 0 0 {name=R12 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 570 0 0 {name=l147 lab=bi3_n}
C {lab_pin.sym} 1450 630 0 0 {name=l148 lab=b3_b}
T {20k bias} 1500 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C13 model=cap_cmim w=3.75e-6 l=4.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l149 lab=q_p}
C {lab_pin.sym} 0 830 0 0 {name=l150 lab=bq0_p}
T {bit 0: 3.75u x 4.75u, 27 fF, half of bit 1 in step on the extracted core} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C14 model=cap_cmim w=3.75e-6 l=4.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l151 lab=q_n}
C {lab_pin.sym} 0 1130 0 0 {name=l152 lab=bq0_n}
T {bit 0: 27 fF} 50 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=M26 l=0.13u w=7.84u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l153 lab=bq0_p}
C {lab_pin.sym} -20 950 0 0 {name=l154 lab=b0}
C {lab_pin.sym} 20 980 0 0 {name=l155 lab=bq0_n}
C {lab_pin.sym} 20 950 0 0 {name=l156 lab=vss}
T {7.84u gives a bit Q near 30 by hand} 70 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 800 0 0 {name=R13 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 770 0 0 {name=l157 lab=bq0_p}
C {lab_pin.sym} 250 830 0 0 {name=l158 lab=b0_b}
T {20k bias to vbank when off and to vss when on} 300 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1100 0 0 {name=R14 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1070 0 0 {name=l159 lab=bq0_n}
C {lab_pin.sym} 250 1130 0 0 {name=l160 lab=b0_b}
T {20k bias} 300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C15 model=cap_cmim w=3.75e-6 l=8.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l161 lab=q_p}
C {lab_pin.sym} 400 830 0 0 {name=l162 lab=bq1_p}
T {bit 1: plate 8.31u, 12% over the first sizing for range margin on the extracted core} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=C16 model=cap_cmim w=3.75e-6 l=8.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l163 lab=q_n}
C {lab_pin.sym} 400 1130 0 0 {name=l164 lab=bq1_n}
T {bit 1: plate 8.31u} 450 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=M27 l=0.13u w=15.68u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 0 {name=l165 lab=bq1_p}
C {lab_pin.sym} 380 950 0 0 {name=l166 lab=b1}
C {lab_pin.sym} 420 980 0 0 {name=l167 lab=bq1_n}
C {lab_pin.sym} 420 950 0 0 {name=l168 lab=vss}
T {15.68u gives a bit Q near 30 by hand} 470 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 800 0 0 {name=R15 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 770 0 0 {name=l169 lab=bq1_p}
C {lab_pin.sym} 650 830 0 0 {name=l170 lab=b1_b}
T {20k bias to vbank when off and to vss when on} 700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 1100 0 0 {name=R16 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 1070 0 0 {name=l171 lab=bq1_n}
C {lab_pin.sym} 650 1130 0 0 {name=l172 lab=b1_b}
T {20k bias} 700 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C17 model=cap_cmim w=3.75e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l173 lab=q_p}
C {lab_pin.sym} 800 830 0 0 {name=l174 lab=bq2_p}
T {bit 2: plate 16.33u, as bit 1} 850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=C18 model=cap_cmim w=3.75e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l175 lab=q_n}
C {lab_pin.sym} 800 1130 0 0 {name=l176 lab=bq2_n}
T {bit 2: plate 16.33u} 850 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M28 l=0.13u w=31.36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l177 lab=bq2_p}
C {lab_pin.sym} 780 950 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 820 980 0 0 {name=l179 lab=bq2_n}
C {lab_pin.sym} 820 950 0 0 {name=l180 lab=vss}
T {31.36u gives a bit Q near 30 by hand} 870 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 800 0 0 {name=R17 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 770 0 0 {name=l181 lab=bq2_p}
C {lab_pin.sym} 1050 830 0 0 {name=l182 lab=b2_b}
T {20k bias to vbank when off and to vss when on} 1100 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 1100 0 0 {name=R18 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 1070 0 0 {name=l183 lab=bq2_n}
C {lab_pin.sym} 1050 1130 0 0 {name=l184 lab=b2_b}
T {20k bias} 1100 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C19 model=cap_cmim w=3.75e-6 l=32.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l185 lab=q_p}
C {lab_pin.sym} 1200 830 0 0 {name=l186 lab=bq3_p}
T {bit 3: plate 32.35u, as bit 1} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1100 0 0 {name=C20 model=cap_cmim w=3.75e-6 l=32.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l187 lab=q_n}
C {lab_pin.sym} 1200 1130 0 0 {name=l188 lab=bq3_n}
T {bit 3: plate 32.35u} 1250 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=M29 l=0.13u w=62.72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 0 {name=l189 lab=bq3_p}
C {lab_pin.sym} 1180 950 0 0 {name=l190 lab=b3}
C {lab_pin.sym} 1220 980 0 0 {name=l191 lab=bq3_n}
C {lab_pin.sym} 1220 950 0 0 {name=l192 lab=vss}
T {62.72u gives a bit Q near 30 by hand} 1270 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 800 0 0 {name=R19 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 770 0 0 {name=l193 lab=bq3_p}
C {lab_pin.sym} 1450 830 0 0 {name=l194 lab=b3_b}
T {20k bias to vbank when off and to vss when on} 1500 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 1100 0 0 {name=R20 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 1070 0 0 {name=l195 lab=bq3_n}
C {lab_pin.sym} 1450 1130 0 0 {name=l196 lab=b3_b}
T {20k bias} 1500 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -600 0 0 {name=R21 w=0.5e-6 l=321.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -630 0 0 {name=l400 lab=vvar}
C {lab_pin.sym} 4200 -570 0 0 {name=l401 lab=vlow}
T {ladder 600k from vvar, 2.5 of its nine 129u pieces above vlow, so vlow is 0.65 vdd} 4250 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -450 0 0 {name=R22 w=0.5e-6 l=449.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -480 0 0 {name=l402 lab=vlow}
C {lab_pin.sym} 4200 -420 0 0 {name=l403 lab=vmid_ladder}
T {ladder segment, 3.5 pieces} 4250 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -300 0 0 {name=R23 w=0.5e-6 l=387e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -330 0 0 {name=l404 lab=vmid_ladder}
C {lab_pin.sym} 4200 -270 0 0 {name=l405 lab=vss}
T {ladder segment, 3 pieces} 4250 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -150 0 0 {name=C21 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -180 0 0 {name=l406 lab=vlow}
C {lab_pin.sym} 4200 -120 0 0 {name=l407 lab=vss}
T {0.6 pF holds vlow against the gates' second-harmonic current, which the four phases do not cancel} 4250 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 -600 0 0 {name=R28 w=0.5e-6 l=155e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -630 0 0 {name=l408 lab=vdd}
C {lab_pin.sym} 4600 -570 0 0 {name=l409 lab=vbank}
T {vbank divider 40k + 40k, so the bank nodes rest at 0.5 vdd when off} 4650 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 -450 0 0 {name=R29 w=0.5e-6 l=155e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -480 0 0 {name=l410 lab=vbank}
C {lab_pin.sym} 4600 -420 0 0 {name=l411 lab=vss}
T {matches R28} 4650 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -300 0 0 {name=C26 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -330 0 0 {name=l412 lab=vbank}
C {lab_pin.sym} 4600 -270 0 0 {name=l413 lab=vss}
T {0.15 pF keeps vbank quiet when a bit switches} 4650 -310 0 0 0.2 0.2 {}
T {an off bank node at vdd swung to 1.78 V against its grounded gate at fast, over the 1.65 V gate rating. At 0.5 vdd it stays near 1.1 V and above vss} 4650 -200 0 0 0.2 0.2 {}
T {the junctions of the upper sections' isolated p-wells to their nBuLay, about 67 fF each from vtune to vdd, are not drawn here: the sign-off LVS cannot compare the kit's isolbox, so layout/well_junctions.py adds them to the extraction} 4650 -150 0 0 0.2 0.2 {}
T {coupling, as the first upper} 1450 -610 0 0 0.2 0.2 {}
T {feed, as the first upper} 1450 -460 0 0 0.2 0.2 {}
T {upper section, same size} 1470 -320 0 0 0.2 0.2 {}
T {coupling, as the first upper} 1850 -610 0 0 0.2 0.2 {}
T {feed, as the first upper} 1850 -460 0 0 0.2 0.2 {}
T {upper section, same size} 1870 -320 0 0 0.2 0.2 {}
T {coupling, as the first upper} 2250 -610 0 0 0.2 0.2 {}
T {feed, as the first upper} 2250 -460 0 0 0.2 0.2 {}
T {upper section, same size} 2270 -320 0 0 0.2 0.2 {}
T {coupling, as the first lower} 3050 -610 0 0 0.2 0.2 {}
T {feed, as the first lower} 3050 -460 0 0 0.2 0.2 {}
T {lower section, same size} 3070 -320 0 0 0.2 0.2 {}
T {coupling, as the first lower} 3450 -610 0 0 0.2 0.2 {}
T {feed, as the first lower} 3450 -460 0 0 0.2 0.2 {}
T {lower section, same size} 3470 -320 0 0 0.2 0.2 {}
T {coupling, as the first lower} 3850 -610 0 0 0.2 0.2 {}
T {feed, as the first lower} 3850 -460 0 0 0.2 0.2 {}
T {lower section, same size} 3870 -320 0 0 0.2 0.2 {}
