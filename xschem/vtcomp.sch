v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=vtune}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=nbias}
C {opin.sym} -200 -140 0 0 {name=p5 lab=comp_hi}
C {opin.sym} -200 -100 0 0 {name=p6 lab=comp_lo}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RT w=0.5e-6 l=228.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=ta}
T {top of ladder, about 400k in all} 240 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=RMD w=0.5e-6 l=288.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -230 0 0 {name=l3 lab=ta}
C {lab_pin.sym} 520 -170 0 0 {name=l4 lab=tc}
T {middle of ladder} 560 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -200 0 0 {name=RHL w=0.5e-6 l=32.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -230 0 0 {name=l5 lab=tc}
C {lab_pin.sym} 840 -170 0 0 {name=l6 lab=td}
T {hysteresis of comp_lo} 880 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 -200 0 0 {name=RB w=0.5e-6 l=196e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -230 0 0 {name=l7 lab=td}
C {lab_pin.sym} 1160 -170 0 0 {name=l8 lab=te}
T {bottom of ladder} 1200 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1480 -200 0 0 {name=RHH w=0.5e-6 l=32.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -230 0 0 {name=l9 lab=te}
C {lab_pin.sym} 1480 -170 0 0 {name=l10 lab=vss}
T {hysteresis of comp_hi} 1520 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MHT l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=hs}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vss}
T {tail 10 uA} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MHA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l15 lab=h0}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vtune}
C {lab_pin.sym} 540 30 0 0 {name=l17 lab=hs}
C {lab_pin.sym} 540 0 0 0 {name=l18 lab=vss}
T {nmos pair for the 0.7 vdd input} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MHB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l19 lab=h1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=ta}
C {lab_pin.sym} 860 30 0 0 {name=l21 lab=hs}
C {lab_pin.sym} 860 0 0 0 {name=l22 lab=vss}
T {threshold side} 880 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MHLA l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l24 lab=h0}
C {lab_pin.sym} 1180 30 0 0 {name=l25 lab=h0}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vdd}
T {mirror load diode} 1200 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MHLB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=h0}
C {lab_pin.sym} 1500 30 0 0 {name=l29 lab=h1}
C {lab_pin.sym} 1500 0 0 0 {name=l30 lab=vdd}
T {mirror load} 1520 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MHG l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l32 lab=h1}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=h2}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=vdd}
T {second stage, twice MHLB for zero offset} 240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MHGL l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=h2}
C {lab_pin.sym} 500 200 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 540 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l38 lab=vss}
T {second stage load 10 uA} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MHIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=h2}
C {lab_pin.sym} 860 230 0 0 {name=l41 lab=comp_hi}
C {lab_pin.sym} 860 200 0 0 {name=l42 lab=vdd}
T {output inverter} 880 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MHIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l43 lab=comp_hi}
C {lab_pin.sym} 1140 200 0 0 {name=l44 lab=h2}
C {lab_pin.sym} 1180 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=vss}
T {output inverter} 1200 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MHS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l47 lab=te}
C {lab_pin.sym} 1460 200 0 0 {name=l48 lab=comp_hi}
C {lab_pin.sym} 1500 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1500 200 0 0 {name=l50 lab=vss}
T {shorts RHH while comp_hi is high} 1520 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MLN l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 180 400 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 220 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l54 lab=vss}
T {10 uA into the pmos diode} 240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MLP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 540 430 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=vdd}
T {pmos bias diode} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MLT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 860 430 0 0 {name=l61 lab=ls}
C {lab_pin.sym} 860 400 0 0 {name=l62 lab=vdd}
T {tail 10 uA} 880 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MLA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l63 lab=ls}
C {lab_pin.sym} 1140 400 0 0 {name=l64 lab=vtune}
C {lab_pin.sym} 1180 430 0 0 {name=l65 lab=l0}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=vdd}
T {pmos pair for the 0.3 vdd input} 1200 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MLB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=ls}
C {lab_pin.sym} 1460 400 0 0 {name=l68 lab=td}
C {lab_pin.sym} 1500 430 0 0 {name=l69 lab=l1}
C {lab_pin.sym} 1500 400 0 0 {name=l70 lab=vdd}
T {threshold side} 1520 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MLLA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l71 lab=l0}
C {lab_pin.sym} 180 600 0 0 {name=l72 lab=l1}
C {lab_pin.sym} 220 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l74 lab=vss}
T {mirror load} 240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MLLB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l75 lab=l1}
C {lab_pin.sym} 500 600 0 0 {name=l76 lab=l1}
C {lab_pin.sym} 540 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l78 lab=vss}
T {mirror load diode} 560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MLG l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l79 lab=l2}
C {lab_pin.sym} 820 600 0 0 {name=l80 lab=l0}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l82 lab=vss}
T {second stage, twice MLLA for zero offset} 880 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=MLGL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1140 600 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 1180 630 0 0 {name=l85 lab=l2}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=vdd}
T {second stage load 10 uA} 1200 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 0 {name=MLIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1460 600 0 0 {name=l88 lab=l2}
C {lab_pin.sym} 1500 630 0 0 {name=l89 lab=comp_lo}
C {lab_pin.sym} 1500 600 0 0 {name=l90 lab=vdd}
T {output inverter} 1520 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MLIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l91 lab=comp_lo}
C {lab_pin.sym} 180 800 0 0 {name=l92 lab=l2}
C {lab_pin.sym} 220 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l94 lab=vss}
T {output inverter} 240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MLS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l95 lab=tc}
C {lab_pin.sym} 500 800 0 0 {name=l96 lab=comp_lo}
C {lab_pin.sym} 540 830 0 0 {name=l97 lab=td}
C {lab_pin.sym} 540 800 0 0 {name=l98 lab=vss}
T {shorts RHL while comp_lo is high} 560 840 0 0 0.15 0.15 {}
