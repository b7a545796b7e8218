v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=rst_b}
C {opin.sym} -300 -440 0 0 {name=p5 lab=div_clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {input latch, small since its node is the slowest} 50 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd}
T {input latch, clocked} 350 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 620 -570 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=vss}
T {input latch, half the pmos width} 650 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 -630 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=vdd}
T {precharge, 1u meets 2.9 GHz at ss} 950 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 1220 -570 0 0 {name=l19 lab=y1}
C {lab_pin.sym} 1220 -600 0 0 {name=l20 lab=vss}
T {evaluate} 1250 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l21 lab=y1}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 -570 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 -600 0 0 {name=l24 lab=vss}
T {evaluate, clocked} 1550 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M7 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 0 {name=l25 lab=q1}
C {lab_pin.sym} 1780 -600 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 1820 -630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 -600 0 0 {name=l28 lab=vdd}
T {output pull-up, drives the next stage} 1850 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M8 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l29 lab=q1}
C {lab_pin.sym} 2080 -600 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2120 -570 0 0 {name=l31 lab=z1}
C {lab_pin.sym} 2120 -600 0 0 {name=l32 lab=vss}
T {three-high stack, so 1.5u} 2150 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M9 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l33 lab=z1}
C {lab_pin.sym} 2380 -600 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 2420 -570 0 0 {name=l35 lab=w1}
C {lab_pin.sym} 2420 -600 0 0 {name=l36 lab=vss}
T {three-high stack, so 1.5u} 2450 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -600 0 0 {name=M10 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=l37 lab=w1}
C {lab_pin.sym} 2680 -600 0 0 {name=l38 lab=rst_b}
C {lab_pin.sym} 2720 -570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2720 -600 0 0 {name=l40 lab=vss}
T {opens the pull-down while rst_b is low} 2750 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 2980 -600 0 0 {name=l42 lab=rst_b}
C {lab_pin.sym} 3020 -630 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 -600 0 0 {name=l44 lab=vdd}
T {holds the output high while rst_b is low} 3050 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l45 lab=x2}
C {lab_pin.sym} -20 -400 0 0 {name=l46 lab=q2}
C {lab_pin.sym} 20 -430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l48 lab=vdd}
T {input latch, small since its node is the slowest} 50 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 280 -400 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 320 -430 0 0 {name=l51 lab=x2}
C {lab_pin.sym} 320 -400 0 0 {name=l52 lab=vdd}
T {input latch, clocked} 350 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 580 -400 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 620 -370 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 -400 0 0 {name=l56 lab=vss}
T {input latch, half the pmos width} 650 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l57 lab=b2}
C {lab_pin.sym} 880 -400 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 920 -430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 920 -400 0 0 {name=l60 lab=vdd}
T {precharge, 1u meets 2.9 GHz at ss} 950 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 1180 -400 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 1220 -370 0 0 {name=l63 lab=y2}
C {lab_pin.sym} 1220 -400 0 0 {name=l64 lab=vss}
T {evaluate} 1250 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l65 lab=y2}
C {lab_pin.sym} 1480 -400 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 1520 -370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 -400 0 0 {name=l68 lab=vss}
T {evaluate, clocked} 1550 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M18 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l69 lab=q2}
C {lab_pin.sym} 1780 -400 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 1820 -430 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 -400 0 0 {name=l72 lab=vdd}
T {output pull-up, drives the next stage} 1850 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=M19 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l73 lab=q2}
C {lab_pin.sym} 2080 -400 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 2120 -370 0 0 {name=l75 lab=z2}
C {lab_pin.sym} 2120 -400 0 0 {name=l76 lab=vss}
T {three-high stack, so 1.5u} 2150 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=M20 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l77 lab=z2}
C {lab_pin.sym} 2380 -400 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 2420 -370 0 0 {name=l79 lab=w2}
C {lab_pin.sym} 2420 -400 0 0 {name=l80 lab=vss}
T {three-high stack, so 1.5u} 2450 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=M21 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l81 lab=w2}
C {lab_pin.sym} 2680 -400 0 0 {name=l82 lab=rst_b}
C {lab_pin.sym} 2720 -370 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2720 -400 0 0 {name=l84 lab=vss}
T {opens the pull-down while rst_b is low} 2750 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=M22 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 2980 -400 0 0 {name=l86 lab=rst_b}
C {lab_pin.sym} 3020 -430 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 -400 0 0 {name=l88 lab=vdd}
T {holds the output high while rst_b is low} 3050 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l89 lab=x3}
C {lab_pin.sym} -20 -200 0 0 {name=l90 lab=q3}
C {lab_pin.sym} 20 -230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l92 lab=vdd}
T {input latch, small since its node is the slowest} 50 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l93 lab=a3}
C {lab_pin.sym} 280 -200 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 320 -230 0 0 {name=l95 lab=x3}
C {lab_pin.sym} 320 -200 0 0 {name=l96 lab=vdd}
T {input latch, clocked} 350 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M25 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l97 lab=a3}
C {lab_pin.sym} 580 -200 0 0 {name=l98 lab=q3}
C {lab_pin.sym} 620 -170 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l100 lab=vss}
T {input latch, half the pmos width} 650 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M26 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l101 lab=b3}
C {lab_pin.sym} 880 -200 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 920 -230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l104 lab=vdd}
T {precharge, 1u meets 2.9 GHz at ss} 950 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M27 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l105 lab=b3}
C {lab_pin.sym} 1180 -200 0 0 {name=l106 lab=a3}
C {lab_pin.sym} 1220 -170 0 0 {name=l107 lab=y3}
C {lab_pin.sym} 1220 -200 0 0 {name=l108 lab=vss}
T {evaluate} 1250 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l109 lab=y3}
C {lab_pin.sym} 1480 -200 0 0 {name=l110 lab=q2}
C {lab_pin.sym} 1520 -170 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l112 lab=vss}
T {evaluate, clocked} 1550 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M29 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l113 lab=q3}
C {lab_pin.sym} 1780 -200 0 0 {name=l114 lab=b3}
C {lab_pin.sym} 1820 -230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 -200 0 0 {name=l116 lab=vdd}
T {output pull-up, drives the next stage} 1850 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M30 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l117 lab=q3}
C {lab_pin.sym} 2080 -200 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 2120 -170 0 0 {name=l119 lab=z3}
C {lab_pin.sym} 2120 -200 0 0 {name=l120 lab=vss}
T {three-high stack, so 1.5u} 2150 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M31 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l121 lab=z3}
C {lab_pin.sym} 2380 -200 0 0 {name=l122 lab=b3}
C {lab_pin.sym} 2420 -170 0 0 {name=l123 lab=w3}
C {lab_pin.sym} 2420 -200 0 0 {name=l124 lab=vss}
T {three-high stack, so 1.5u} 2450 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=M32 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l125 lab=w3}
C {lab_pin.sym} 2680 -200 0 0 {name=l126 lab=rst_b}
C {lab_pin.sym} 2720 -170 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2720 -200 0 0 {name=l128 lab=vss}
T {opens the pull-down while rst_b is low} 2750 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M33 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 0 {name=l129 lab=q3}
C {lab_pin.sym} 2980 -200 0 0 {name=l130 lab=rst_b}
C {lab_pin.sym} 3020 -230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3020 -200 0 0 {name=l132 lab=vdd}
T {holds the output high while rst_b is low} 3050 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M34 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l133 lab=x4}
C {lab_pin.sym} -20 0 0 0 {name=l134 lab=q4}
C {lab_pin.sym} 20 -30 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l136 lab=vdd}
T {input latch, small since its node is the slowest} 50 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M35 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l137 lab=a4}
C {lab_pin.sym} 280 0 0 0 {name=l138 lab=q3}
C {lab_pin.sym} 320 -30 0 0 {name=l139 lab=x4}
C {lab_pin.sym} 320 0 0 0 {name=l140 lab=vdd}
T {input latch, clocked} 350 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M36 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l141 lab=a4}
C {lab_pin.sym} 580 0 0 0 {name=l142 lab=q4}
C {lab_pin.sym} 620 30 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l144 lab=vss}
T {input latch, half the pmos width} 650 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M37 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l145 lab=b4}
C {lab_pin.sym} 880 0 0 0 {name=l146 lab=q3}
C {lab_pin.sym} 920 -30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l148 lab=vdd}
T {precharge, 1u meets 2.9 GHz at ss} 950 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M38 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l149 lab=b4}
C {lab_pin.sym} 1180 0 0 0 {name=l150 lab=a4}
C {lab_pin.sym} 1220 30 0 0 {name=l151 lab=y4}
C {lab_pin.sym} 1220 0 0 0 {name=l152 lab=vss}
T {evaluate} 1250 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M39 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l153 lab=y4}
C {lab_pin.sym} 1480 0 0 0 {name=l154 lab=q3}
C {lab_pin.sym} 1520 30 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l156 lab=vss}
T {evaluate, clocked} 1550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M40 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l157 lab=q4}
C {lab_pin.sym} 1780 0 0 0 {name=l158 lab=b4}
C {lab_pin.sym} 1820 -30 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l160 lab=vdd}
T {output pull-up, drives the next stage} 1850 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M41 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l161 lab=q4}
C {lab_pin.sym} 2080 0 0 0 {name=l162 lab=q3}
C {lab_pin.sym} 2120 30 0 0 {name=l163 lab=z4}
C {lab_pin.sym} 2120 0 0 0 {name=l164 lab=vss}
T {three-high stack, so 1.5u} 2150 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M42 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l165 lab=z4}
C {lab_pin.sym} 2380 0 0 0 {name=l166 lab=b4}
C {lab_pin.sym} 2420 30 0 0 {name=l167 lab=w4}
C {lab_pin.sym} 2420 0 0 0 {name=l168 lab=vss}
T {three-high stack, so 1.5u} 2450 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M43 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l169 lab=w4}
C {lab_pin.sym} 2680 0 0 0 {name=l170 lab=rst_b}
C {lab_pin.sym} 2720 30 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l172 lab=vss}
T {opens the pull-down while rst_b is low} 2750 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M44 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l173 lab=q4}
C {lab_pin.sym} 2980 0 0 0 {name=l174 lab=rst_b}
C {lab_pin.sym} 3020 -30 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l176 lab=vdd}
T {holds the output high while rst_b is low} 3050 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M45 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l177 lab=div_clk}
C {lab_pin.sym} -20 200 0 0 {name=l178 lab=q4}
C {lab_pin.sym} 20 230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l180 lab=vss}
T {drives the pfd input, 10 fF plus wire} 50 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M46 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l181 lab=div_clk}
C {lab_pin.sym} 280 200 0 0 {name=l182 lab=q4}
C {lab_pin.sym} 320 170 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l184 lab=vdd}
T {drives the pfd input, 10 fF plus wire} 350 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M47 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l185 lab=rst}
C {lab_pin.sym} -20 400 0 0 {name=l186 lab=rst_b}
C {lab_pin.sym} 20 430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l188 lab=vss}
T {reset inverter, drives three small gates} 50 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M48 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l189 lab=rst}
C {lab_pin.sym} 280 400 0 0 {name=l190 lab=rst_b}
C {lab_pin.sym} 320 370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l192 lab=vdd}
T {reset inverter, twice the nmos width} 350 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M49 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l193 lab=b2}
C {lab_pin.sym} 580 400 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 620 430 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l196 lab=vss}
T {holds b2 low in reset, so stage 2 leaves reset waiting for a clock edge; minimum size, off in operation} 650 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M50 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l197 lab=b3}
C {lab_pin.sym} 880 400 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 920 430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l200 lab=vss}
T {holds b3 low in reset, as b2} 950 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M51 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l201 lab=b4}
C {lab_pin.sym} 1180 400 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 1220 430 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l204 lab=vss}
T {holds b4 low in reset, as b2; stage 1 needs none, because its clock runs in reset} 1250 440 0 0 0.15 0.15 {}
