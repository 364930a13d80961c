v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Word clock divider} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -320 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -290 0 0 {name=p2 lab=rst_n}
C {opin.sym} -200 -260 0 0 {name=p3 lab=clk250}
C {opin.sym} -200 -230 0 0 {name=p4 lab=load}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p6 lab=vss}
T {two-stage Johnson counter held as an and bn, both set while rst_n is low} -40 190 0 0 0.25 0.25 {}
T {clkb: four clocked gates, strong so bn rises early} -40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 140 300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 180 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l8 lab=vss}
T {master, open while clk is low} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l9 lab=fa_mi_p}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=b}
C {lab_pin.sym} 20 570 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l13 lab=fa_m}
C {lab_pin.sym} 140 600 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 180 570 0 1 {name=l15 lab=fa_mi_p}
C {lab_pin.sym} 180 600 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l17 lab=fa_m}
C {lab_pin.sym} 300 600 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 340 630 0 1 {name=l19 lab=fa_mi_n}
C {lab_pin.sym} 340 600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l21 lab=fa_mi_n}
C {lab_pin.sym} 460 600 0 0 {name=l22 lab=b}
C {lab_pin.sym} 500 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l24 lab=vss}
T {slave with set, 3-stack pull-down at 0.6 um} 600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l25 lab=fa_sp}
C {lab_pin.sym} 620 600 0 0 {name=l26 lab=fa_m}
C {lab_pin.sym} 660 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l29 lab=an}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 820 570 0 1 {name=l31 lab=fa_sp}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l33 lab=an}
C {lab_pin.sym} 940 600 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 980 630 0 1 {name=l35 lab=fa_sn}
C {lab_pin.sym} 980 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l37 lab=fa_sn}
C {lab_pin.sym} 1100 600 0 0 {name=l38 lab=fa_m}
C {lab_pin.sym} 1140 630 0 1 {name=l39 lab=fa_sr}
C {lab_pin.sym} 1140 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l41 lab=fa_sr}
C {lab_pin.sym} 1260 600 0 0 {name=l42 lab=rst_n}
C {lab_pin.sym} 1300 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l44 lab=vss}
T {set, no contention} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l45 lab=an}
C {lab_pin.sym} 1420 600 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 1460 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1460 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=fb_mi_p}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=an}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 930 0 1 {name=l53 lab=fb_m}
C {lab_pin.sym} 140 900 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 180 870 0 1 {name=l55 lab=fb_mi_p}
C {lab_pin.sym} 180 900 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l57 lab=fb_m}
C {lab_pin.sym} 300 900 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 340 930 0 1 {name=l59 lab=fb_mi_n}
C {lab_pin.sym} 340 900 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l61 lab=fb_mi_n}
C {lab_pin.sym} 460 900 0 0 {name=l62 lab=an}
C {lab_pin.sym} 500 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 500 900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 900 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l65 lab=fb_sp}
C {lab_pin.sym} 620 900 0 0 {name=l66 lab=fb_m}
C {lab_pin.sym} 660 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 660 900 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l69 lab=bn}
C {lab_pin.sym} 780 900 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 820 870 0 1 {name=l71 lab=fb_sp}
C {lab_pin.sym} 820 900 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l73 lab=bn}
C {lab_pin.sym} 940 900 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 980 930 0 1 {name=l75 lab=fb_sn}
C {lab_pin.sym} 980 900 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l77 lab=fb_sn}
C {lab_pin.sym} 1100 900 0 0 {name=l78 lab=fb_m}
C {lab_pin.sym} 1140 930 0 1 {name=l79 lab=fb_sr}
C {lab_pin.sym} 1140 900 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 900 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l81 lab=fb_sr}
C {lab_pin.sym} 1260 900 0 0 {name=l82 lab=rst_n}
C {lab_pin.sym} 1300 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1300 900 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l85 lab=bn}
C {lab_pin.sym} 1420 900 0 0 {name=l86 lab=rst_n}
C {lab_pin.sym} 1460 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1460 900 0 1 {name=l88 lab=vdd}
T {one stage from bn, so clk250 falls after the demux lines change} -40 1090 0 0 0.25 0.25 {}
T {b: fa and the load decode} -40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=b}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1200 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1170 0 1 {name=l93 lab=b}
C {lab_pin.sym} 140 1200 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 180 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 180 1200 0 1 {name=l96 lab=vss}
T {clk250: 30 fF wire and the logic, strong fall evens the duty} 280 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l97 lab=clk250}
C {lab_pin.sym} 300 1200 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 340 1170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 340 1200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l101 lab=clk250}
C {lab_pin.sym} 460 1200 0 0 {name=l102 lab=bn}
C {lab_pin.sym} 500 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 1200 0 1 {name=l104 lab=vss}
T {load in state 01, the cycle before b falls} -40 1390 0 0 0.25 0.25 {}
T {nand of an and b} -40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l105 lab=load_b}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=an}
C {lab_pin.sym} 20 1470 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1500 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 1 {name=l109 lab=load_b}
C {lab_pin.sym} 140 1500 0 0 {name=l110 lab=b}
C {lab_pin.sym} 180 1470 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 180 1500 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1500 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 1 {name=l113 lab=load_b}
C {lab_pin.sym} 300 1500 0 0 {name=l114 lab=an}
C {lab_pin.sym} 340 1530 0 1 {name=l115 lab=load_n}
C {lab_pin.sym} 340 1500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1500 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l117 lab=load_n}
C {lab_pin.sym} 460 1500 0 0 {name=l118 lab=b}
C {lab_pin.sym} 500 1530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 500 1500 0 1 {name=l120 lab=vss}
T {load: 40 select gates and a 20 fF wire} 600 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1500 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l121 lab=load}
C {lab_pin.sym} 620 1500 0 0 {name=l122 lab=load_b}
C {lab_pin.sym} 660 1470 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 660 1500 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l125 lab=load}
C {lab_pin.sym} 780 1500 0 0 {name=l126 lab=load_b}
C {lab_pin.sym} 820 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l128 lab=vss}
