v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Supply decoupling} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=vss}
T {8 units of 45 um, 24 pF bare: takes the clock edges' 2 and 4 GHz current that the damping resistor would pass on} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=vss}
T {48 units, 146 pF behind 3.5 ohm: the 1 nH bond wire against all 170 pF rings at 385 MHz with Q 12, damped to Q 0.8 to 1.0} 400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2 model=cap_cmim w=45e-6 l=45e-6 m=48 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l4 lab=damp}
T {168 ohm a unit, 3.5 ohm for all 48 (3.2 to 3.8 over corners): Q 0.8 to 1.0} 460 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R1 w=2e-6 l=1.03e-6 model=rppd body=vss spiceprefix=X b=0 m=48}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=damp}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=vss}
