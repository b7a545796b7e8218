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
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R1 w=1e-6 l=61.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=vtune}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=zero}
T {r1 16k, icp r1 near 3.2 V at 200 uA, same rppd width as the pump reference} 130 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C1 model=cap_cmim w=66.6e-6 l=66.6e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 100 -70 0 0 {name=l4 lab=vss}
T {c1 20 pF as three 6.67 pF plates, zero at 0.5 MHz} 130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 20 0 0 {name=C2 model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -10 0 0 {name=l9 lab=vtune}
C {lab_pin.sym} 100 50 0 0 {name=l10 lab=vss}
T {c2 0.1 pF, the varactors add 0.5 to 1.2 pF on vtune and set the pole} 130 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=0.3u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=vmid}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vss}
T {preset switch, on-resistance well under r1 at vgs 0.6 V, l 0.3u to cut leakage when off} 350 -210 0 0 0.2 0.2 {}
