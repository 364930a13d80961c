v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
T {Offset DAC: 6-bit offset-binary current steering, code 32 is zero} -200 -400 0 0 0.4 0.4 {}
T {Each code up pulls one unit more from outn and one less from outp, so it raises ctp - ctn and lap - lan.
The unit is a fixed fraction of vdd/2 over an rppd segment, so the step (a unit times the CTLE's rppd load) follows the supply and not the
resistor corner. The amplifier holds x at vr, and the current in rref is mirrored 2:6 into the diode of the unit gates.} -200 -360 0 0 0.25 0.25 {}
C {opin.sym} -200 -220 0 0 {name=p1 lab=outp}
C {opin.sym} -200 -190 0 0 {name=p2 lab=outn}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=c5}
C {ipin.sym} -200 -130 0 0 {name=p4 lab=c4}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=c3}
C {ipin.sym} -200 -70 0 0 {name=p6 lab=c2}
C {ipin.sym} -200 -40 0 0 {name=p7 lab=c1}
C {ipin.sym} -200 -10 0 0 {name=p8 lab=c0}
C {ipin.sym} -200 20 0 0 {name=p9 lab=vbn}
C {iopin.sym} -200 50 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p11 lab=vss}
T {unit source about 3.9 uA at tt, 2.4 um2 for matching} -20 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=2.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l12 lab=t0}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=vbr}
C {lab_pin.sym} 20 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l15 lab=vss}
T {set bit pulls from outn} -20 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l16 lab=outn}
C {lab_pin.sym} -20 -150 0 0 {name=l17 lab=c0}
C {lab_pin.sym} 20 -120 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 20 -150 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -150 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -180 0 0 {name=l20 lab=outp}
C {lab_pin.sym} 130 -150 0 0 {name=l21 lab=cb0}
C {lab_pin.sym} 170 -120 0 0 {name=l22 lab=t0}
C {lab_pin.sym} 170 -150 0 0 {name=l23 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 50 -400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 10 -400 0 0 {name=l24 lab=c0}
C {lab_pin.sym} 90 -400 0 0 {name=l25 lab=cb0}
T {bit 1: 2 units} 280 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=2.4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l26 lab=t1}
C {lab_pin.sym} 280 100 0 0 {name=l27 lab=vbr}
C {lab_pin.sym} 320 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M5 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 280 -150 0 0 {name=l31 lab=c1}
C {lab_pin.sym} 320 -120 0 0 {name=l32 lab=t1}
C {lab_pin.sym} 320 -150 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -180 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 430 -150 0 0 {name=l35 lab=cb1}
C {lab_pin.sym} 470 -120 0 0 {name=l36 lab=t1}
C {lab_pin.sym} 470 -150 0 0 {name=l37 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 350 -400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 -400 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 390 -400 0 0 {name=l39 lab=cb1}
T {bit 2: 4 units} 580 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=2.4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l40 lab=t2}
C {lab_pin.sym} 580 100 0 0 {name=l41 lab=vbr}
C {lab_pin.sym} 620 130 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M8 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 580 -150 0 0 {name=l45 lab=c2}
C {lab_pin.sym} 620 -120 0 0 {name=l46 lab=t2}
C {lab_pin.sym} 620 -150 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -150 0 0 {name=M9 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l48 lab=outp}
C {lab_pin.sym} 730 -150 0 0 {name=l49 lab=cb2}
C {lab_pin.sym} 770 -120 0 0 {name=l50 lab=t2}
C {lab_pin.sym} 770 -150 0 0 {name=l51 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 650 -400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 -400 0 0 {name=l52 lab=c2}
C {lab_pin.sym} 690 -400 0 0 {name=l53 lab=cb2}
T {bit 3: 8 units} 880 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M10 l=2.4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l54 lab=t3}
C {lab_pin.sym} 880 100 0 0 {name=l55 lab=vbr}
C {lab_pin.sym} 920 130 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M11 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 880 -150 0 0 {name=l59 lab=c3}
C {lab_pin.sym} 920 -120 0 0 {name=l60 lab=t3}
C {lab_pin.sym} 920 -150 0 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -150 0 0 {name=M12 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -180 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1030 -150 0 0 {name=l63 lab=cb3}
C {lab_pin.sym} 1070 -120 0 0 {name=l64 lab=t3}
C {lab_pin.sym} 1070 -150 0 0 {name=l65 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 -400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 -400 0 0 {name=l66 lab=c3}
C {lab_pin.sym} 990 -400 0 0 {name=l67 lab=cb3}
T {bit 4: 16 units} 1180 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M13 l=2.4u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l68 lab=t4}
C {lab_pin.sym} 1180 100 0 0 {name=l69 lab=vbr}
C {lab_pin.sym} 1220 130 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M14 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 1180 -150 0 0 {name=l73 lab=c4}
C {lab_pin.sym} 1220 -120 0 0 {name=l74 lab=t4}
C {lab_pin.sym} 1220 -150 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -150 0 0 {name=M15 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -180 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 1330 -150 0 0 {name=l77 lab=cb4}
C {lab_pin.sym} 1370 -120 0 0 {name=l78 lab=t4}
C {lab_pin.sym} 1370 -150 0 0 {name=l79 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1250 -400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 -400 0 0 {name=l80 lab=c4}
C {lab_pin.sym} 1290 -400 0 0 {name=l81 lab=cb4}
T {bit 5: 32 units} 1480 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M16 l=2.4u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l82 lab=t5}
C {lab_pin.sym} 1480 100 0 0 {name=l83 lab=vbr}
C {lab_pin.sym} 1520 130 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M17 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 1480 -150 0 0 {name=l87 lab=c5}
C {lab_pin.sym} 1520 -120 0 0 {name=l88 lab=t5}
C {lab_pin.sym} 1520 -150 0 0 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -150 0 0 {name=M18 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -180 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1630 -150 0 0 {name=l91 lab=cb5}
C {lab_pin.sym} 1670 -120 0 0 {name=l92 lab=t5}
C {lab_pin.sym} 1670 -150 0 0 {name=l93 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 -400 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1510 -400 0 0 {name=l94 lab=c5}
C {lab_pin.sym} 1590 -400 0 0 {name=l95 lab=cb5}
T {one unit always on outp, so code 32 is zero} 1780 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M20 l=2.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l96 lab=t6}
C {lab_pin.sym} 1780 100 0 0 {name=l97 lab=vbr}
C {lab_pin.sym} 1820 130 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 1780 -150 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1820 -120 0 0 {name=l102 lab=t6}
C {lab_pin.sym} 1820 -150 0 0 {name=l103 lab=vss}
T {vr = vdd/2 from two equal segments, 4 uA at tt} -20 410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R1 w=0.5u l=284u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 0 530 0 0 {name=l202 lab=vr}
C {sg13g2_pr/rppd.sym} 150 500 0 0 {name=R2 w=0.5u l=284u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 470 0 0 {name=l203 lab=vr}
C {lab_pin.sym} 150 530 0 0 {name=l204 lab=vss}
T {rref 53 kohm: vr across it gives 11 uA at tt, and a unit of 3.9 uA through the 2:6 mirror and the diode of nine units} 280 410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R3 w=0.5u l=103.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l205 lab=x}
C {lab_pin.sym} 300 530 0 0 {name=l206 lab=vss}
T {amplifier tail, one unit from vbn} 580 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M22 l=2.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l207 lab=tail}
C {lab_pin.sym} 580 500 0 0 {name=l208 lab=vbn}
C {lab_pin.sym} 620 530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l210 lab=vss}
T {input pair, 4 um2 for about 2 mV of offset, 0.3 % of the unit} 780 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l211 lab=da}
C {lab_pin.sym} 780 500 0 0 {name=l212 lab=x}
C {lab_pin.sym} 820 530 0 0 {name=l213 lab=tail}
C {lab_pin.sym} 820 500 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 500 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 470 0 0 {name=l215 lab=vpg}
C {lab_pin.sym} 930 500 0 0 {name=l216 lab=vr}
C {lab_pin.sym} 970 530 0 0 {name=l217 lab=tail}
C {lab_pin.sym} 970 500 0 0 {name=l218 lab=vss}
T {mirror load} 780 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 780 350 0 0 {name=l220 lab=da}
C {lab_pin.sym} 820 380 0 0 {name=l221 lab=da}
C {lab_pin.sym} 820 350 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 350 0 0 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 320 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 930 350 0 0 {name=l224 lab=da}
C {lab_pin.sym} 970 380 0 0 {name=l225 lab=vpg}
C {lab_pin.sym} 970 350 0 0 {name=l226 lab=vdd}
T {Miller capacitor 150 fF, and 12 kohm (above 1/gm of M27) to move its zero into the left half-plane} 1130 410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1150 500 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 470 0 0 {name=l227 lab=vpg}
C {lab_pin.sym} 1150 530 0 0 {name=l228 lab=cz}
C {sg13g2_pr/rppd.sym} 1300 500 0 0 {name=R4 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l229 lab=cz}
C {lab_pin.sym} 1300 530 0 0 {name=l230 lab=x}
T {source of rref (two), and six copies into the diode of the unit gates} 1430 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 500 0 0 {name=M27 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 470 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1430 500 0 0 {name=l232 lab=vpg}
C {lab_pin.sym} 1470 530 0 0 {name=l233 lab=x}
C {lab_pin.sym} 1470 500 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M28 l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l236 lab=vpg}
C {lab_pin.sym} 1620 530 0 0 {name=l237 lab=vbr}
C {lab_pin.sym} 1620 500 0 0 {name=l238 lab=vdd}
T {nine units: 34 uA brings the unit gates within 2 % of their level 40 ns after power-up at every corner} 1730 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=M29 l=2.4u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l239 lab=vbr}
C {lab_pin.sym} 1730 500 0 0 {name=l240 lab=vbr}
C {lab_pin.sym} 1770 530 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1770 500 0 0 {name=l242 lab=vss}
T {start-up: lifts vbr to about 0.25 V at once, and stays off once vbr is within a threshold of vr} 1930 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 500 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 470 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1930 500 0 0 {name=l244 lab=vr}
C {lab_pin.sym} 1970 530 0 0 {name=l245 lab=vbr}
C {lab_pin.sym} 1970 500 0 0 {name=l246 lab=vss}
