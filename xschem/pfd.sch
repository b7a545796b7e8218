v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=div}
C {opin.sym} -400 -440 0 1 {name=p5 lab=up}
C {opin.sym} -400 -400 0 1 {name=p6 lab=up_b}
C {opin.sym} -400 -360 0 1 {name=p7 lab=dn}
C {opin.sym} -400 -320 0 1 {name=p8 lab=dn_b}
T {up flip-flop} 0 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Mu1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=pu}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {arm, off during reset} 40 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=Mu2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l5 lab=pu}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 -350 0 0 {name=l7 lab=xu}
C {lab_pin.sym} 20 -380 0 0 {name=l8 lab=vdd}
T {arms while the clock is low} 40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=Mu3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l9 lab=xu}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -260 0 0 {name=l12 lab=vss}
T {disarm on reset} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=Mu4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 320 -470 0 0 {name=l15 lab=yu}
C {lab_pin.sym} 320 -500 0 0 {name=l16 lab=vdd}
T {clears the output while disarmed} 340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=Mu5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 0 {name=l17 lab=yu}
C {lab_pin.sym} 280 -380 0 0 {name=l18 lab=xu}
C {lab_pin.sym} 320 -350 0 0 {name=l19 lab=nu}
C {lab_pin.sym} 320 -380 0 0 {name=l20 lab=vss}
T {sets on the rising clock edge} 340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=Mu6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 0 {name=l21 lab=nu}
C {lab_pin.sym} 280 -260 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 320 -230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -260 0 0 {name=l24 lab=vss}
T {clock at the rail side} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=Mu7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l26 lab=ku}
C {lab_pin.sym} 320 -110 0 0 {name=l27 lab=yu}
C {lab_pin.sym} 320 -140 0 0 {name=l28 lab=vdd}
T {weak keeper, holds the output state between edges} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=Mu8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=l29 lab=yu}
C {lab_pin.sym} 280 -20 0 0 {name=l30 lab=ku}
C {lab_pin.sym} 320 10 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 -20 0 0 {name=l32 lab=vss}
T {weak keeper} 340 -30 0 0 0.2 0.2 {}
T {up and up_b drivers} 600 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=Mu9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l33 lab=yu}
C {lab_pin.sym} 580 -500 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 620 -470 0 0 {name=l35 lab=tu}
C {lab_pin.sym} 620 -500 0 0 {name=l36 lab=vss}
T {pass gate, matches one inverter delay} 640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 0 {name=Mu10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -410 0 0 {name=l37 lab=tu}
C {lab_pin.sym} 580 -380 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 620 -350 0 0 {name=l39 lab=yu}
C {lab_pin.sym} 620 -380 0 0 {name=l40 lab=vdd}
T {pass gate} 640 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=Mu11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -260 0 0 {name=l42 lab=tu}
C {lab_pin.sym} 620 -230 0 0 {name=l43 lab=up}
C {lab_pin.sym} 620 -260 0 0 {name=l44 lab=vdd}
T {drives a pump switch, about 10 fF} 640 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=Mu12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l45 lab=up}
C {lab_pin.sym} 580 -140 0 0 {name=l46 lab=tu}
C {lab_pin.sym} 620 -110 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 -140 0 0 {name=l48 lab=vss}
T {drives a pump switch} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=Mu13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 -500 0 0 {name=l50 lab=yu}
C {lab_pin.sym} 920 -470 0 0 {name=l51 lab=ku}
C {lab_pin.sym} 920 -500 0 0 {name=l52 lab=vdd}
T {complement path} 940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=Mu14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 0 {name=l53 lab=ku}
C {lab_pin.sym} 880 -380 0 0 {name=l54 lab=yu}
C {lab_pin.sym} 920 -350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 -380 0 0 {name=l56 lab=vss}
T {complement path} 940 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=Mu15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 880 -260 0 0 {name=l58 lab=ku}
C {lab_pin.sym} 920 -230 0 0 {name=l59 lab=up_b}
C {lab_pin.sym} 920 -260 0 0 {name=l60 lab=vdd}
T {drives a pump switch, about 10 fF} 940 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=Mu16 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l61 lab=up_b}
C {lab_pin.sym} 880 -140 0 0 {name=l62 lab=ku}
C {lab_pin.sym} 920 -110 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 -140 0 0 {name=l64 lab=vss}
T {drives a pump switch} 940 -150 0 0 0.2 0.2 {}
T {dn flip-flop} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 330 0 0 {name=l67 lab=pd}
C {lab_pin.sym} 20 300 0 0 {name=l68 lab=vdd}
T {arm, off during reset} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l69 lab=pd}
C {lab_pin.sym} -20 420 0 0 {name=l70 lab=div}
C {lab_pin.sym} 20 450 0 0 {name=l71 lab=xd}
C {lab_pin.sym} 20 420 0 0 {name=l72 lab=vdd}
T {arms while the clock is low} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=Md3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l73 lab=xd}
C {lab_pin.sym} -20 540 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 540 0 0 {name=l76 lab=vss}
T {disarm on reset} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Md4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l78 lab=xd}
C {lab_pin.sym} 320 330 0 0 {name=l79 lab=yd}
C {lab_pin.sym} 320 300 0 0 {name=l80 lab=vdd}
T {clears the output while disarmed} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=Md5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l81 lab=yd}
C {lab_pin.sym} 280 420 0 0 {name=l82 lab=xd}
C {lab_pin.sym} 320 450 0 0 {name=l83 lab=nd}
C {lab_pin.sym} 320 420 0 0 {name=l84 lab=vss}
T {sets on the rising clock edge} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=Md6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l85 lab=nd}
C {lab_pin.sym} 280 540 0 0 {name=l86 lab=div}
C {lab_pin.sym} 320 570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 540 0 0 {name=l88 lab=vss}
T {clock at the rail side} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=Md7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l90 lab=kd}
C {lab_pin.sym} 320 690 0 0 {name=l91 lab=yd}
C {lab_pin.sym} 320 660 0 0 {name=l92 lab=vdd}
T {weak keeper, holds the output state between edges} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=Md8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l93 lab=yd}
C {lab_pin.sym} 280 780 0 0 {name=l94 lab=kd}
C {lab_pin.sym} 320 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l96 lab=vss}
T {weak keeper} 340 770 0 0 0.2 0.2 {}
T {dn and dn_b drivers} 600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Md9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l97 lab=yd}
C {lab_pin.sym} 580 300 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l99 lab=td}
C {lab_pin.sym} 620 300 0 0 {name=l100 lab=vss}
T {pass gate, matches one inverter delay} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=Md10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l101 lab=td}
C {lab_pin.sym} 580 420 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l103 lab=yd}
C {lab_pin.sym} 620 420 0 0 {name=l104 lab=vdd}
T {pass gate} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=Md11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 580 540 0 0 {name=l106 lab=td}
C {lab_pin.sym} 620 570 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 620 540 0 0 {name=l108 lab=vdd}
T {drives a pump switch, about 10 fF} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=Md12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 580 660 0 0 {name=l110 lab=td}
C {lab_pin.sym} 620 690 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l112 lab=vss}
T {drives a pump switch} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=Md13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l114 lab=yd}
C {lab_pin.sym} 920 330 0 0 {name=l115 lab=kd}
C {lab_pin.sym} 920 300 0 0 {name=l116 lab=vdd}
T {complement path} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=Md14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l117 lab=kd}
C {lab_pin.sym} 880 420 0 0 {name=l118 lab=yd}
C {lab_pin.sym} 920 450 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 920 420 0 0 {name=l120 lab=vss}
T {complement path} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=Md15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 880 540 0 0 {name=l122 lab=kd}
C {lab_pin.sym} 920 570 0 0 {name=l123 lab=dn_b}
C {lab_pin.sym} 920 540 0 0 {name=l124 lab=vdd}
T {drives a pump switch, about 10 fF} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=Md16 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l125 lab=dn_b}
C {lab_pin.sym} 880 660 0 0 {name=l126 lab=kd}
C {lab_pin.sym} 920 690 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 660 0 0 {name=l128 lab=vss}
T {drives a pump switch} 940 650 0 0 0.2 0.2 {}
T {reset} 1300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1280 -500 0 0 {name=l130 lab=up_b}
C {lab_pin.sym} 1320 -470 0 0 {name=l131 lab=rp}
C {lab_pin.sym} 1320 -500 0 0 {name=l132 lab=vdd}
T {and of the final outputs, so a lagging pulse is full before reset; 2u, half of the nor's pull-up} 1340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -380 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 0 {name=l133 lab=rp}
C {lab_pin.sym} 1280 -380 0 0 {name=l134 lab=dn_b}
C {lab_pin.sym} 1320 -350 0 0 {name=l135 lab=rst}
C {lab_pin.sym} 1320 -380 0 0 {name=l136 lab=vdd}
T {series pull-up, half of the nor's pull-up} 1340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -260 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 1280 -260 0 0 {name=l138 lab=up_b}
C {lab_pin.sym} 1320 -230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1320 -260 0 0 {name=l140 lab=vss}
T {nor pull-down} 1340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 1280 -140 0 0 {name=l142 lab=dn_b}
C {lab_pin.sym} 1320 -110 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1320 -140 0 0 {name=l144 lab=vss}
T {nor pull-down} 1340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MR5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l146 lab=dn_b}
C {lab_pin.sym} 1720 -470 0 0 {name=l147 lab=rq}
C {lab_pin.sym} 1720 -500 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -380 0 0 {name=MR6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 0 {name=l149 lab=rq}
C {lab_pin.sym} 1680 -380 0 0 {name=l150 lab=up_b}
C {lab_pin.sym} 1720 -350 0 0 {name=l151 lab=rst}
C {lab_pin.sym} 1720 -380 0 0 {name=l152 lab=vdd}
T {second pull-up stack in the opposite order, so up_b and dn_b each drive one top and one bottom gate} 1740 -510 0 0 0.2 0.2 {}
T {series pull-up} 1740 -390 0 0 0.2 0.2 {}
