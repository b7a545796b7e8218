v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 -440 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 -400 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 w=24u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=tail_m}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {0.6 mA tail, 40u per mA of nbias} 50 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M2 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=track_m}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=tail_m}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vss}
T {wide, so the tail node sits high and the low clock side nearly turns off} 350 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M3 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 lab=hold_m}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 620 -570 0 0 {name=l11 lab=tail_m}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=vss}
T {wide, so the tail node sits high and the low clock side nearly turns off} 650 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=M4 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l13 lab=qm_n}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=qs_n}
C {lab_pin.sym} 920 -570 0 0 {name=l15 lab=track_m}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=vss}
T {low overdrive keeps the common source near 0.4 V} 950 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M5 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l17 lab=qm_p}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=qs_p}
C {lab_pin.sym} 1220 -570 0 0 {name=l19 lab=track_m}
C {lab_pin.sym} 1220 -600 0 0 {name=l20 lab=vss}
T {low overdrive keeps the common source near 0.4 V} 1250 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=M6 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l21 lab=qm_n}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=qm_p}
C {lab_pin.sym} 1520 -570 0 0 {name=l23 lab=hold_m}
C {lab_pin.sym} 1520 -600 0 0 {name=l24 lab=vss}
T {sized as the input pair, loop gain above 1} 1550 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M7 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l25 lab=qm_p}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=qm_n}
C {lab_pin.sym} 20 -370 0 0 {name=l27 lab=hold_m}
C {lab_pin.sym} 20 -400 0 0 {name=l28 lab=vss}
T {sized as the input pair, loop gain above 1} 50 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R1 w=2e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 300 -370 0 0 {name=l30 lab=qm_p}
T {826 ohm, 0.5 V swing at 0.6 mA} 350 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R2 w=2e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l32 lab=qm_n}
T {826 ohm, 0.5 V swing at 0.6 mA} 650 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M8 w=24u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l33 lab=tail_s}
C {lab_pin.sym} 880 -400 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 920 -370 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 -400 0 0 {name=l36 lab=vss}
T {0.6 mA tail, 40u per mA of nbias} 950 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M9 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l37 lab=track_s}
C {lab_pin.sym} 1180 -400 0 0 {name=l38 lab=in_n}
C {lab_pin.sym} 1220 -370 0 0 {name=l39 lab=tail_s}
C {lab_pin.sym} 1220 -400 0 0 {name=l40 lab=vss}
T {wide, so the tail node sits high and the low clock side nearly turns off} 1250 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=M10 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l41 lab=hold_s}
C {lab_pin.sym} 1480 -400 0 0 {name=l42 lab=in_p}
C {lab_pin.sym} 1520 -370 0 0 {name=l43 lab=tail_s}
C {lab_pin.sym} 1520 -400 0 0 {name=l44 lab=vss}
T {wide, so the tail node sits high and the low clock side nearly turns off} 1550 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M11 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l45 lab=qs_n}
C {lab_pin.sym} -20 -200 0 0 {name=l46 lab=qm_p}
C {lab_pin.sym} 20 -170 0 0 {name=l47 lab=track_s}
C {lab_pin.sym} 20 -200 0 0 {name=l48 lab=vss}
T {low overdrive keeps the common source near 0.4 V} 50 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M12 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l49 lab=qs_p}
C {lab_pin.sym} 280 -200 0 0 {name=l50 lab=qm_n}
C {lab_pin.sym} 320 -170 0 0 {name=l51 lab=track_s}
C {lab_pin.sym} 320 -200 0 0 {name=l52 lab=vss}
T {low overdrive keeps the common source near 0.4 V} 350 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M13 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l53 lab=qs_n}
C {lab_pin.sym} 580 -200 0 0 {name=l54 lab=qs_p}
C {lab_pin.sym} 620 -170 0 0 {name=l55 lab=hold_s}
C {lab_pin.sym} 620 -200 0 0 {name=l56 lab=vss}
T {sized as the input pair, loop gain above 1} 650 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M14 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l57 lab=qs_p}
C {lab_pin.sym} 880 -200 0 0 {name=l58 lab=qs_n}
C {lab_pin.sym} 920 -170 0 0 {name=l59 lab=hold_s}
C {lab_pin.sym} 920 -200 0 0 {name=l60 lab=vss}
T {sized as the input pair, loop gain above 1} 950 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R3 w=2e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1200 -170 0 0 {name=l62 lab=qs_p}
T {826 ohm, 0.5 V swing at 0.6 mA} 1250 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=R4 w=2e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1500 -170 0 0 {name=l64 lab=qs_n}
T {826 ohm, 0.5 V swing at 0.6 mA} 1550 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M15 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l65 lab=tail_c}
C {lab_pin.sym} -20 0 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l68 lab=vss}
T {0.25 mA, slews 10 fF rail to rail in 50 ps} 50 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l69 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l70 lab=qs_n}
C {lab_pin.sym} 320 30 0 0 {name=l71 lab=tail_c}
C {lab_pin.sym} 320 0 0 0 {name=l72 lab=vss}
T {fully steered by the 0.5 V latch swing} 350 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l73 lab=swing}
C {lab_pin.sym} 580 0 0 0 {name=l74 lab=qs_p}
C {lab_pin.sym} 620 30 0 0 {name=l75 lab=tail_c}
C {lab_pin.sym} 620 0 0 0 {name=l76 lab=vss}
T {fully steered by the 0.5 V latch swing} 650 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M18 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l77 lab=mirror}
C {lab_pin.sym} 880 0 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 920 -30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l80 lab=vdd}
T {4u keeps the mirror node near 0.6 V} 950 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M19 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l81 lab=swing}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 1220 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=vdd}
T {4u keeps the mirror node near 0.6 V} 1250 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l85 lab=out_p}
C {lab_pin.sym} 1480 0 0 0 {name=l86 lab=swing}
C {lab_pin.sym} 1520 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l88 lab=vss}
T {restores rail levels, drives div16 clk} 1550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M21 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l89 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l90 lab=swing}
C {lab_pin.sym} 20 170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l92 lab=vdd}
T {restores rail levels, drives div16 clk} 50 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M22 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l93 lab=out_n}
C {lab_pin.sym} 280 200 0 0 {name=l94 lab=out_p}
C {lab_pin.sym} 320 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l96 lab=vss}
T {complement, matches the out_p load} 350 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M23 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l97 lab=out_n}
C {lab_pin.sym} 580 200 0 0 {name=l98 lab=out_p}
C {lab_pin.sym} 620 170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l100 lab=vdd}
T {complement, matches the out_p load} 650 240 0 0 0.15 0.15 {}
