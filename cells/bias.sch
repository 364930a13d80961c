v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Bias generator} -200 -300 0 0 0.4 0.4 {}
T {Unit: vbn makes an sg13_lv_nmos of w=4u l=0.5u carry 50 uA; vbp a w=8u l=0.5u sg13_lv_pmos under a stacked w=40u l=0.5u} -200 -270 0 0 0.25 0.25 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=iref}
C {opin.sym} -200 -190 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vss}
T {reference diode, unit size, with a wide device stacked on its gate like its copy} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l101 lab=n1}
C {lab_pin.sym} -20 -150 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 20 -120 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 10 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l105 lab=iref}
C {lab_pin.sym} -20 10 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 20 40 0 1 {name=l107 lab=n1}
C {lab_pin.sym} 20 10 0 1 {name=l108 lab=vss}
T {copy into the PMOS diode, four units so vbp settles in a few ns at power-up} 200 -240 0 0 0.25 0.25 {}
T {the stacked device holds the copy's drain near 0.2 V, so the copy does not follow vdd} 200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M2 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l109 lab=n2}
C {lab_pin.sym} 180 -150 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 220 -120 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 10 0 0 {name=M7 l=1u w=40u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -20 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 180 10 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 220 40 0 1 {name=l115 lab=n2}
C {lab_pin.sym} 220 10 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=M3 l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 180 -450 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 220 -420 0 1 {name=l119 lab=p3}
C {lab_pin.sym} 220 -450 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -330 0 0 {name=M8 l=0.5u w=40u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -360 0 1 {name=l121 lab=p3}
C {lab_pin.sym} 180 -330 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 220 -300 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} 220 -330 0 1 {name=l124 lab=vdd}
T {vbn is regenerated so the reference pin carries no block noise; four units charge the tail gates in about 10 ns at power-up} 400 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M4 l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 380 -450 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 420 -420 0 1 {name=l127 lab=p4}
C {lab_pin.sym} 420 -450 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=M9 l=0.5u w=40u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -360 0 1 {name=l129 lab=p4}
C {lab_pin.sym} 380 -330 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 420 -300 0 1 {name=l131 lab=vbn}
C {lab_pin.sym} 420 -330 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M5 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 380 -150 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 420 -120 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l136 lab=vss}
T {decoupling of the distributed bias lines} 600 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 600 -120 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 -120 0 0 {name=l24 lab=vbp}
T {start-up: while vbn is below about 0.3 V, su pulls vbp down and lifts the iref gates, then turns itself off} 1000 -240 0 0 0.25 0.25 {}
T {4 um: one vbn unit, so su falls once vbn nears its unit Vgs} 1000 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l137 lab=su}
C {lab_pin.sym} 980 -150 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 1020 -120 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l140 lab=vss}
T {0.5u/2u: weak against M10, so su falls at a vbn of 0.21 to 0.37 V} 1000 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -330 0 0 {name=M11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 980 -330 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l143 lab=su}
C {lab_pin.sym} 1020 -330 0 1 {name=l144 lab=vdd}
T {2u/0.13u: pulls the 3 pF of vbp from vdd in about 2 ns} 1200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l145 lab=vbp}
C {lab_pin.sym} 1180 -150 0 0 {name=l146 lab=su}
C {lab_pin.sym} 1220 -120 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l148 lab=vss}
T {0.5u/1u follower into the stacked iref gates: a 1u/1u one overshoots iref at tt} 1200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -330 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1180 -330 0 0 {name=l150 lab=su}
C {lab_pin.sym} 1220 -300 0 1 {name=l151 lab=iref}
C {lab_pin.sym} 1220 -330 0 1 {name=l152 lab=vss}
T {5u x 5u to vdd: holds su still against the clock kicks on vbn and lifts su with the supply ramp} 1400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -150 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1400 -120 0 0 {name=l154 lab=su}
