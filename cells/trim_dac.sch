v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/trim_dac.py} -400 -640 0 0 0.25 0.25 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=fp}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=fn}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=code5}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=code6}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=code7}
C {ipin.sym} -400 -160 0 0 {name=p11 lab=round}
C {iopin.sym} -400 -120 0 0 {name=p12 lab=ibias}
C {iopin.sym} -400 -80 0 0 {name=p13 lab=avdd}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=10u w=31u ng=31 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=avdd}
T {master: 31 fingers of 1u/10u, 2 ua in} -40 -355 0 0 0.2 0.2 {}
T {unit 1u/100u: 6.25 na in strong inversion, 100 um2 for matching} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=M2 l=100u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l5 lab=tail0}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 -430 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=avdd}
T {one unit finger} 460 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=fp_gate0}
C {lab_pin.sym} 420 -130 0 1 {name=l11 lab=tail0}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=avdd}
T {switches: small, they carry only na} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=fn}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=fn_gate0}
C {lab_pin.sym} 620 -130 0 1 {name=l15 lab=tail0}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=code0_n}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=code0}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=avdd}
T {weak pull-up: low threshold} 360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=code0_n}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=code0}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=fp_gate0}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=code0}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=fp_gate0}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=code0}
C {lab_pin.sym} 620 430 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 620 400 0 1 {name=l32 lab=avss}
T {weak pull-down: high threshold, so a switch opens first} 560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=fn_gate0}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=code0_n}
C {lab_pin.sym} 820 170 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M10 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l37 lab=fn_gate0}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=code0_n}
C {lab_pin.sym} 820 430 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 820 400 0 1 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=M11 l=100u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 1 {name=l41 lab=tail1}
C {lab_pin.sym} 1080 -400 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1120 -430 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l44 lab=avdd}
T {2 unit fingers} 1060 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l45 lab=fp}
C {lab_pin.sym} 980 -100 0 0 {name=l46 lab=fp_gate1}
C {lab_pin.sym} 1020 -130 0 1 {name=l47 lab=tail1}
C {lab_pin.sym} 1020 -100 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l49 lab=fn}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=fn_gate1}
C {lab_pin.sym} 1220 -130 0 1 {name=l51 lab=tail1}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=M14 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=code1_n}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=code1}
C {lab_pin.sym} 1020 170 0 1 {name=l55 lab=avdd}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=code1_n}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=code1}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l61 lab=fp_gate1}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=code1}
C {lab_pin.sym} 1220 170 0 1 {name=l63 lab=avdd}
C {lab_pin.sym} 1220 200 0 1 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M17 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=fp_gate1}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=code1}
C {lab_pin.sym} 1220 430 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 1220 400 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M18 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l69 lab=fn_gate1}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=code1_n}
C {lab_pin.sym} 1420 170 0 1 {name=l71 lab=avdd}
C {lab_pin.sym} 1420 200 0 1 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l73 lab=fn_gate1}
C {lab_pin.sym} 1380 400 0 0 {name=l74 lab=code1_n}
C {lab_pin.sym} 1420 430 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 1420 400 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=M20 l=100u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l77 lab=tail2}
C {lab_pin.sym} 1680 -400 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 1720 -430 0 1 {name=l79 lab=avdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l80 lab=avdd}
T {4 unit fingers} 1660 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l81 lab=fp}
C {lab_pin.sym} 1580 -100 0 0 {name=l82 lab=fp_gate2}
C {lab_pin.sym} 1620 -130 0 1 {name=l83 lab=tail2}
C {lab_pin.sym} 1620 -100 0 1 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l85 lab=fn}
C {lab_pin.sym} 1780 -100 0 0 {name=l86 lab=fn_gate2}
C {lab_pin.sym} 1820 -130 0 1 {name=l87 lab=tail2}
C {lab_pin.sym} 1820 -100 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=M23 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l89 lab=code2_n}
C {lab_pin.sym} 1580 200 0 0 {name=l90 lab=code2}
C {lab_pin.sym} 1620 170 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 1620 200 0 1 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l93 lab=code2_n}
C {lab_pin.sym} 1580 400 0 0 {name=l94 lab=code2}
C {lab_pin.sym} 1620 430 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1620 400 0 1 {name=l96 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l97 lab=fp_gate2}
C {lab_pin.sym} 1780 200 0 0 {name=l98 lab=code2}
C {lab_pin.sym} 1820 170 0 1 {name=l99 lab=avdd}
C {lab_pin.sym} 1820 200 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M26 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l101 lab=fp_gate2}
C {lab_pin.sym} 1780 400 0 0 {name=l102 lab=code2}
C {lab_pin.sym} 1820 430 0 1 {name=l103 lab=avss}
C {lab_pin.sym} 1820 400 0 1 {name=l104 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M27 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l105 lab=fn_gate2}
C {lab_pin.sym} 1980 200 0 0 {name=l106 lab=code2_n}
C {lab_pin.sym} 2020 170 0 1 {name=l107 lab=avdd}
C {lab_pin.sym} 2020 200 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M28 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l109 lab=fn_gate2}
C {lab_pin.sym} 1980 400 0 0 {name=l110 lab=code2_n}
C {lab_pin.sym} 2020 430 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 2020 400 0 1 {name=l112 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=M29 l=100u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 1 {name=l113 lab=tail3}
C {lab_pin.sym} 2280 -400 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 2320 -430 0 1 {name=l115 lab=avdd}
C {lab_pin.sym} 2320 -400 0 1 {name=l116 lab=avdd}
T {8 unit fingers} 2260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -100 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l117 lab=fp}
C {lab_pin.sym} 2180 -100 0 0 {name=l118 lab=fp_gate3}
C {lab_pin.sym} 2220 -130 0 1 {name=l119 lab=tail3}
C {lab_pin.sym} 2220 -100 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l121 lab=fn}
C {lab_pin.sym} 2380 -100 0 0 {name=l122 lab=fn_gate3}
C {lab_pin.sym} 2420 -130 0 1 {name=l123 lab=tail3}
C {lab_pin.sym} 2420 -100 0 1 {name=l124 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=M32 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l125 lab=code3_n}
C {lab_pin.sym} 2180 200 0 0 {name=l126 lab=code3}
C {lab_pin.sym} 2220 170 0 1 {name=l127 lab=avdd}
C {lab_pin.sym} 2220 200 0 1 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l129 lab=code3_n}
C {lab_pin.sym} 2180 400 0 0 {name=l130 lab=code3}
C {lab_pin.sym} 2220 430 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 2220 400 0 1 {name=l132 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=M34 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l133 lab=fp_gate3}
C {lab_pin.sym} 2380 200 0 0 {name=l134 lab=code3}
C {lab_pin.sym} 2420 170 0 1 {name=l135 lab=avdd}
C {lab_pin.sym} 2420 200 0 1 {name=l136 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M35 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l137 lab=fp_gate3}
C {lab_pin.sym} 2380 400 0 0 {name=l138 lab=code3}
C {lab_pin.sym} 2420 430 0 1 {name=l139 lab=avss}
C {lab_pin.sym} 2420 400 0 1 {name=l140 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=M36 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l141 lab=fn_gate3}
C {lab_pin.sym} 2580 200 0 0 {name=l142 lab=code3_n}
C {lab_pin.sym} 2620 170 0 1 {name=l143 lab=avdd}
C {lab_pin.sym} 2620 200 0 1 {name=l144 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=M37 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l145 lab=fn_gate3}
C {lab_pin.sym} 2580 400 0 0 {name=l146 lab=code3_n}
C {lab_pin.sym} 2620 430 0 1 {name=l147 lab=avss}
C {lab_pin.sym} 2620 400 0 1 {name=l148 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -400 0 0 {name=M38 l=100u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -370 0 1 {name=l149 lab=tail4}
C {lab_pin.sym} 2880 -400 0 0 {name=l150 lab=ibias}
C {lab_pin.sym} 2920 -430 0 1 {name=l151 lab=avdd}
C {lab_pin.sym} 2920 -400 0 1 {name=l152 lab=avdd}
T {16 unit fingers} 2860 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -100 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 1 {name=l153 lab=fp}
C {lab_pin.sym} 2780 -100 0 0 {name=l154 lab=fp_gate4}
C {lab_pin.sym} 2820 -130 0 1 {name=l155 lab=tail4}
C {lab_pin.sym} 2820 -100 0 1 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -100 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 1 {name=l157 lab=fn}
C {lab_pin.sym} 2980 -100 0 0 {name=l158 lab=fn_gate4}
C {lab_pin.sym} 3020 -130 0 1 {name=l159 lab=tail4}
C {lab_pin.sym} 3020 -100 0 1 {name=l160 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=M41 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l161 lab=code4_n}
C {lab_pin.sym} 2780 200 0 0 {name=l162 lab=code4}
C {lab_pin.sym} 2820 170 0 1 {name=l163 lab=avdd}
C {lab_pin.sym} 2820 200 0 1 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=M42 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l165 lab=code4_n}
C {lab_pin.sym} 2780 400 0 0 {name=l166 lab=code4}
C {lab_pin.sym} 2820 430 0 1 {name=l167 lab=avss}
C {lab_pin.sym} 2820 400 0 1 {name=l168 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 200 0 0 {name=M43 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l169 lab=fp_gate4}
C {lab_pin.sym} 2980 200 0 0 {name=l170 lab=code4}
C {lab_pin.sym} 3020 170 0 1 {name=l171 lab=avdd}
C {lab_pin.sym} 3020 200 0 1 {name=l172 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=M44 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l173 lab=fp_gate4}
C {lab_pin.sym} 2980 400 0 0 {name=l174 lab=code4}
C {lab_pin.sym} 3020 430 0 1 {name=l175 lab=avss}
C {lab_pin.sym} 3020 400 0 1 {name=l176 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 200 0 0 {name=M45 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l177 lab=fn_gate4}
C {lab_pin.sym} 3180 200 0 0 {name=l178 lab=code4_n}
C {lab_pin.sym} 3220 170 0 1 {name=l179 lab=avdd}
C {lab_pin.sym} 3220 200 0 1 {name=l180 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=M46 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l181 lab=fn_gate4}
C {lab_pin.sym} 3180 400 0 0 {name=l182 lab=code4_n}
C {lab_pin.sym} 3220 430 0 1 {name=l183 lab=avss}
C {lab_pin.sym} 3220 400 0 1 {name=l184 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -400 0 0 {name=M47 l=100u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -370 0 1 {name=l185 lab=tail5}
C {lab_pin.sym} 3480 -400 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 3520 -430 0 1 {name=l187 lab=avdd}
C {lab_pin.sym} 3520 -400 0 1 {name=l188 lab=avdd}
T {32 unit fingers} 3460 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -100 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -70 0 1 {name=l189 lab=fp}
C {lab_pin.sym} 3380 -100 0 0 {name=l190 lab=fp_gate5}
C {lab_pin.sym} 3420 -130 0 1 {name=l191 lab=tail5}
C {lab_pin.sym} 3420 -100 0 1 {name=l192 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -100 0 0 {name=M49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -70 0 1 {name=l193 lab=fn}
C {lab_pin.sym} 3580 -100 0 0 {name=l194 lab=fn_gate5}
C {lab_pin.sym} 3620 -130 0 1 {name=l195 lab=tail5}
C {lab_pin.sym} 3620 -100 0 1 {name=l196 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 200 0 0 {name=M50 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l197 lab=code5_n}
C {lab_pin.sym} 3380 200 0 0 {name=l198 lab=code5}
C {lab_pin.sym} 3420 170 0 1 {name=l199 lab=avdd}
C {lab_pin.sym} 3420 200 0 1 {name=l200 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=M51 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l201 lab=code5_n}
C {lab_pin.sym} 3380 400 0 0 {name=l202 lab=code5}
C {lab_pin.sym} 3420 430 0 1 {name=l203 lab=avss}
C {lab_pin.sym} 3420 400 0 1 {name=l204 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 200 0 0 {name=M52 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l205 lab=fp_gate5}
C {lab_pin.sym} 3580 200 0 0 {name=l206 lab=code5}
C {lab_pin.sym} 3620 170 0 1 {name=l207 lab=avdd}
C {lab_pin.sym} 3620 200 0 1 {name=l208 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 400 0 0 {name=M53 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l209 lab=fp_gate5}
C {lab_pin.sym} 3580 400 0 0 {name=l210 lab=code5}
C {lab_pin.sym} 3620 430 0 1 {name=l211 lab=avss}
C {lab_pin.sym} 3620 400 0 1 {name=l212 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 200 0 0 {name=M54 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 230 0 1 {name=l213 lab=fn_gate5}
C {lab_pin.sym} 3780 200 0 0 {name=l214 lab=code5_n}
C {lab_pin.sym} 3820 170 0 1 {name=l215 lab=avdd}
C {lab_pin.sym} 3820 200 0 1 {name=l216 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 400 0 0 {name=M55 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l217 lab=fn_gate5}
C {lab_pin.sym} 3780 400 0 0 {name=l218 lab=code5_n}
C {lab_pin.sym} 3820 430 0 1 {name=l219 lab=avss}
C {lab_pin.sym} 3820 400 0 1 {name=l220 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -400 0 0 {name=M56 l=100u w=64u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -370 0 1 {name=l221 lab=tail6}
C {lab_pin.sym} 4080 -400 0 0 {name=l222 lab=ibias}
C {lab_pin.sym} 4120 -430 0 1 {name=l223 lab=avdd}
C {lab_pin.sym} 4120 -400 0 1 {name=l224 lab=avdd}
T {64 unit fingers} 4060 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -100 0 0 {name=M57 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -70 0 1 {name=l225 lab=fp}
C {lab_pin.sym} 3980 -100 0 0 {name=l226 lab=fp_gate6}
C {lab_pin.sym} 4020 -130 0 1 {name=l227 lab=tail6}
C {lab_pin.sym} 4020 -100 0 1 {name=l228 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -100 0 0 {name=M58 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -70 0 1 {name=l229 lab=fn}
C {lab_pin.sym} 4180 -100 0 0 {name=l230 lab=fn_gate6}
C {lab_pin.sym} 4220 -130 0 1 {name=l231 lab=tail6}
C {lab_pin.sym} 4220 -100 0 1 {name=l232 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 200 0 0 {name=M59 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 1 {name=l233 lab=code6_n}
C {lab_pin.sym} 3980 200 0 0 {name=l234 lab=code6}
C {lab_pin.sym} 4020 170 0 1 {name=l235 lab=avdd}
C {lab_pin.sym} 4020 200 0 1 {name=l236 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 400 0 0 {name=M60 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l237 lab=code6_n}
C {lab_pin.sym} 3980 400 0 0 {name=l238 lab=code6}
C {lab_pin.sym} 4020 430 0 1 {name=l239 lab=avss}
C {lab_pin.sym} 4020 400 0 1 {name=l240 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 200 0 0 {name=M61 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l241 lab=fp_gate6}
C {lab_pin.sym} 4180 200 0 0 {name=l242 lab=code6}
C {lab_pin.sym} 4220 170 0 1 {name=l243 lab=avdd}
C {lab_pin.sym} 4220 200 0 1 {name=l244 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=M62 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l245 lab=fp_gate6}
C {lab_pin.sym} 4180 400 0 0 {name=l246 lab=code6}
C {lab_pin.sym} 4220 430 0 1 {name=l247 lab=avss}
C {lab_pin.sym} 4220 400 0 1 {name=l248 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 200 0 0 {name=M63 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 230 0 1 {name=l249 lab=fn_gate6}
C {lab_pin.sym} 4380 200 0 0 {name=l250 lab=code6_n}
C {lab_pin.sym} 4420 170 0 1 {name=l251 lab=avdd}
C {lab_pin.sym} 4420 200 0 1 {name=l252 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 400 0 0 {name=M64 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=l253 lab=fn_gate6}
C {lab_pin.sym} 4380 400 0 0 {name=l254 lab=code6_n}
C {lab_pin.sym} 4420 430 0 1 {name=l255 lab=avss}
C {lab_pin.sym} 4420 400 0 1 {name=l256 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -400 0 0 {name=M65 l=100u w=128u ng=128 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -370 0 1 {name=l257 lab=tail7}
C {lab_pin.sym} 4680 -400 0 0 {name=l258 lab=ibias}
C {lab_pin.sym} 4720 -430 0 1 {name=l259 lab=avdd}
C {lab_pin.sym} 4720 -400 0 1 {name=l260 lab=avdd}
T {128 unit fingers} 4660 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -100 0 0 {name=M66 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -70 0 1 {name=l261 lab=fp}
C {lab_pin.sym} 4580 -100 0 0 {name=l262 lab=fp_gate7}
C {lab_pin.sym} 4620 -130 0 1 {name=l263 lab=tail7}
C {lab_pin.sym} 4620 -100 0 1 {name=l264 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -100 0 0 {name=M67 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -70 0 1 {name=l265 lab=fn}
C {lab_pin.sym} 4780 -100 0 0 {name=l266 lab=fn_gate7}
C {lab_pin.sym} 4820 -130 0 1 {name=l267 lab=tail7}
C {lab_pin.sym} 4820 -100 0 1 {name=l268 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 200 0 0 {name=M68 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 230 0 1 {name=l269 lab=code7_n}
C {lab_pin.sym} 4580 200 0 0 {name=l270 lab=code7}
C {lab_pin.sym} 4620 170 0 1 {name=l271 lab=avdd}
C {lab_pin.sym} 4620 200 0 1 {name=l272 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 400 0 0 {name=M69 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 1 {name=l273 lab=code7_n}
C {lab_pin.sym} 4580 400 0 0 {name=l274 lab=code7}
C {lab_pin.sym} 4620 430 0 1 {name=l275 lab=avss}
C {lab_pin.sym} 4620 400 0 1 {name=l276 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 200 0 0 {name=M70 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 1 {name=l277 lab=fp_gate7}
C {lab_pin.sym} 4780 200 0 0 {name=l278 lab=code7}
C {lab_pin.sym} 4820 170 0 1 {name=l279 lab=avdd}
C {lab_pin.sym} 4820 200 0 1 {name=l280 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=M71 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l281 lab=fp_gate7}
C {lab_pin.sym} 4780 400 0 0 {name=l282 lab=code7}
C {lab_pin.sym} 4820 430 0 1 {name=l283 lab=avss}
C {lab_pin.sym} 4820 400 0 1 {name=l284 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 200 0 0 {name=M72 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 230 0 1 {name=l285 lab=fn_gate7}
C {lab_pin.sym} 4980 200 0 0 {name=l286 lab=code7_n}
C {lab_pin.sym} 5020 170 0 1 {name=l287 lab=avdd}
C {lab_pin.sym} 5020 200 0 1 {name=l288 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 400 0 0 {name=M73 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 370 0 1 {name=l289 lab=fn_gate7}
C {lab_pin.sym} 4980 400 0 0 {name=l290 lab=code7_n}
C {lab_pin.sym} 5020 430 0 1 {name=l291 lab=avss}
C {lab_pin.sym} 5020 400 0 1 {name=l292 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -400 0 0 {name=M74 l=100u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -370 0 1 {name=l293 lab=tail_round}
C {lab_pin.sym} 5280 -400 0 0 {name=l294 lab=ibias}
C {lab_pin.sym} 5320 -430 0 1 {name=l295 lab=avdd}
C {lab_pin.sym} 5320 -400 0 1 {name=l296 lab=avdd}
T {rounding unit} 5260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -100 0 0 {name=M75 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -70 0 1 {name=l297 lab=fp}
C {lab_pin.sym} 5180 -100 0 0 {name=l298 lab=avdd}
C {lab_pin.sym} 5220 -130 0 1 {name=l299 lab=tail_round}
C {lab_pin.sym} 5220 -100 0 1 {name=l300 lab=avdd}
T {dummy: gives fp the load of the fn switch} 5160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -100 0 0 {name=M76 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -70 0 1 {name=l301 lab=fn}
C {lab_pin.sym} 5380 -100 0 0 {name=l302 lab=fn_gate_round}
C {lab_pin.sym} 5420 -130 0 1 {name=l303 lab=tail_round}
C {lab_pin.sym} 5420 -100 0 1 {name=l304 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -100 0 0 {name=M77 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -70 0 1 {name=l305 lab=avss}
C {lab_pin.sym} 5580 -100 0 0 {name=l306 lab=sink_gate_round}
C {lab_pin.sym} 5620 -130 0 1 {name=l307 lab=tail_round}
C {lab_pin.sym} 5620 -100 0 1 {name=l308 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 200 0 0 {name=M78 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 230 0 1 {name=l309 lab=round_n}
C {lab_pin.sym} 5180 200 0 0 {name=l310 lab=round}
C {lab_pin.sym} 5220 170 0 1 {name=l311 lab=avdd}
C {lab_pin.sym} 5220 200 0 1 {name=l312 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 400 0 0 {name=M79 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 370 0 1 {name=l313 lab=round_n}
C {lab_pin.sym} 5180 400 0 0 {name=l314 lab=round}
C {lab_pin.sym} 5220 430 0 1 {name=l315 lab=avss}
C {lab_pin.sym} 5220 400 0 1 {name=l316 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 200 0 0 {name=M80 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 230 0 1 {name=l317 lab=fn_gate_round}
C {lab_pin.sym} 5380 200 0 0 {name=l318 lab=round}
C {lab_pin.sym} 5420 170 0 1 {name=l319 lab=avdd}
C {lab_pin.sym} 5420 200 0 1 {name=l320 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 400 0 0 {name=M81 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l321 lab=fn_gate_round}
C {lab_pin.sym} 5380 400 0 0 {name=l322 lab=round}
C {lab_pin.sym} 5420 430 0 1 {name=l323 lab=avss}
C {lab_pin.sym} 5420 400 0 1 {name=l324 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 200 0 0 {name=M82 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 230 0 1 {name=l325 lab=sink_gate_round}
C {lab_pin.sym} 5580 200 0 0 {name=l326 lab=round_n}
C {lab_pin.sym} 5620 170 0 1 {name=l327 lab=avdd}
C {lab_pin.sym} 5620 200 0 1 {name=l328 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 400 0 0 {name=M83 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l329 lab=sink_gate_round}
C {lab_pin.sym} 5580 400 0 0 {name=l330 lab=round_n}
C {lab_pin.sym} 5620 430 0 1 {name=l331 lab=avss}
C {lab_pin.sym} 5620 400 0 1 {name=l332 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -400 0 0 {name=M84 l=100u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -370 0 1 {name=l333 lab=tail_fixed}
C {lab_pin.sym} 5880 -400 0 0 {name=l334 lab=ibias}
C {lab_pin.sym} 5920 -430 0 1 {name=l335 lab=avdd}
C {lab_pin.sym} 5920 -400 0 1 {name=l336 lab=avdd}
T {fixed unit: code 128 balanced with round off} 5860 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -100 0 0 {name=M85 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -70 0 1 {name=l337 lab=fp}
C {lab_pin.sym} 5780 -100 0 0 {name=l338 lab=avdd}
C {lab_pin.sym} 5820 -130 0 1 {name=l339 lab=tail_fixed}
C {lab_pin.sym} 5820 -100 0 1 {name=l340 lab=avdd}
T {fp switch held off and fn switch held on,} 5760 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -100 0 0 {name=M86 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -70 0 1 {name=l341 lab=fn}
C {lab_pin.sym} 5980 -100 0 0 {name=l342 lab=avss}
C {lab_pin.sym} 6020 -130 0 1 {name=l343 lab=tail_fixed}
C {lab_pin.sym} 6020 -100 0 1 {name=l344 lab=avdd}
T {so both nodes see the loads of a coded unit} 5960 -55 0 0 0.2 0.2 {}
