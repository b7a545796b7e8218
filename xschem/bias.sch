v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=en}
C {opin.sym} -200 -180 0 0 {name=p4 lab=nbias_vco}
C {opin.sym} -200 -140 0 0 {name=p5 lab=nbias_cml}
C {iopin.sym} -200 -100 0 1 {name=p6 lab=iref_cp}
C {opin.sym} -200 -60 0 0 {name=p7 lab=nbias_comp}
C {opin.sym} -200 -20 0 0 {name=p8 lab=vmid}
C {opin.sym} -200 20 0 0 {name=p9 lab=vvar}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
T {enable inverter} 240 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 500 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 -200 0 0 {name=l8 lab=vss}
T {enable inverter} 560 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l9 lab=vng}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=vng}
C {lab_pin.sym} 860 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 -200 0 0 {name=l12 lab=vss}
T {core diode, 10 uA; 8u/4u, since the core's threshold mismatch set most of the tail current's spread} 880 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -200 0 0 {name=MN2 l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -230 0 0 {name=l13 lab=vpg}
C {lab_pin.sym} 1140 -200 0 0 {name=l14 lab=vng}
C {lab_pin.sym} 1180 -170 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 1180 -200 0 0 {name=l16 lab=vss}
T {k = 4 against MN1} 1200 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 -200 0 0 {name=RS w=1e-6 l=36.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -230 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1480 -170 0 0 {name=l18 lab=vss}
T {sets 10 uA in the core} 1520 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=vpg}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=vng}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=vdd}
T {core mirror, 10 uA} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l24 lab=vpg}
C {lab_pin.sym} 540 30 0 0 {name=l25 lab=vpg}
C {lab_pin.sym} 540 0 0 0 {name=l26 lab=vdd}
T {core mirror diode} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MS1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 860 30 0 0 {name=l29 lab=x}
C {lab_pin.sym} 860 0 0 0 {name=l30 lab=vdd}
T {weak pull-up, well under 1 uA} 880 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l31 lab=x}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vng}
C {lab_pin.sym} 1180 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=vss}
T {clears x once the core runs} 1200 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l35 lab=vpg}
C {lab_pin.sym} 1460 0 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1500 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l38 lab=vss}
T {start-up kick into vpg} 1520 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l39 lab=x}
C {lab_pin.sym} 180 200 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 220 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l42 lab=vss}
T {holds x low when off} 240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=en}
C {lab_pin.sym} 540 230 0 0 {name=l45 lab=vpg}
C {lab_pin.sym} 540 200 0 0 {name=l46 lab=vdd}
T {pulls vpg to vdd when off} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l47 lab=vng}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 860 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l50 lab=vss}
T {pulls vng to vss when off} 880 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MO1 l=4u w=8u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1140 200 0 0 {name=l52 lab=vpg}
C {lab_pin.sym} 1180 230 0 0 {name=l53 lab=nbias_vco}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=vdd}
T {24 x core, 235 uA into the 8u diode for 14 mA in the tail: the core's response to the coil coupling steepens below that current} 1200 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=ND1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l55 lab=nbias_vco}
C {lab_pin.sym} 1460 200 0 0 {name=l56 lab=nbias_vco}
C {lab_pin.sym} 1500 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1500 200 0 0 {name=l58 lab=vss}
T {tail's diode, four 2u fingers like the tail's, four times the convention diode's area for half its threshold mismatch} 1520 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MZ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l59 lab=nbias_vco}
C {lab_pin.sym} 180 400 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 220 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l62 lab=vss}
T {pulls the line to vss when off} 240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MO2 l=4u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l64 lab=vpg}
C {lab_pin.sym} 540 430 0 0 {name=l65 lab=nbias_cml}
C {lab_pin.sym} 540 400 0 0 {name=l66 lab=vdd}
T {5 x core, 50 uA} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=ND2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l67 lab=nbias_cml}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=nbias_cml}
C {lab_pin.sym} 860 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l70 lab=vss}
T {bias convention diode} 880 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MZ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l71 lab=nbias_cml}
C {lab_pin.sym} 1140 400 0 0 {name=l72 lab=en_b}
C {lab_pin.sym} 1180 430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l74 lab=vss}
T {pulls the line to vss when off} 1200 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MO3 l=4u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1460 400 0 0 {name=l76 lab=vpg}
C {lab_pin.sym} 1500 430 0 0 {name=l77 lab=nbias_comp}
C {lab_pin.sym} 1500 400 0 0 {name=l78 lab=vdd}
T {5 x core, 50 uA} 1520 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=ND3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l79 lab=nbias_comp}
C {lab_pin.sym} 180 600 0 0 {name=l80 lab=nbias_comp}
C {lab_pin.sym} 220 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l82 lab=vss}
T {bias convention diode} 240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MZ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l83 lab=nbias_comp}
C {lab_pin.sym} 500 600 0 0 {name=l84 lab=en_b}
C {lab_pin.sym} 540 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l86 lab=vss}
T {pulls the line to vss when off} 560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MF l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l87 lab=foot}
C {lab_pin.sym} 820 600 0 0 {name=l88 lab=en}
C {lab_pin.sym} 860 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l90 lab=vss}
T {divider footer, under 1 mV drop at 20 uA} 880 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 600 0 0 {name=RM1 w=0.5e-6 l=155e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1160 630 0 0 {name=l92 lab=vmid}
T {80k, vmid source 40k} 1200 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 600 0 0 {name=RM2 w=0.5e-6 l=155e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 570 0 0 {name=l93 lab=vmid}
C {lab_pin.sym} 1480 630 0 0 {name=l94 lab=foot}
T {80k, matches RM1} 1520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RV1 w=0.5e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 200 830 0 0 {name=l96 lab=vvar}
T {vvar top, 30.5u of the 388.8u string, 0.90 vdd under the core's 600k ladder} 240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RV2 w=0.5e-6 l=358.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l97 lab=vvar}
C {lab_pin.sym} 520 830 0 0 {name=l98 lab=foot}
T {unloaded, vvar is vdd x l(RV2)/388.8u. to change it, move length between RV1 and RV2 and keep the sum at 388.8u} 560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 800 0 0 {name=RR1 w=0.5e-6 l=291.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 840 830 0 0 {name=l100 lab=vref}
T {three quarters} 880 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 800 0 0 {name=RR2 w=0.5e-6 l=97.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 770 0 0 {name=l101 lab=vref}
C {lab_pin.sym} 1160 830 0 0 {name=l102 lab=foot}
T {vref = vdd/4} 1200 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 800 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1460 800 0 0 {name=l104 lab=vpg}
C {lab_pin.sym} 1500 830 0 0 {name=l105 lab=vtp}
C {lab_pin.sym} 1500 800 0 0 {name=l106 lab=vdd}
T {amplifier tail, 5 uA} 1520 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l107 lab=vtp}
C {lab_pin.sym} 180 1000 0 0 {name=l108 lab=vs}
C {lab_pin.sym} 220 1030 0 0 {name=l109 lab=a0}
C {lab_pin.sym} 220 1000 0 0 {name=l110 lab=vdd}
T {pmos pair because the inputs sit at vdd/4} 240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l111 lab=vtp}
C {lab_pin.sym} 500 1000 0 0 {name=l112 lab=vref}
C {lab_pin.sym} 540 1030 0 0 {name=l113 lab=a1}
C {lab_pin.sym} 540 1000 0 0 {name=l114 lab=vdd}
T {input pair} 560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=ML1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l115 lab=a0}
C {lab_pin.sym} 820 1000 0 0 {name=l116 lab=a0}
C {lab_pin.sym} 860 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l118 lab=vss}
T {mirror load} 880 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=ML2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l119 lab=a1}
C {lab_pin.sym} 1140 1000 0 0 {name=l120 lab=a0}
C {lab_pin.sym} 1180 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=vss}
T {mirror load} 1200 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1000 0 0 {name=MG l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l123 lab=vgo}
C {lab_pin.sym} 1460 1000 0 0 {name=l124 lab=a1}
C {lab_pin.sym} 1500 1030 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1500 1000 0 0 {name=l126 lab=vss}
T {second stage, 5 uA} 1520 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MGL l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l128 lab=vpg}
C {lab_pin.sym} 220 1230 0 0 {name=l129 lab=vgo}
C {lab_pin.sym} 220 1200 0 0 {name=l130 lab=vdd}
T {second stage load} 240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l131 lab=a1}
C {lab_pin.sym} 520 1230 0 0 {name=l132 lab=vgo}
T {miller compensation, 0.5 pF} 560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MZ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l133 lab=vgo}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=en_b}
C {lab_pin.sym} 860 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l136 lab=vss}
T {turns MV off when disabled} 880 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1200 0 0 {name=MV l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l137 lab=iref_cp}
C {lab_pin.sym} 1140 1200 0 0 {name=l138 lab=vgo}
C {lab_pin.sym} 1180 1230 0 0 {name=l139 lab=vs}
C {lab_pin.sym} 1180 1200 0 0 {name=l140 lab=vss}
T {sinks iref_cp, wide for a low vgs} 1200 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 1200 0 0 {name=RI w=1e-6 l=58.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1170 0 0 {name=l141 lab=vs}
C {lab_pin.sym} 1480 1230 0 0 {name=l142 lab=vss}
T {15k on rppd w=1u like R1, so Icp R1 tracks the resistor corner} 1520 1240 0 0 0.15 0.15 {}
