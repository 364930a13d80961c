v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {CTLE stage: RC-degenerated NMOS pair, 8 boost codes} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -190 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -130 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=b2}
C {ipin.sym} -200 -70 0 0 {name=p6 lab=b1}
C {ipin.sym} -200 -40 0 0 {name=p7 lab=b0}
C {ipin.sym} -200 -10 0 0 {name=p8 lab=vbn}
C {iopin.sym} -200 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 50 0 0 {name=p10 lab=vss}
T {input pair, 24 um2 a device: l=0.2u has about 70 mV less threshold than 0.13u at ss, so the low side of a full long run keeps its tail saturated} -20 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.2u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l11 lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 20 -120 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 20 -150 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M2 l=0.2u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 180 -150 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 220 -120 0 0 {name=l17 lab=sb}
C {lab_pin.sym} 220 -150 0 0 {name=l18 lab=vss}
T {split tail, 41 local units of 25 uA a side, 1.04 mA (stage 1) and 1.11 mA (stage 2) at tt} -20 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.5u w=328u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l19 lab=sa}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=vbl}
C {lab_pin.sym} 20 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.5u w=328u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l23 lab=sb}
C {lab_pin.sym} 180 100 0 0 {name=l24 lab=vbl}
C {lab_pin.sym} 220 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l26 lab=vss}
T {load 215 ohm sets the output common mode} 380 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=R1 w=4u l=3.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -180 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 400 -120 0 0 {name=l28 lab=outp}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=R2 w=4u l=3.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 600 -120 0 0 {name=l30 lab=outn}
T {Rs at code 7, 426 ohm} 780 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -150 0 0 {name=R3 w=1u l=1.37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -180 0 0 {name=l31 lab=sa}
C {lab_pin.sym} 800 -120 0 0 {name=l32 lab=sb}
T {Cs at code 0, 1600 fF} 980 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=C1 model=cap_cmim w=32.7u l=32.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l33 lab=sa}
C {lab_pin.sym} 1000 -120 0 0 {name=l34 lab=sb}
T {Rs segment 1: 133 ohm, off from code 1} -20 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R12 w=4u l=0.61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l35 lab=sa}
C {lab_pin.sym} 0 430 0 0 {name=l36 lab=ra1}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 460 0 0 {name=M11 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 430 0 0 {name=l37 lab=ra1}
C {lab_pin.sym} 130 460 0 0 {name=l38 lab=gr1}
C {lab_pin.sym} 170 490 0 0 {name=l39 lab=rb1}
C {lab_pin.sym} 170 460 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R13 w=4u l=0.61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l41 lab=rb1}
C {lab_pin.sym} 300 430 0 0 {name=l42 lab=sb}
T {Rs segment 2: 350 ohm, off from code 2} 430 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 450 400 0 0 {name=R14 w=2u l=0.885u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 370 0 0 {name=l43 lab=sa}
C {lab_pin.sym} 450 430 0 0 {name=l44 lab=ra2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=M12 l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=ra2}
C {lab_pin.sym} 580 460 0 0 {name=l46 lab=gr2}
C {lab_pin.sym} 620 490 0 0 {name=l47 lab=rb2}
C {lab_pin.sym} 620 460 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 750 400 0 0 {name=R15 w=2u l=0.885u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 370 0 0 {name=l49 lab=rb2}
C {lab_pin.sym} 750 430 0 0 {name=l50 lab=sb}
T {Rs segment 3: 607 ohm, off from code 3} 880 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R16 w=2u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 900 430 0 0 {name=l52 lab=ra3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 460 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 430 0 0 {name=l53 lab=ra3}
C {lab_pin.sym} 1030 460 0 0 {name=l54 lab=gr3}
C {lab_pin.sym} 1070 490 0 0 {name=l55 lab=rb3}
C {lab_pin.sym} 1070 460 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R17 w=2u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l57 lab=rb3}
C {lab_pin.sym} 1200 430 0 0 {name=l58 lab=sb}
T {Rs segment 4: 858 ohm, off from code 4} 1330 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1350 400 0 0 {name=R18 w=1u l=1.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 370 0 0 {name=l59 lab=sa}
C {lab_pin.sym} 1350 430 0 0 {name=l60 lab=ra4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 460 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l61 lab=ra4}
C {lab_pin.sym} 1480 460 0 0 {name=l62 lab=gr4}
C {lab_pin.sym} 1520 490 0 0 {name=l63 lab=rb4}
C {lab_pin.sym} 1520 460 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1650 400 0 0 {name=R19 w=1u l=1.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 370 0 0 {name=l65 lab=rb4}
C {lab_pin.sym} 1650 430 0 0 {name=l66 lab=sb}
T {Rs segment 5: 1183 ohm, off from code 5} 1780 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R20 w=1u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l67 lab=sa}
C {lab_pin.sym} 1800 430 0 0 {name=l68 lab=ra5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 460 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 430 0 0 {name=l69 lab=ra5}
C {lab_pin.sym} 1930 460 0 0 {name=l70 lab=gr5}
C {lab_pin.sym} 1970 490 0 0 {name=l71 lab=rb5}
C {lab_pin.sym} 1970 460 0 0 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R21 w=1u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l73 lab=rb5}
C {lab_pin.sym} 2100 430 0 0 {name=l74 lab=sb}
T {Rs segment 6: 1575 ohm, off from code 6} 2230 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2250 400 0 0 {name=R22 w=1u l=2.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 370 0 0 {name=l75 lab=sa}
C {lab_pin.sym} 2250 430 0 0 {name=l76 lab=ra6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 460 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l77 lab=ra6}
C {lab_pin.sym} 2380 460 0 0 {name=l78 lab=gr6}
C {lab_pin.sym} 2420 490 0 0 {name=l79 lab=rb6}
C {lab_pin.sym} 2420 460 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 2550 400 0 0 {name=R23 w=1u l=2.28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 370 0 0 {name=l81 lab=rb6}
C {lab_pin.sym} 2550 430 0 0 {name=l82 lab=sb}
T {Rs segment 7: 1992 ohm, off from code 7} 2680 310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=R24 w=1u l=2.98u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 370 0 0 {name=l83 lab=sa}
C {lab_pin.sym} 2700 430 0 0 {name=l84 lab=ra7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 460 0 0 {name=M17 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 430 0 0 {name=l85 lab=ra7}
C {lab_pin.sym} 2830 460 0 0 {name=l86 lab=gr7}
C {lab_pin.sym} 2870 490 0 0 {name=l87 lab=rb7}
C {lab_pin.sym} 2870 460 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=R25 w=1u l=2.98u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l89 lab=rb7}
C {lab_pin.sym} 3000 430 0 0 {name=l90 lab=sb}
T {Cs bit 0: 60 fF between the sources} -20 610 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C10 model=cap_cmim w=8.94u l=8.94u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l91 lab=sa}
C {lab_pin.sym} 0 730 0 0 {name=l92 lab=ca0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 790 0 0 {name=M20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 760 0 0 {name=l93 lab=ca0}
C {lab_pin.sym} 80 790 0 0 {name=l94 lab=b0}
C {lab_pin.sym} 120 820 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 120 790 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 700 0 0 {name=C11 model=cap_cmim w=8.94u l=8.94u m=1 spiceprefix=X}
C {lab_pin.sym} 250 670 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 250 730 0 0 {name=l98 lab=cb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 790 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 760 0 0 {name=l99 lab=cb0}
C {lab_pin.sym} 330 790 0 0 {name=l100 lab=b0}
C {lab_pin.sym} 370 820 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 370 790 0 0 {name=l102 lab=vss}
T {Cs bit 1: 120 fF between the sources} 480 610 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=C12 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l103 lab=sa}
C {lab_pin.sym} 500 730 0 0 {name=l104 lab=ca1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 790 0 0 {name=M22 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 760 0 0 {name=l105 lab=ca1}
C {lab_pin.sym} 580 790 0 0 {name=l106 lab=b1}
C {lab_pin.sym} 620 820 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 790 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 700 0 0 {name=C13 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 750 670 0 0 {name=l109 lab=sb}
C {lab_pin.sym} 750 730 0 0 {name=l110 lab=cb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 790 0 0 {name=M23 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 760 0 0 {name=l111 lab=cb1}
C {lab_pin.sym} 830 790 0 0 {name=l112 lab=b1}
C {lab_pin.sym} 870 820 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 870 790 0 0 {name=l114 lab=vss}
T {Cs bit 2: 240 fF between the sources} 980 610 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C14 model=cap_cmim w=17.9u l=17.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l115 lab=sa}
C {lab_pin.sym} 1000 730 0 0 {name=l116 lab=ca2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 790 0 0 {name=M24 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 760 0 0 {name=l117 lab=ca2}
C {lab_pin.sym} 1080 790 0 0 {name=l118 lab=b2}
C {lab_pin.sym} 1120 820 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1120 790 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 700 0 0 {name=C15 model=cap_cmim w=17.9u l=17.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 670 0 0 {name=l121 lab=sb}
C {lab_pin.sym} 1250 730 0 0 {name=l122 lab=cb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 790 0 0 {name=M25 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 760 0 0 {name=l123 lab=cb2}
C {lab_pin.sym} 1330 790 0 0 {name=l124 lab=b2}
C {lab_pin.sym} 1370 820 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1370 790 0 0 {name=l126 lab=vss}
T {local decode of b2..b0} -40 910 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 1000 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 960 0 0 {name=l127 lab=b2}
C {lab_pin.sym} -60 1000 0 0 {name=l128 lab=b1}
C {lab_pin.sym} -60 1040 0 0 {name=l129 lab=b0}
C {lab_pin.sym} 60 1000 0 0 {name=l130 lab=gr1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 1000 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 980 0 0 {name=l131 lab=b2}
C {lab_pin.sym} 140 1020 0 0 {name=l132 lab=b1}
C {lab_pin.sym} 260 1000 0 0 {name=l133 lab=gr2}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 420 1000 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 960 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 340 1000 0 0 {name=l135 lab=b0}
C {lab_pin.sym} 340 1040 0 0 {name=l136 lab=b2}
C {lab_pin.sym} 500 1000 0 0 {name=l137 lab=gr3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 1000 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 1000 0 0 {name=l138 lab=b2}
C {lab_pin.sym} 660 1000 0 0 {name=l139 lab=gr4}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 820 1000 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 960 0 0 {name=l140 lab=b1}
C {lab_pin.sym} 740 1000 0 0 {name=l141 lab=b0}
C {lab_pin.sym} 740 1040 0 0 {name=l142 lab=b2}
C {lab_pin.sym} 900 1000 0 0 {name=l143 lab=gr5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1020 1000 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 980 0 0 {name=l144 lab=b2}
C {lab_pin.sym} 960 1020 0 0 {name=l145 lab=b1}
C {lab_pin.sym} 1080 1000 0 0 {name=l146 lab=gr6}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1220 1000 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 960 0 0 {name=l147 lab=b2}
C {lab_pin.sym} 1160 1000 0 0 {name=l148 lab=b1}
C {lab_pin.sym} 1160 1040 0 0 {name=l149 lab=b0}
C {lab_pin.sym} 1280 1000 0 0 {name=l150 lab=gr7}
T {local bias at a quarter of the vbn current density: vdsat 70 mV lower at ss} -20 1210 0 0 0.25 0.25 {}
T {one vbn unit, mirrored at half into vbl. A wide device stacked on each copy's gate holds the copy's drain near 0.2 V, so the unit does not follow vdd.} -20 1230 0 0 0.2 0.2 {}
T {4.6 um: 50 uA at the 0.2 V that the stack leaves it} -20 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1350 0 0 {name=M5 l=0.5u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1320 0 1 {name=l901 lab=nb}
C {lab_pin.sym} 0 1350 0 0 {name=l902 lab=vbn}
C {lab_pin.sym} 40 1380 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 40 1350 0 1 {name=l904 lab=vss}
T {stacked on the same gate, ten times wider: holds the copy near 0.19 V} -20 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1510 0 0 {name=M9 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1480 0 1 {name=l905 lab=pb}
C {lab_pin.sym} 0 1510 0 0 {name=l906 lab=vbn}
C {lab_pin.sym} 40 1540 0 1 {name=l907 lab=nb}
C {lab_pin.sym} 40 1510 0 1 {name=l908 lab=vss}
T {two units, the diode} 180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1350 0 0 {name=M6 l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1320 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 200 1350 0 0 {name=l910 lab=pb}
C {lab_pin.sym} 240 1380 0 1 {name=l911 lab=pc}
C {lab_pin.sym} 240 1350 0 1 {name=l912 lab=vdd}
T {stacked on the same gate, five times wider: holds the copy near 0.16 V} 180 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1510 0 0 {name=M10 l=1u w=20u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1480 0 1 {name=l913 lab=pc}
C {lab_pin.sym} 200 1510 0 0 {name=l914 lab=pb}
C {lab_pin.sym} 240 1540 0 1 {name=l915 lab=pb}
C {lab_pin.sym} 240 1510 0 1 {name=l916 lab=vdd}
T {one unit, 25 uA} 380 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1350 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1320 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} 400 1350 0 0 {name=l918 lab=pb}
C {lab_pin.sym} 440 1380 0 1 {name=l919 lab=pd}
C {lab_pin.sym} 440 1350 0 1 {name=l920 lab=vdd}
T {stacked on the same gate, five times wider: holds the copy near 0.16 V} 380 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1510 0 0 {name=M18 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1480 0 1 {name=l921 lab=pd}
C {lab_pin.sym} 400 1510 0 0 {name=l922 lab=pb}
C {lab_pin.sym} 440 1540 0 1 {name=l923 lab=vbl}
C {lab_pin.sym} 440 1510 0 1 {name=l924 lab=vdd}
T {tail reference, the tails' length} 580 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1350 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1320 0 1 {name=l925 lab=vbl}
C {lab_pin.sym} 600 1350 0 0 {name=l926 lab=vbl}
C {lab_pin.sym} 640 1380 0 1 {name=l927 lab=vss}
C {lab_pin.sym} 640 1350 0 1 {name=l928 lab=vss}
