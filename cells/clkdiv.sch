v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Word clock divider} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -320 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -290 0 0 {name=p2 lab=rst_n}
C {opin.sym} -200 -260 0 0 {name=p3 lab=clk250}
C {opin.sym} -200 -230 0 0 {name=p4 lab=load}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p6 lab=vss}
T {two-stage Johnson counter, every state in the loop} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=b_n}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_n}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=a}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=a_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 210 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 210 20 0 0 {name=l8 lab=rst_n}
C {lab_pin.sym} 390 -20 0 1 {name=l9 lab=b}
C {lab_pin.sym} 390 0 0 1 {name=l10 lab=b_n}
T {load in state 01, the cycle before b falls} -40 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 300 0 0 {name=xl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l11 lab=a}
C {lab_pin.sym} -60 320 0 0 {name=l12 lab=b}
C {lab_pin.sym} 60 300 0 1 {name=l13 lab=load_int}
T {drives 16 mux selects} 260 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 300 0 0 {name=xlb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l14 lab=load_int}
C {lab_pin.sym} 340 300 0 1 {name=l15 lab=load}
T {drives the logic clock tree} 560 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 300 0 0 {name=xcb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 300 0 0 {name=l16 lab=b}
C {lab_pin.sym} 640 300 0 1 {name=l17 lab=clk250}
