v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=up_b}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=dn_b}
C {iopin.sym} -400 -360 0 1 {name=p7 lab=vtune}
C {iopin.sym} -400 -320 0 1 {name=p8 lab=iref}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=trim0}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=M1 l=1u w=20u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -570 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 80 -600 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 120 -600 0 0 {name=l4 lab=vdd}
T {reference diode, 25 fingers of 0.8u at 20 uA} 160 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M2 l=1u w=16.38u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 580 -600 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 620 -600 0 0 {name=l8 lab=vdd}
T {21 fingers of 0.78u, code 0 gives 0.84 of nominal, 0.78u not 0.8u for the drain voltage offset to M1} 660 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=M3 l=1u w=1.56u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1120 -570 0 0 {name=l10 lab=trim_lsb}
C {lab_pin.sym} 1080 -600 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 1120 -600 0 0 {name=l12 lab=vdd}
T {trim0 leg, 2 fingers (0.08)} 1160 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M4 l=1u w=3.12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1620 -570 0 0 {name=l14 lab=trim_msb}
C {lab_pin.sym} 1580 -600 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 1620 -600 0 0 {name=l16 lab=vdd}
T {trim1 leg, 4 fingers (0.16)} 1660 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l17 lab=trim_lsb}
C {lab_pin.sym} 120 -370 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 80 -400 0 0 {name=l19 lab=trim0}
C {lab_pin.sym} 120 -400 0 0 {name=l20 lab=vss}
T {trim0 series switch, drain floats when off} 160 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l21 lab=trim_msb}
C {lab_pin.sym} 620 -370 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 580 -400 0 0 {name=l23 lab=trim1}
C {lab_pin.sym} 620 -400 0 0 {name=l24 lab=vss}
T {trim1 series switch} 660 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l25 lab=nsrc}
C {lab_pin.sym} 1120 -370 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1080 -400 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 1120 -400 0 0 {name=l28 lab=vss}
T {nmos diode, 20 uA, wide for low vdsat} 1160 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1620 -370 0 0 {name=l30 lab=nsrc}
C {lab_pin.sym} 1580 -400 0 0 {name=l31 lab=ncas}
C {lab_pin.sym} 1620 -400 0 0 {name=l32 lab=vss}
T {diode cascode so the diode sees the sink drain voltage} 1660 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M9 l=1u w=8u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 80 -200 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 120 -200 0 0 {name=l36 lab=vdd}
T {8 uA for the nmos cascode bias} 160 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M10 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l37 lab=ncas}
C {lab_pin.sym} 620 -170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l39 lab=ncas}
C {lab_pin.sym} 620 -200 0 0 {name=l40 lab=vss}
T {narrow long diode sets ncas near 0.5 V} 660 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M11 l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l41 lab=sink}
C {lab_pin.sym} 1120 -170 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1080 -200 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 1120 -200 0 0 {name=l44 lab=vss}
T {dn sink, 12 times M7 for 240 uA, same finger width; with the pulses' charge slope it sets the least bandwidth, at fast and 125 C, as far above 3 MHz as the greatest, at slow and fast, is below 6 MHz} 1160 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M12 l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l45 lab=dn_node}
C {lab_pin.sym} 1620 -170 0 0 {name=l46 lab=sink}
C {lab_pin.sym} 1580 -200 0 0 {name=l47 lab=ncas}
C {lab_pin.sym} 1620 -200 0 0 {name=l48 lab=vss}
T {dn cascode} 1660 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M13 l=1u w=7.93u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l49 lab=ncopy}
C {lab_pin.sym} 120 30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 120 0 0 0 {name=l52 lab=vss}
T {copy to the pmos side, 0.9 percent narrow for the cascode drain offset} 160 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M14 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 620 30 0 0 {name=l54 lab=ncopy}
C {lab_pin.sym} 580 0 0 0 {name=l55 lab=ncas}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=vss}
T {copy cascode} 660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M15 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l58 lab=psrc}
C {lab_pin.sym} 1080 0 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 1120 0 0 0 {name=l60 lab=vdd}
T {pmos diode, 20 uA} 1160 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M16 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l61 lab=psrc}
C {lab_pin.sym} 1620 30 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1580 0 0 0 {name=l63 lab=pcas}
C {lab_pin.sym} 1620 0 0 0 {name=l64 lab=vdd}
T {diode cascode} 1660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l65 lab=pcas}
C {lab_pin.sym} 120 230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 120 200 0 0 {name=l68 lab=vss}
T {10 uA for the pmos cascode bias} 160 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 580 200 0 0 {name=l71 lab=pcas}
C {lab_pin.sym} 620 200 0 0 {name=l72 lab=vdd}
T {pcas diode} 660 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M19 l=1u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1120 230 0 0 {name=l74 lab=source}
C {lab_pin.sym} 1080 200 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1120 200 0 0 {name=l76 lab=vdd}
T {up source, 12 times M15, same finger width} 1160 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M20 l=0.5u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l77 lab=source}
C {lab_pin.sym} 1620 230 0 0 {name=l78 lab=up_node}
C {lab_pin.sym} 1580 200 0 0 {name=l79 lab=pcas}
C {lab_pin.sym} 1620 200 0 0 {name=l80 lab=vdd}
T {up cascode} 1660 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M21 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=up_node}
C {lab_pin.sym} 120 430 0 0 {name=l82 lab=vtune}
C {lab_pin.sym} 80 400 0 0 {name=l83 lab=up_sw}
C {lab_pin.sym} 120 400 0 0 {name=l84 lab=vdd}
T {up switch to vtune, 16u keeps the drop near 50 mV at 0.7 VDD at slow} 160 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M22 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l85 lab=up_node}
C {lab_pin.sym} 620 430 0 0 {name=l86 lab=dummy}
C {lab_pin.sym} 580 400 0 0 {name=l87 lab=up_dummy}
C {lab_pin.sym} 620 400 0 0 {name=l88 lab=vdd}
T {up switch to the dummy node, as M21} 660 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M23 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l89 lab=vtune}
C {lab_pin.sym} 1120 430 0 0 {name=l90 lab=dn_node}
C {lab_pin.sym} 1080 400 0 0 {name=l91 lab=dn_sw}
C {lab_pin.sym} 1120 400 0 0 {name=l92 lab=vss}
T {dn switch to vtune, 16u like M21 so both drivers see one load} 1160 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M24 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l93 lab=dummy}
C {lab_pin.sym} 1620 430 0 0 {name=l94 lab=dn_node}
C {lab_pin.sym} 1580 400 0 0 {name=l95 lab=dn_dummy}
C {lab_pin.sym} 1620 400 0 0 {name=l96 lab=vss}
T {dn switch to the dummy node, as M23} 1660 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M25 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l97 lab=mirror}
C {lab_pin.sym} 120 630 0 0 {name=l98 lab=tail}
C {lab_pin.sym} 80 600 0 0 {name=l99 lab=vtune}
C {lab_pin.sym} 120 600 0 0 {name=l100 lab=vss}
T {buffer input pair, nmos so it works down to 0.3 V} 160 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M26 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l101 lab=dummy}
C {lab_pin.sym} 620 630 0 0 {name=l102 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l103 lab=dummy}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=vss}
T {buffer feedback input} 660 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1120 630 0 0 {name=l106 lab=mirror}
C {lab_pin.sym} 1080 600 0 0 {name=l107 lab=mirror}
C {lab_pin.sym} 1120 600 0 0 {name=l108 lab=vdd}
T {buffer load mirror} 1160 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l110 lab=dummy}
C {lab_pin.sym} 1580 600 0 0 {name=l111 lab=mirror}
C {lab_pin.sym} 1620 600 0 0 {name=l112 lab=vdd}
T {buffer load mirror} 1660 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M29 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 120 830 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 80 800 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 120 800 0 0 {name=l116 lab=vss}
T {buffer tail, 10 uA} 160 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 580 800 0 0 {name=l119 lab=en}
C {lab_pin.sym} 620 800 0 0 {name=l120 lab=vdd}
T {en low pulls iref high} 660 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1120 830 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 1080 800 0 0 {name=l123 lab=en}
C {lab_pin.sym} 1120 800 0 0 {name=l124 lab=vdd}
T {en low turns the up source off} 1160 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 1620 830 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l127 lab=en_b}
C {lab_pin.sym} 1620 800 0 0 {name=l128 lab=vss}
T {en low turns the dn sink off} 1660 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 120 1030 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 80 1000 0 0 {name=l131 lab=en}
C {lab_pin.sym} 120 1000 0 0 {name=l132 lab=vdd}
T {enable inverter} 160 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l133 lab=en_b}
C {lab_pin.sym} 620 1030 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l135 lab=en}
C {lab_pin.sym} 620 1000 0 0 {name=l136 lab=vss}
T {enable inverter} 660 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l137 lab=dummy}
C {lab_pin.sym} 100 1230 0 0 {name=l138 lab=vss}
T {0.5 pF holds the dummy node through single-sided pulses} 160 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=M35 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 120 1430 0 0 {name=l202 lab=up_sw}
C {lab_pin.sym} 80 1400 0 0 {name=l203 lab=up}
C {lab_pin.sym} 120 1400 0 0 {name=l204 lab=vdd}
T {up switch driver from up, one stage like every switch} 160 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l205 lab=up_sw}
C {lab_pin.sym} 620 1430 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l207 lab=up}
C {lab_pin.sym} 620 1400 0 0 {name=l208 lab=vss}
T {up switch driver} 660 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=M37 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1120 1430 0 0 {name=l210 lab=up_dummy}
C {lab_pin.sym} 1080 1400 0 0 {name=l211 lab=up_b}
C {lab_pin.sym} 1120 1400 0 0 {name=l212 lab=vdd}
T {dummy up driver, loads up_b as M35 loads up} 1160 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l213 lab=up_dummy}
C {lab_pin.sym} 1620 1430 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l215 lab=up_b}
C {lab_pin.sym} 1620 1400 0 0 {name=l216 lab=vss}
T {dummy up driver} 1660 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 120 1630 0 0 {name=l218 lab=dn_sw}
C {lab_pin.sym} 80 1600 0 0 {name=l219 lab=dn_b}
C {lab_pin.sym} 120 1600 0 0 {name=l220 lab=vdd}
T {dn switch driver from dn_b, same size as M35} 160 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l221 lab=dn_sw}
C {lab_pin.sym} 620 1630 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l223 lab=dn_b}
C {lab_pin.sym} 620 1600 0 0 {name=l224 lab=vss}
T {dn switch driver} 660 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=M41 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1120 1630 0 0 {name=l226 lab=dn_dummy}
C {lab_pin.sym} 1080 1600 0 0 {name=l227 lab=dn}
C {lab_pin.sym} 1120 1600 0 0 {name=l228 lab=vdd}
T {dummy dn driver, loads dn as M39 loads dn_b} 1160 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l229 lab=dn_dummy}
C {lab_pin.sym} 1620 1630 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l231 lab=dn}
C {lab_pin.sym} 1620 1600 0 0 {name=l232 lab=vss}
T {dummy dn driver} 1660 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 120 1830 0 0 {name=l234 lab=up_sw}
C {lab_pin.sym} 80 1800 0 0 {name=l235 lab=up_dummy}
C {lab_pin.sym} 120 1800 0 0 {name=l236 lab=vdd}
T {cross-coupled with M45/M46, as strong as the driver so both gates cross together} 160 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l237 lab=up_sw}
C {lab_pin.sym} 620 1830 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l239 lab=up_dummy}
C {lab_pin.sym} 620 1800 0 0 {name=l240 lab=vss}
T {cross-coupled pair} 660 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1800 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1120 1830 0 0 {name=l242 lab=up_dummy}
C {lab_pin.sym} 1080 1800 0 0 {name=l243 lab=up_sw}
C {lab_pin.sym} 1120 1800 0 0 {name=l244 lab=vdd}
T {cross-coupled pair} 1160 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l245 lab=up_dummy}
C {lab_pin.sym} 1620 1830 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l247 lab=up_sw}
C {lab_pin.sym} 1620 1800 0 0 {name=l248 lab=vss}
T {cross-coupled pair} 1660 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 120 2030 0 0 {name=l250 lab=dn_sw}
C {lab_pin.sym} 80 2000 0 0 {name=l251 lab=dn_dummy}
C {lab_pin.sym} 120 2000 0 0 {name=l252 lab=vdd}
T {cross-coupled with M49/M50, same as the up pair} 160 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l253 lab=dn_sw}
C {lab_pin.sym} 620 2030 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 580 2000 0 0 {name=l255 lab=dn_dummy}
C {lab_pin.sym} 620 2000 0 0 {name=l256 lab=vss}
T {cross-coupled pair} 660 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=M49 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1120 2030 0 0 {name=l258 lab=dn_dummy}
C {lab_pin.sym} 1080 2000 0 0 {name=l259 lab=dn_sw}
C {lab_pin.sym} 1120 2000 0 0 {name=l260 lab=vdd}
T {cross-coupled pair} 1160 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l261 lab=dn_dummy}
C {lab_pin.sym} 1620 2030 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l263 lab=dn_sw}
C {lab_pin.sym} 1620 2000 0 0 {name=l264 lab=vss}
T {cross-coupled pair} 1660 1980 0 0 0.15 0.15 {}
