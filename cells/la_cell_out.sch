v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Limiting amplifier output cell} -200 -520 0 0 0.4 0.4 {}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -390 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -330 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p7 lab=vss}
T {0.84 um, 286 ohm: upper half of the 572 ohm load, whose tap holds the pairs' drains at half the swing} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1e-6 l=0.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=tx}
T {matched to R1} 160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=0.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -270 0 0 {name=l4 lab=ty}
T {32 um in 8 fingers of 4 um at 0.375 mA: 40 um gave 1.8 dB more but 2.39 GHz at ss, their gate load on the previous output} -40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=x}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {matched to M1} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=vss}
T {60 local units in 15 fingers of 16 um: 0.75 mA, 72 left the negative-capacitance tails in triode at ss} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M3 l=0.5u w=240u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=vbl}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=vss}
T {0.84 um below the tap: gain with the low-resistance corner at ss} 2000 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R5 w=1e-6 l=0.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l63 lab=tx}
C {lab_pin.sym} 2000 -270 0 0 {name=l64 lab=x}
T {matched to R5} 2160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=R6 w=1e-6 l=0.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -330 0 0 {name=l65 lab=ty}
C {lab_pin.sym} 2200 -270 0 0 {name=l66 lab=y}
T {2.3 squares, 0.66 kohm: half the inner cells' load at twice their current, so the limited output settles within a bit into the slicers} 460 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R3 w=1e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 500 -270 0 0 {name=l18 lab=outp}
T {matched to R3} 660 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R4 w=1e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 700 -270 0 0 {name=l20 lab=outn}
T {48 um in 12 fingers of 4 um: gm at twice the inner cells' current for the same loop gain into half the load} 460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=x}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=vss}
T {matched to M4} 660 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M5 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=y}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 720 -100 0 1 {name=l28 lab=vss}
T {72 local units in 18 fingers of 16 um: 0.9 mA, about 1.1 Vppd limited into the slicers at ss} 560 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M6 l=0.5u w=288u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=vbl}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
T {12 um in 4 fingers of 3 um, two to each drain as before: 2 to 3 dB of loop gain at ss, tt and ff through the tap, which halves their effect} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 lab=ty}
C {lab_pin.sym} 980 -100 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1020 -70 0 1 {name=l35 lab=sf}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 lab=vss}
T {matched to M7} 1160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l37 lab=tx}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1220 -70 0 1 {name=l39 lab=sf}
C {lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vss}
T {26 local units in 8 fingers of 13 um, which copy 10 % less than the 16 um reference and so keep the loop gain of 8 um fingers: 0.325 mA nominal, 28 peaked 2 dB at ss_cold} 1060 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M9 l=0.5u w=104u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l41 lab=sf}
C {lab_pin.sym} 1080 100 0 0 {name=l42 lab=vbl}
C {lab_pin.sym} 1120 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l44 lab=vss}
T {active feedback and negative capacitance as in "A 30 Gb/s integrated receiver array for parallel optical interconnects", section 4} 1000 -300 0 0 0.25 0.25 {}
T {cross-coupled into the taps: 16 um in 4 fingers on 50 uA for a low Vgs, so its tail stays saturated when the cell limits} 1460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M10 l=0.35u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l45 lab=tx}
C {lab_pin.sym} 1480 -100 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1520 -70 0 1 {name=l47 lab=sa}
C {lab_pin.sym} 1520 -100 0 1 {name=l48 lab=vss}
T {matched to M10} 1660 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M11 l=0.35u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l49 lab=ty}
C {lab_pin.sym} 1680 -100 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1720 -70 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 1720 -100 0 1 {name=l52 lab=vss}
T {4 local units in one 16 um finger: 50 uA, no DC latch} 1460 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M12 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l53 lab=sa}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=vbl}
C {lab_pin.sym} 1520 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l56 lab=vss}
T {matched to M12} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M13 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1680 100 0 0 {name=l58 lab=vbl}
C {lab_pin.sym} 1720 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l60 lab=vss}
T {2.5 um square: 3.5 um peaked 1.75 dB at ff_wcs (high-resistance passives), where the loop gain is highest} 1560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l61 lab=sa}
C {lab_pin.sym} 1600 330 0 0 {name=l62 lab=sb}
T {local bias: 12.5 uA a 4 um unit, a quarter of the vbn density, for 70 mV less vdsat at ss} -40 420 0 0 0.25 0.25 {}
T {one vbn unit, mirrored whole into vbl. A wide device stacked on each copy's gate holds the copy's drain near 0.2 V, so the unit does not follow vdd.} -40 440 0 0 0.2 0.2 {}
T {4.6 um: 50 uA at the 0.2 V that the stack leaves it} -40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M14 l=0.5u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l901 lab=nb}
C {lab_pin.sym} -20 560 0 0 {name=l902 lab=vbn}
C {lab_pin.sym} 20 590 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l904 lab=vss}
T {stacked on the same gate, ten times wider: holds the copy near 0.19 V} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M18 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l905 lab=pb}
C {lab_pin.sym} -20 720 0 0 {name=l906 lab=vbn}
C {lab_pin.sym} 20 750 0 1 {name=l907 lab=nb}
C {lab_pin.sym} 20 720 0 1 {name=l908 lab=vss}
T {two units, the diode} 160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=M15 l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 180 560 0 0 {name=l910 lab=pb}
C {lab_pin.sym} 220 590 0 1 {name=l911 lab=pc}
C {lab_pin.sym} 220 560 0 1 {name=l912 lab=vdd}
T {stacked on the same gate, five times wider: holds the copy near 0.16 V} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M19 l=1u w=20u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l913 lab=pc}
C {lab_pin.sym} 180 720 0 0 {name=l914 lab=pb}
C {lab_pin.sym} 220 750 0 1 {name=l915 lab=pb}
C {lab_pin.sym} 220 720 0 1 {name=l916 lab=vdd}
T {two units, 50 uA for the 16 um reference} 360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=M16 l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} 380 560 0 0 {name=l918 lab=pb}
C {lab_pin.sym} 420 590 0 1 {name=l919 lab=pd}
C {lab_pin.sym} 420 560 0 1 {name=l920 lab=vdd}
T {stacked on the same gate, five times wider: holds the copy near 0.16 V} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=M20 l=1u w=20u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l921 lab=pd}
C {lab_pin.sym} 380 720 0 0 {name=l922 lab=pb}
C {lab_pin.sym} 420 750 0 1 {name=l923 lab=vbl}
C {lab_pin.sym} 420 720 0 1 {name=l924 lab=vdd}
T {tail reference in one finger as wide as the tails' (16 um), because the kit's model gives a 16 um finger 30 % more current a micron than an 8 um one at the tails' bias} 560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=M17 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l925 lab=vbl}
C {lab_pin.sym} 580 560 0 0 {name=l926 lab=vbl}
C {lab_pin.sym} 620 590 0 1 {name=l927 lab=vss}
C {lab_pin.sym} 620 560 0 1 {name=l928 lab=vss}
