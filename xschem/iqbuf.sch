v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=in_p}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=in_n}
C {opin.sym} -200 -140 0 0 {name=p5 lab=out_p}
C {opin.sym} -200 -100 0 0 {name=p6 lab=out_n}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
T {steers the tail fully on a 1 v pp tank swing} 240 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 500 -200 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 540 -170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 540 -200 0 0 {name=l8 lab=vss}
T {matches M1} 560 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 -200 0 0 {name=R1 w=4e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 840 -170 0 0 {name=l10 lab=out_n}
T {330 ohm, 0.75 v full swing} 880 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1160 -200 0 0 {name=R2 w=4e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1160 -170 0 0 {name=l12 lab=out_p}
T {matches R1} 1200 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=MT l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1460 -200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1500 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1500 -200 0 0 {name=l16 lab=vss}
T {40 x the bias diode, 2.35 mA with the tail node high} 1520 -160 0 0 0.15 0.15 {}
