v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Receive termination} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=rxp}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=rxn}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=vss}
T {50 ohm legs, 6 um wide for matching and current} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=6e-6 l=0.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=rxp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=6e-6 l=0.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 0 -70 0 0 {name=l4 lab=rxn}
T {centre tap at 0.85 V, 0.1 mA divider} 200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R3 w=1e-6 l=13.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=vcm}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R4 w=1e-6 l=32.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 200 -70 0 0 {name=l8 lab=vss}
T {2 pF holds the tap against common-mode line current} 400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 400 -120 0 0 {name=l10 lab=vss}
