v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {StrongARM slicer with SR latch} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -290 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=clk}
C {opin.sym} -200 -230 0 0 {name=p4 lab=q}
C {opin.sym} -200 -200 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 -170 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p7 lab=vss}
T {input pair, 1 um2 a device for offset} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {clocked tail} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=vss}
T {latch pair, wider pairs were slower at ss} -40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=on}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=op}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=op}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=on}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l21 lab=on}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=op}
C {lab_pin.sym} 20 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l25 lab=op}
C {lab_pin.sym} 180 -400 0 0 {name=l26 lab=on}
C {lab_pin.sym} 220 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l28 lab=vdd}
T {reset of the outputs and the pair drains} 360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l29 lab=on}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l33 lab=op}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 -430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 420 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=vdd}
T {inverters isolate the regenerating nodes from the latch state, high threshold to fire early} 860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l45 lab=sn}
C {lab_pin.sym} 880 -400 0 0 {name=l46 lab=on}
C {lab_pin.sym} 920 -430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l49 lab=sn}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=on}
C {lab_pin.sym} 920 -170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 1080 -400 0 0 {name=l54 lab=op}
C {lab_pin.sym} 1120 -430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1080 -200 0 0 {name=l58 lab=op}
C {lab_pin.sym} 1120 -170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l60 lab=vss}
T {second inverters for the pull-ups} 1360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l61 lab=snb}
C {lab_pin.sym} 1380 -400 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 1420 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l65 lab=snb}
C {lab_pin.sym} 1380 -200 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 1420 -170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l69 lab=spb}
C {lab_pin.sym} 1580 -400 0 0 {name=l70 lab=sp}
C {lab_pin.sym} 1620 -430 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l73 lab=spb}
C {lab_pin.sym} 1580 -200 0 0 {name=l74 lab=sp}
C {lab_pin.sym} 1620 -170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l76 lab=vss}
T {SR latch: both outputs driven at once, so neither waits for the other} 1860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -370 0 1 {name=l77 lab=q}
C {lab_pin.sym} 1880 -400 0 0 {name=l78 lab=snb}
C {lab_pin.sym} 1920 -430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1920 -400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l81 lab=q}
C {lab_pin.sym} 1880 -200 0 0 {name=l82 lab=sp}
C {lab_pin.sym} 1920 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1920 -200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 2080 -400 0 0 {name=l86 lab=spb}
C {lab_pin.sym} 2120 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2120 -400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 2080 -200 0 0 {name=l90 lab=sn}
C {lab_pin.sym} 2120 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2120 -200 0 1 {name=l92 lab=vss}
T {weak keeper holds the state through the reset phase} 2360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M23 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l93 lab=q}
C {lab_pin.sym} 2380 -400 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 2420 -430 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M24 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l97 lab=q}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2420 -200 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=M25 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 2580 -400 0 0 {name=l102 lab=q}
C {lab_pin.sym} 2620 -430 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=M26 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 2580 -200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2620 -170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2620 -200 0 1 {name=l108 lab=vss}
