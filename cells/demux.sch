v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1:4 demux} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -320 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -290 0 0 {name=p2 lab=clk_capture}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -230 0 0 {name=p4 lab=load}
C {opin.sym} -200 -200 0 0 {name=p5 lab=q3}
C {opin.sym} -200 -170 0 0 {name=p6 lab=q2}
C {opin.sym} -200 -140 0 0 {name=p7 lab=q1}
C {opin.sym} -200 -110 0 0 {name=p8 lab=q0}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p10 lab=vss}
T {capture on the edge given by the lane} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk_capture}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=s3}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=s3_n}
T {shift on clkd} 260 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 210 0 0 0 {name=l7 lab=s3}
C {lab_pin.sym} 210 20 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 390 -20 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 390 0 0 1 {name=l10 lab=s2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 510 0 0 0 {name=l12 lab=s2}
C {lab_pin.sym} 510 20 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 690 -20 0 1 {name=l14 lab=s1}
C {lab_pin.sym} 690 0 0 1 {name=l15 lab=s1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 -20 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 810 0 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 810 20 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 990 -20 0 1 {name=l19 lab=s0}
C {lab_pin.sym} 990 0 0 1 {name=l20 lab=s0_n}
T {output register, loaded one clkd cycle in four} -40 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 300 0 0 {name=xm0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 280 0 0 {name=l21 lab=q0}
C {lab_pin.sym} -40 320 0 0 {name=l22 lab=s0}
C {lab_pin.sym} -40 360 0 0 {name=l23 lab=load}
C {lab_pin.sym} 40 300 0 1 {name=l24 lab=m0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 500 0 0 {name=xq0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 480 0 0 {name=l25 lab=clk}
C {lab_pin.sym} -90 500 0 0 {name=l26 lab=m0}
C {lab_pin.sym} -90 520 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 90 480 0 1 {name=l28 lab=q0}
C {lab_pin.sym} 90 500 0 1 {name=l29 lab=q0_n}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 300 0 0 {name=xm1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 280 0 0 {name=l30 lab=q1}
C {lab_pin.sym} 260 320 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 260 360 0 0 {name=l32 lab=load}
C {lab_pin.sym} 340 300 0 1 {name=l33 lab=m1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 500 0 0 {name=xq1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 480 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 210 500 0 0 {name=l35 lab=m1}
C {lab_pin.sym} 210 520 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 390 480 0 1 {name=l37 lab=q1}
C {lab_pin.sym} 390 500 0 1 {name=l38 lab=q1_n}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 600 300 0 0 {name=xm2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 280 0 0 {name=l39 lab=q2}
C {lab_pin.sym} 560 320 0 0 {name=l40 lab=s2}
C {lab_pin.sym} 560 360 0 0 {name=l41 lab=load}
C {lab_pin.sym} 640 300 0 1 {name=l42 lab=m2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 500 0 0 {name=xq2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 480 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 510 500 0 0 {name=l44 lab=m2}
C {lab_pin.sym} 510 520 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 690 480 0 1 {name=l46 lab=q2}
C {lab_pin.sym} 690 500 0 1 {name=l47 lab=q2_n}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 900 300 0 0 {name=xm3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 280 0 0 {name=l48 lab=q3}
C {lab_pin.sym} 860 320 0 0 {name=l49 lab=s3}
C {lab_pin.sym} 860 360 0 0 {name=l50 lab=load}
C {lab_pin.sym} 940 300 0 1 {name=l51 lab=m3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 500 0 0 {name=xq3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 480 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 810 500 0 0 {name=l53 lab=m3}
C {lab_pin.sym} 810 520 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 990 480 0 1 {name=l55 lab=q3}
C {lab_pin.sym} 990 500 0 1 {name=l56 lab=q3_n}
