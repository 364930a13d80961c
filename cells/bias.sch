v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Bias generator} -200 -300 0 0 0.4 0.4 {}
T {Unit: vbn makes an sg13_lv_nmos of w=4u l=0.5u carry 50 uA; vbp an sg13_lv_pmos of w=8u l=0.5u} -200 -270 0 0 0.25 0.25 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=iref}
C {opin.sym} -200 -190 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vss}
T {reference diode, unit size} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
T {copy into the PMOS diode, four units so vbp settles in a few ns at power-up} 200 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M2 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 180 -150 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=M3 l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -350 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 220 -320 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 220 -350 0 1 {name=l12 lab=vdd}
T {vbn is regenerated so the reference pin carries no block noise; four units charge the tail gates in about 10 ns at power-up} 400 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M4 l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -350 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 420 -320 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 420 -350 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M5 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l20 lab=vss}
T {decoupling of the distributed bias lines} 600 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 600 -120 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 -120 0 0 {name=l24 lab=vbp}
