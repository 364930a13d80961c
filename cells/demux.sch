v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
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
T {local clock and select inverses} -40 190 0 0 0.25 0.25 {}
T {clkb: 14 clocked gates} -40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 140 300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 180 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l8 lab=vss}
T {capb: one flip-flop} 280 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l9 lab=capb}
C {lab_pin.sym} 300 300 0 0 {name=l10 lab=clk_capture}
C {lab_pin.sym} 340 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 340 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l13 lab=capb}
C {lab_pin.sym} 460 300 0 0 {name=l14 lab=clk_capture}
C {lab_pin.sym} 500 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=l16 lab=vss}
T {loadb: eight select gates} 600 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l17 lab=loadb}
C {lab_pin.sym} 620 300 0 0 {name=l18 lab=load}
C {lab_pin.sym} 660 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 660 300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=loadb}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=load}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=vss}
T {C2MOS flip-flops: master open while the clock is low, slave while it is high. Slave outputs are dynamic for the low half period and are refreshed every 1 ns} -40 490 0 0 0.25 0.25 {}
T {capture on the edge given by the lane, 2-stacks at 0.4/0.8 um for a few fF at 1 GHz} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=f3_mi_p}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=d}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l29 lab=f3_m}
C {lab_pin.sym} 140 600 0 0 {name=l30 lab=clk_capture}
C {lab_pin.sym} 180 570 0 1 {name=l31 lab=f3_mi_p}
C {lab_pin.sym} 180 600 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l33 lab=f3_m}
C {lab_pin.sym} 300 600 0 0 {name=l34 lab=capb}
C {lab_pin.sym} 340 630 0 1 {name=l35 lab=f3_mi_n}
C {lab_pin.sym} 340 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l37 lab=f3_mi_n}
C {lab_pin.sym} 460 600 0 0 {name=l38 lab=d}
C {lab_pin.sym} 500 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l41 lab=f3_si_p}
C {lab_pin.sym} 620 600 0 0 {name=l42 lab=f3_m}
C {lab_pin.sym} 660 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l45 lab=s3}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=capb}
C {lab_pin.sym} 820 570 0 1 {name=l47 lab=f3_si_p}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l49 lab=s3}
C {lab_pin.sym} 940 600 0 0 {name=l50 lab=clk_capture}
C {lab_pin.sym} 980 630 0 1 {name=l51 lab=f3_si_n}
C {lab_pin.sym} 980 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l53 lab=f3_si_n}
C {lab_pin.sym} 1100 600 0 0 {name=l54 lab=f3_m}
C {lab_pin.sym} 1140 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1140 600 0 1 {name=l56 lab=vss}
T {shift on clkd} -40 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l57 lab=f2_mi_p}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=s3}
C {lab_pin.sym} 20 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 930 0 1 {name=l61 lab=f2_m}
C {lab_pin.sym} 140 900 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 180 870 0 1 {name=l63 lab=f2_mi_p}
C {lab_pin.sym} 180 900 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l65 lab=f2_m}
C {lab_pin.sym} 300 900 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 340 930 0 1 {name=l67 lab=f2_mi_n}
C {lab_pin.sym} 340 900 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l69 lab=f2_mi_n}
C {lab_pin.sym} 460 900 0 0 {name=l70 lab=s3}
C {lab_pin.sym} 500 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 500 900 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 900 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l73 lab=f2_si_p}
C {lab_pin.sym} 620 900 0 0 {name=l74 lab=f2_m}
C {lab_pin.sym} 660 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 660 900 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l77 lab=s2}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 820 870 0 1 {name=l79 lab=f2_si_p}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l81 lab=s2}
C {lab_pin.sym} 940 900 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 980 930 0 1 {name=l83 lab=f2_si_n}
C {lab_pin.sym} 980 900 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l85 lab=f2_si_n}
C {lab_pin.sym} 1100 900 0 0 {name=l86 lab=f2_m}
C {lab_pin.sym} 1140 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1140 900 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 900 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=l89 lab=f1_mi_p}
C {lab_pin.sym} 1260 900 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 1300 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 900 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 900 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l93 lab=f1_m}
C {lab_pin.sym} 1420 900 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1460 870 0 1 {name=l95 lab=f1_mi_p}
C {lab_pin.sym} 1460 900 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l97 lab=f1_m}
C {lab_pin.sym} 1580 900 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} 1620 930 0 1 {name=l99 lab=f1_mi_n}
C {lab_pin.sym} 1620 900 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 900 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=l101 lab=f1_mi_n}
C {lab_pin.sym} 1740 900 0 0 {name=l102 lab=s2}
C {lab_pin.sym} 1780 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1780 900 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 900 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 1 {name=l105 lab=f1_si_p}
C {lab_pin.sym} 1900 900 0 0 {name=l106 lab=f1_m}
C {lab_pin.sym} 1940 870 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1940 900 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l109 lab=s1}
C {lab_pin.sym} 2060 900 0 0 {name=l110 lab=clkb}
C {lab_pin.sym} 2100 870 0 1 {name=l111 lab=f1_si_p}
C {lab_pin.sym} 2100 900 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 900 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 870 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 2220 900 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 2260 930 0 1 {name=l115 lab=f1_si_n}
C {lab_pin.sym} 2260 900 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l117 lab=f1_si_n}
C {lab_pin.sym} 2380 900 0 0 {name=l118 lab=f1_m}
C {lab_pin.sym} 2420 930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 900 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 930 0 1 {name=l121 lab=f0_mi_p}
C {lab_pin.sym} 2540 900 0 0 {name=l122 lab=s1}
C {lab_pin.sym} 2580 870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2580 900 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 900 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 930 0 1 {name=l125 lab=f0_m}
C {lab_pin.sym} 2700 900 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 2740 870 0 1 {name=l127 lab=f0_mi_p}
C {lab_pin.sym} 2740 900 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 900 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 870 0 1 {name=l129 lab=f0_m}
C {lab_pin.sym} 2860 900 0 0 {name=l130 lab=clkb}
C {lab_pin.sym} 2900 930 0 1 {name=l131 lab=f0_mi_n}
C {lab_pin.sym} 2900 900 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 900 0 0 {name=M34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 870 0 1 {name=l133 lab=f0_mi_n}
C {lab_pin.sym} 3020 900 0 0 {name=l134 lab=s1}
C {lab_pin.sym} 3060 930 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3060 900 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=M35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 1 {name=l137 lab=f0_si_p}
C {lab_pin.sym} 3180 900 0 0 {name=l138 lab=f0_m}
C {lab_pin.sym} 3220 870 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3220 900 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 900 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 930 0 1 {name=l141 lab=s0}
C {lab_pin.sym} 3340 900 0 0 {name=l142 lab=clkb}
C {lab_pin.sym} 3380 870 0 1 {name=l143 lab=f0_si_p}
C {lab_pin.sym} 3380 900 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 900 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 870 0 1 {name=l145 lab=s0}
C {lab_pin.sym} 3500 900 0 0 {name=l146 lab=clk}
C {lab_pin.sym} 3540 930 0 1 {name=l147 lab=f0_si_n}
C {lab_pin.sym} 3540 900 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 900 0 0 {name=M38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 870 0 1 {name=l149 lab=f0_si_n}
C {lab_pin.sym} 3660 900 0 0 {name=l150 lab=f0_m}
C {lab_pin.sym} 3700 930 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3700 900 0 1 {name=l152 lab=vss}
T {output register, loaded one clkd cycle in four} -40 1090 0 0 0.25 0.25 {}
T {select: minimum gates, the load is one master input} -40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=m0}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=load}
C {lab_pin.sym} 20 1230 0 1 {name=l155 lab=s0}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1230 0 1 {name=l157 lab=m0}
C {lab_pin.sym} 140 1200 0 0 {name=l158 lab=loadb}
C {lab_pin.sym} 180 1170 0 1 {name=l159 lab=s0}
C {lab_pin.sym} 180 1200 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l161 lab=m0}
C {lab_pin.sym} 300 1200 0 0 {name=l162 lab=loadb}
C {lab_pin.sym} 340 1230 0 1 {name=l163 lab=q0}
C {lab_pin.sym} 340 1200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1230 0 1 {name=l165 lab=m0}
C {lab_pin.sym} 460 1200 0 0 {name=l166 lab=load}
C {lab_pin.sym} 500 1170 0 1 {name=l167 lab=q0}
C {lab_pin.sym} 500 1200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=M43 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l169 lab=o0_mi_p}
C {lab_pin.sym} 620 1200 0 0 {name=l170 lab=m0}
C {lab_pin.sym} 660 1170 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M44 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l173 lab=o0_m}
C {lab_pin.sym} 780 1200 0 0 {name=l174 lab=clk}
C {lab_pin.sym} 820 1170 0 1 {name=l175 lab=o0_mi_p}
C {lab_pin.sym} 820 1200 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M45 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l177 lab=o0_m}
C {lab_pin.sym} 940 1200 0 0 {name=l178 lab=clkb}
C {lab_pin.sym} 980 1230 0 1 {name=l179 lab=o0_mi_n}
C {lab_pin.sym} 980 1200 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=M46 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l181 lab=o0_mi_n}
C {lab_pin.sym} 1100 1200 0 0 {name=l182 lab=m0}
C {lab_pin.sym} 1140 1230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1140 1200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 1 {name=l185 lab=o0_si_p}
C {lab_pin.sym} 1260 1200 0 0 {name=l186 lab=o0_m}
C {lab_pin.sym} 1300 1170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=M48 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 1 {name=l189 lab=z0}
C {lab_pin.sym} 1420 1200 0 0 {name=l190 lab=clkb}
C {lab_pin.sym} 1460 1170 0 1 {name=l191 lab=o0_si_p}
C {lab_pin.sym} 1460 1200 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M49 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l193 lab=z0}
C {lab_pin.sym} 1580 1200 0 0 {name=l194 lab=clk}
C {lab_pin.sym} 1620 1230 0 1 {name=l195 lab=o0_si_n}
C {lab_pin.sym} 1620 1200 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=M50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l197 lab=o0_si_n}
C {lab_pin.sym} 1740 1200 0 0 {name=l198 lab=o0_m}
C {lab_pin.sym} 1780 1230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1780 1200 0 1 {name=l200 lab=vss}
T {line buffer skewed to speed the rise, which waits for clkb in the slave} 1880 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1230 0 1 {name=l201 lab=zb0}
C {lab_pin.sym} 1900 1200 0 0 {name=l202 lab=z0}
C {lab_pin.sym} 1940 1170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1940 1200 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l205 lab=zb0}
C {lab_pin.sym} 2060 1200 0 0 {name=l206 lab=z0}
C {lab_pin.sym} 2100 1230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2100 1200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1200 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1230 0 1 {name=l209 lab=q0}
C {lab_pin.sym} 2220 1200 0 0 {name=l210 lab=zb0}
C {lab_pin.sym} 2260 1170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2260 1200 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l213 lab=q0}
C {lab_pin.sym} 2380 1200 0 0 {name=l214 lab=zb0}
C {lab_pin.sym} 2420 1230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1200 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1170 0 1 {name=l217 lab=m1}
C {lab_pin.sym} 2540 1200 0 0 {name=l218 lab=load}
C {lab_pin.sym} 2580 1230 0 1 {name=l219 lab=s1}
C {lab_pin.sym} 2580 1200 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1200 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1230 0 1 {name=l221 lab=m1}
C {lab_pin.sym} 2700 1200 0 0 {name=l222 lab=loadb}
C {lab_pin.sym} 2740 1170 0 1 {name=l223 lab=s1}
C {lab_pin.sym} 2740 1200 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1200 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1170 0 1 {name=l225 lab=m1}
C {lab_pin.sym} 2860 1200 0 0 {name=l226 lab=loadb}
C {lab_pin.sym} 2900 1230 0 1 {name=l227 lab=q1}
C {lab_pin.sym} 2900 1200 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1200 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 1230 0 1 {name=l229 lab=m1}
C {lab_pin.sym} 3020 1200 0 0 {name=l230 lab=load}
C {lab_pin.sym} 3060 1170 0 1 {name=l231 lab=q1}
C {lab_pin.sym} 3060 1200 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M59 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=l233 lab=o1_mi_p}
C {lab_pin.sym} 3180 1200 0 0 {name=l234 lab=m1}
C {lab_pin.sym} 3220 1170 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 3220 1200 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1200 0 0 {name=M60 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1230 0 1 {name=l237 lab=o1_m}
C {lab_pin.sym} 3340 1200 0 0 {name=l238 lab=clk}
C {lab_pin.sym} 3380 1170 0 1 {name=l239 lab=o1_mi_p}
C {lab_pin.sym} 3380 1200 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1200 0 0 {name=M61 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 1170 0 1 {name=l241 lab=o1_m}
C {lab_pin.sym} 3500 1200 0 0 {name=l242 lab=clkb}
C {lab_pin.sym} 3540 1230 0 1 {name=l243 lab=o1_mi_n}
C {lab_pin.sym} 3540 1200 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1200 0 0 {name=M62 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 1170 0 1 {name=l245 lab=o1_mi_n}
C {lab_pin.sym} 3660 1200 0 0 {name=l246 lab=m1}
C {lab_pin.sym} 3700 1230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3700 1200 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 1200 0 0 {name=M63 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 1230 0 1 {name=l249 lab=o1_si_p}
C {lab_pin.sym} 3820 1200 0 0 {name=l250 lab=o1_m}
C {lab_pin.sym} 3860 1170 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 3860 1200 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1200 0 0 {name=M64 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1230 0 1 {name=l253 lab=z1}
C {lab_pin.sym} 3980 1200 0 0 {name=l254 lab=clkb}
C {lab_pin.sym} 4020 1170 0 1 {name=l255 lab=o1_si_p}
C {lab_pin.sym} 4020 1200 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1200 0 0 {name=M65 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1170 0 1 {name=l257 lab=z1}
C {lab_pin.sym} 4140 1200 0 0 {name=l258 lab=clk}
C {lab_pin.sym} 4180 1230 0 1 {name=l259 lab=o1_si_n}
C {lab_pin.sym} 4180 1200 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1200 0 0 {name=M66 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 1170 0 1 {name=l261 lab=o1_si_n}
C {lab_pin.sym} 4300 1200 0 0 {name=l262 lab=o1_m}
C {lab_pin.sym} 4340 1230 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 4340 1200 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 1200 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1230 0 1 {name=l265 lab=zb1}
C {lab_pin.sym} 4460 1200 0 0 {name=l266 lab=z1}
C {lab_pin.sym} 4500 1170 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 4500 1200 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 1200 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4660 1170 0 1 {name=l269 lab=zb1}
C {lab_pin.sym} 4620 1200 0 0 {name=l270 lab=z1}
C {lab_pin.sym} 4660 1230 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 4660 1200 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1200 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1230 0 1 {name=l273 lab=q1}
C {lab_pin.sym} 4780 1200 0 0 {name=l274 lab=zb1}
C {lab_pin.sym} 4820 1170 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 4820 1200 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1200 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 1170 0 1 {name=l277 lab=q1}
C {lab_pin.sym} 4940 1200 0 0 {name=l278 lab=zb1}
C {lab_pin.sym} 4980 1230 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 4980 1200 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 1200 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 1170 0 1 {name=l281 lab=m2}
C {lab_pin.sym} 5100 1200 0 0 {name=l282 lab=load}
C {lab_pin.sym} 5140 1230 0 1 {name=l283 lab=s2}
C {lab_pin.sym} 5140 1200 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 1200 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 1230 0 1 {name=l285 lab=m2}
C {lab_pin.sym} 5260 1200 0 0 {name=l286 lab=loadb}
C {lab_pin.sym} 5300 1170 0 1 {name=l287 lab=s2}
C {lab_pin.sym} 5300 1200 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 1200 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 1170 0 1 {name=l289 lab=m2}
C {lab_pin.sym} 5420 1200 0 0 {name=l290 lab=loadb}
C {lab_pin.sym} 5460 1230 0 1 {name=l291 lab=q2}
C {lab_pin.sym} 5460 1200 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1200 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1230 0 1 {name=l293 lab=m2}
C {lab_pin.sym} 5580 1200 0 0 {name=l294 lab=load}
C {lab_pin.sym} 5620 1170 0 1 {name=l295 lab=q2}
C {lab_pin.sym} 5620 1200 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 1200 0 0 {name=M75 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 1230 0 1 {name=l297 lab=o2_mi_p}
C {lab_pin.sym} 5740 1200 0 0 {name=l298 lab=m2}
C {lab_pin.sym} 5780 1170 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 5780 1200 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 1200 0 0 {name=M76 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5940 1230 0 1 {name=l301 lab=o2_m}
C {lab_pin.sym} 5900 1200 0 0 {name=l302 lab=clk}
C {lab_pin.sym} 5940 1170 0 1 {name=l303 lab=o2_mi_p}
C {lab_pin.sym} 5940 1200 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 1200 0 0 {name=M77 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6100 1170 0 1 {name=l305 lab=o2_m}
C {lab_pin.sym} 6060 1200 0 0 {name=l306 lab=clkb}
C {lab_pin.sym} 6100 1230 0 1 {name=l307 lab=o2_mi_n}
C {lab_pin.sym} 6100 1200 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 1200 0 0 {name=M78 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 1170 0 1 {name=l309 lab=o2_mi_n}
C {lab_pin.sym} 6220 1200 0 0 {name=l310 lab=m2}
C {lab_pin.sym} 6260 1230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 6260 1200 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1200 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 1230 0 1 {name=l313 lab=o2_si_p}
C {lab_pin.sym} 6380 1200 0 0 {name=l314 lab=o2_m}
C {lab_pin.sym} 6420 1170 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 6420 1200 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 1200 0 0 {name=M80 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 1230 0 1 {name=l317 lab=z2}
C {lab_pin.sym} 6540 1200 0 0 {name=l318 lab=clkb}
C {lab_pin.sym} 6580 1170 0 1 {name=l319 lab=o2_si_p}
C {lab_pin.sym} 6580 1200 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 1200 0 0 {name=M81 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 1170 0 1 {name=l321 lab=z2}
C {lab_pin.sym} 6700 1200 0 0 {name=l322 lab=clk}
C {lab_pin.sym} 6740 1230 0 1 {name=l323 lab=o2_si_n}
C {lab_pin.sym} 6740 1200 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 1200 0 0 {name=M82 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6900 1170 0 1 {name=l325 lab=o2_si_n}
C {lab_pin.sym} 6860 1200 0 0 {name=l326 lab=o2_m}
C {lab_pin.sym} 6900 1230 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 6900 1200 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7040 1200 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7060 1230 0 1 {name=l329 lab=zb2}
C {lab_pin.sym} 7020 1200 0 0 {name=l330 lab=z2}
C {lab_pin.sym} 7060 1170 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 7060 1200 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1200 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1170 0 1 {name=l333 lab=zb2}
C {lab_pin.sym} 7180 1200 0 0 {name=l334 lab=z2}
C {lab_pin.sym} 7220 1230 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 7220 1200 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7360 1200 0 0 {name=M85 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7380 1230 0 1 {name=l337 lab=q2}
C {lab_pin.sym} 7340 1200 0 0 {name=l338 lab=zb2}
C {lab_pin.sym} 7380 1170 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 7380 1200 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7520 1200 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7540 1170 0 1 {name=l341 lab=q2}
C {lab_pin.sym} 7500 1200 0 0 {name=l342 lab=zb2}
C {lab_pin.sym} 7540 1230 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 7540 1200 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7680 1200 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7700 1170 0 1 {name=l345 lab=m3}
C {lab_pin.sym} 7660 1200 0 0 {name=l346 lab=load}
C {lab_pin.sym} 7700 1230 0 1 {name=l347 lab=s3}
C {lab_pin.sym} 7700 1200 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7840 1200 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7860 1230 0 1 {name=l349 lab=m3}
C {lab_pin.sym} 7820 1200 0 0 {name=l350 lab=loadb}
C {lab_pin.sym} 7860 1170 0 1 {name=l351 lab=s3}
C {lab_pin.sym} 7860 1200 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1200 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 1170 0 1 {name=l353 lab=m3}
C {lab_pin.sym} 7980 1200 0 0 {name=l354 lab=loadb}
C {lab_pin.sym} 8020 1230 0 1 {name=l355 lab=q3}
C {lab_pin.sym} 8020 1200 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 1200 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8180 1230 0 1 {name=l357 lab=m3}
C {lab_pin.sym} 8140 1200 0 0 {name=l358 lab=load}
C {lab_pin.sym} 8180 1170 0 1 {name=l359 lab=q3}
C {lab_pin.sym} 8180 1200 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8320 1200 0 0 {name=M91 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8340 1230 0 1 {name=l361 lab=o3_mi_p}
C {lab_pin.sym} 8300 1200 0 0 {name=l362 lab=m3}
C {lab_pin.sym} 8340 1170 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 8340 1200 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 1200 0 0 {name=M92 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 1230 0 1 {name=l365 lab=o3_m}
C {lab_pin.sym} 8460 1200 0 0 {name=l366 lab=clk}
C {lab_pin.sym} 8500 1170 0 1 {name=l367 lab=o3_mi_p}
C {lab_pin.sym} 8500 1200 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 1200 0 0 {name=M93 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8660 1170 0 1 {name=l369 lab=o3_m}
C {lab_pin.sym} 8620 1200 0 0 {name=l370 lab=clkb}
C {lab_pin.sym} 8660 1230 0 1 {name=l371 lab=o3_mi_n}
C {lab_pin.sym} 8660 1200 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 1200 0 0 {name=M94 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8820 1170 0 1 {name=l373 lab=o3_mi_n}
C {lab_pin.sym} 8780 1200 0 0 {name=l374 lab=m3}
C {lab_pin.sym} 8820 1230 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 8820 1200 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8960 1200 0 0 {name=M95 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 1230 0 1 {name=l377 lab=o3_si_p}
C {lab_pin.sym} 8940 1200 0 0 {name=l378 lab=o3_m}
C {lab_pin.sym} 8980 1170 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 8980 1200 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 9120 1200 0 0 {name=M96 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9140 1230 0 1 {name=l381 lab=z3}
C {lab_pin.sym} 9100 1200 0 0 {name=l382 lab=clkb}
C {lab_pin.sym} 9140 1170 0 1 {name=l383 lab=o3_si_p}
C {lab_pin.sym} 9140 1200 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9280 1200 0 0 {name=M97 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9300 1170 0 1 {name=l385 lab=z3}
C {lab_pin.sym} 9260 1200 0 0 {name=l386 lab=clk}
C {lab_pin.sym} 9300 1230 0 1 {name=l387 lab=o3_si_n}
C {lab_pin.sym} 9300 1200 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9440 1200 0 0 {name=M98 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9460 1170 0 1 {name=l389 lab=o3_si_n}
C {lab_pin.sym} 9420 1200 0 0 {name=l390 lab=o3_m}
C {lab_pin.sym} 9460 1230 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 9460 1200 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 1200 0 0 {name=M99 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 1230 0 1 {name=l393 lab=zb3}
C {lab_pin.sym} 9580 1200 0 0 {name=l394 lab=z3}
C {lab_pin.sym} 9620 1170 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 9620 1200 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9760 1200 0 0 {name=M100 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9780 1170 0 1 {name=l397 lab=zb3}
C {lab_pin.sym} 9740 1200 0 0 {name=l398 lab=z3}
C {lab_pin.sym} 9780 1230 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 9780 1200 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9920 1200 0 0 {name=M101 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9940 1230 0 1 {name=l401 lab=q3}
C {lab_pin.sym} 9900 1200 0 0 {name=l402 lab=zb3}
C {lab_pin.sym} 9940 1170 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 9940 1200 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 10080 1200 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10100 1170 0 1 {name=l405 lab=q3}
C {lab_pin.sym} 10060 1200 0 0 {name=l406 lab=zb3}
C {lab_pin.sym} 10100 1230 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 10100 1200 0 1 {name=l408 lab=vss}
