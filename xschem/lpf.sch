v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=vtune}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=preset}
C {iopin.sym} -200 -180 0 1 {name=p4 lab=vmid}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R1 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=vtune}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=zero}
T {R1 15.5k: Icp R1 = 3.1 V at 200 uA} 130 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 100 -70 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=vmid}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vss}
