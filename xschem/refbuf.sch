v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ref_in}
C {opin.sym} -400 -480 0 1 {name=p4 lab=ref_clk}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=en}
T {en must be tied high or brought out as a chip pin, never driven by pll_ctrl, because the logic clock stops with ref_clk} -380 -450 0 0 0.2 0.2 {}
T {input stage} 0 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=in}
T {about 1.3 pF, corner near 20 MHz with the stage input resistance} 30 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -380 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 0 -320 0 0 {name=l4 lab=in}
T {50k self-bias feedback, long to keep noise and load low} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=M1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -540 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 -510 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 320 -540 0 0 {name=l8 lab=vdd}
T {trip point near vdd/2, about 75 uA at rest for low noise} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -420 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 280 -420 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 -390 0 0 {name=l11 lab=foot}
C {lab_pin.sym} 320 -420 0 0 {name=l12 lab=vss}
T {input nmos} 340 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=foot}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vss}
T {enable footer, wide to keep the trip point} 340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -180 0 0 {name=l18 lab=en}
C {lab_pin.sym} 320 -150 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 320 -180 0 0 {name=l20 lab=vdd}
T {parks x1 high when disabled} 340 -190 0 0 0.2 0.2 {}
T {schmitt trigger} 700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -540 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -540 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 720 -510 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 720 -540 0 0 {name=l24 lab=vdd}
T {pull-up stack} 740 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 680 -420 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 720 -390 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 720 -420 0 0 {name=l28 lab=vdd}
T {pull-up stack} 740 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 720 -270 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 720 -300 0 0 {name=l32 lab=vss}
T {pull-down stack} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 680 -180 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 720 -150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 720 -180 0 0 {name=l36 lab=vss}
T {pull-down stack} 740 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -540 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 0 {name=l37 lab=sp}
C {lab_pin.sym} 980 -540 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 1020 -510 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -540 0 0 {name=l40 lab=vdd}
T {feedback, sets the falling threshold near 0.40 V} 1040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 1020 -270 0 0 {name=l43 lab=sn}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 lab=vss}
T {feedback, sets the rising threshold near 0.81 V} 1040 -310 0 0 0.2 0.2 {}
T {output drivers} 1300 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -540 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 -540 0 0 {name=l46 lab=x2}
C {lab_pin.sym} 1320 -510 0 0 {name=l47 lab=x3}
C {lab_pin.sym} 1320 -540 0 0 {name=l48 lab=vdd}
T {2u, sharp input edge for the last stage, still a light load on the trigger} 1340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -420 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 0 {name=l49 lab=x3}
C {lab_pin.sym} 1280 -420 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 1320 -390 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1320 -420 0 0 {name=l52 lab=vss}
T {1u, as M11} 1340 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l54 lab=x3}
C {lab_pin.sym} 1320 -270 0 0 {name=l55 lab=ref_clk}
C {lab_pin.sym} 1320 -300 0 0 {name=l56 lab=vdd}
T {4u, drives 30 fF with wire and the pfd with an edge like the divider's, which sets the static phase offset} 1340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 0 {name=l57 lab=ref_clk}
C {lab_pin.sym} 1280 -180 0 0 {name=l58 lab=x3}
C {lab_pin.sym} 1320 -150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 -180 0 0 {name=l60 lab=vss}
T {2u, as M13} 1340 -190 0 0 0.2 0.2 {}
