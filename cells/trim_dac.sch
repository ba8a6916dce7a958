v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=fp}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=fn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=code5}
C {ipin.sym} -400 -120 0 0 {name=p9 lab=round}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=avdd}
C {iopin.sym} -400 0 0 0 {name=p12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
l=50u
w=80u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -370 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 -400 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {master: 40 units, one finger each} 160 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 -130 3 0 {name=l5 sig_type=std_logic lab=fp}
C {lab_pin.sym} 0 -70 1 0 {name=l6 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 160 -100 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 160 -130 3 0 {name=l7 sig_type=std_logic lab=fn}
C {lab_pin.sym} 160 -70 1 0 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 320 -100 0 0 {name=C3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 320 -130 3 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -70 1 0 {name=l10 sig_type=std_logic lab=avss}
T {estimated wire loads over the unit array} -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=M2
l=50u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 -400 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 -370 0 1 {name=l13 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 720 -400 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l15 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 580 -100 0 0 {name=l16 sig_type=std_logic lab=fp_gate0}
C {lab_pin.sym} 620 -70 0 1 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 620 -100 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l19 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 780 -100 0 0 {name=l20 sig_type=std_logic lab=fn_gate0}
C {lab_pin.sym} 820 -70 0 1 {name=l21 sig_type=std_logic lab=fn}
C {lab_pin.sym} 820 -100 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M5
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 200 0 0 {name=l24 sig_type=std_logic lab=code0}
C {lab_pin.sym} 620 230 0 1 {name=l25 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 620 200 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l27 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=code0}
C {lab_pin.sym} 620 430 0 1 {name=l29 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 400 0 1 {name=l30 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M7
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=code0}
C {lab_pin.sym} 820 230 0 1 {name=l33 sig_type=std_logic lab=fp_gate0}
C {lab_pin.sym} 820 200 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M8
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l35 sig_type=std_logic lab=fp_gate0}
C {lab_pin.sym} 780 400 0 0 {name=l36 sig_type=std_logic lab=code0}
C {lab_pin.sym} 820 430 0 1 {name=l37 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 400 0 1 {name=l38 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=M9
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 200 0 0 {name=l40 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1020 230 0 1 {name=l41 sig_type=std_logic lab=fn_gate0}
C {lab_pin.sym} 1020 200 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M10
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=l43 sig_type=std_logic lab=fn_gate0}
C {lab_pin.sym} 980 400 0 0 {name=l44 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1020 430 0 1 {name=l45 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 400 0 1 {name=l46 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=M11
l=50u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -430 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 -370 0 1 {name=l49 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1320 -400 0 1 {name=l50 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l51 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1180 -100 0 0 {name=l52 sig_type=std_logic lab=fp_gate1}
C {lab_pin.sym} 1220 -70 0 1 {name=l53 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1220 -100 0 1 {name=l54 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M13
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l55 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1380 -100 0 0 {name=l56 sig_type=std_logic lab=fn_gate1}
C {lab_pin.sym} 1420 -70 0 1 {name=l57 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1420 -100 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M14
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1180 200 0 0 {name=l60 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 230 0 1 {name=l61 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1220 200 0 1 {name=l62 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M15
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l63 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1180 400 0 0 {name=l64 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 430 0 1 {name=l65 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 400 0 1 {name=l66 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M16
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l67 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 200 0 0 {name=l68 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1420 230 0 1 {name=l69 sig_type=std_logic lab=fp_gate1}
C {lab_pin.sym} 1420 200 0 1 {name=l70 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M17
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l71 sig_type=std_logic lab=fp_gate1}
C {lab_pin.sym} 1380 400 0 0 {name=l72 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1420 430 0 1 {name=l73 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 400 0 1 {name=l74 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=M18
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l75 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 200 0 0 {name=l76 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1620 230 0 1 {name=l77 sig_type=std_logic lab=fn_gate1}
C {lab_pin.sym} 1620 200 0 1 {name=l78 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M19
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l79 sig_type=std_logic lab=fn_gate1}
C {lab_pin.sym} 1580 400 0 0 {name=l80 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1620 430 0 1 {name=l81 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1620 400 0 1 {name=l82 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=M20
l=50u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -430 0 1 {name=l83 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1880 -400 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1920 -370 0 1 {name=l85 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1920 -400 0 1 {name=l86 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -130 0 1 {name=l87 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1780 -100 0 0 {name=l88 sig_type=std_logic lab=fp_gate2}
C {lab_pin.sym} 1820 -70 0 1 {name=l89 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1820 -100 0 1 {name=l90 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 1 {name=l91 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1980 -100 0 0 {name=l92 sig_type=std_logic lab=fn_gate2}
C {lab_pin.sym} 2020 -70 0 1 {name=l93 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2020 -100 0 1 {name=l94 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M23
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l95 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1780 200 0 0 {name=l96 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1820 230 0 1 {name=l97 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1820 200 0 1 {name=l98 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M24
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 1 {name=l99 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1780 400 0 0 {name=l100 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1820 430 0 1 {name=l101 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 400 0 1 {name=l102 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M25
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l103 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 200 0 0 {name=l104 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2020 230 0 1 {name=l105 sig_type=std_logic lab=fp_gate2}
C {lab_pin.sym} 2020 200 0 1 {name=l106 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M26
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 1 {name=l107 sig_type=std_logic lab=fp_gate2}
C {lab_pin.sym} 1980 400 0 0 {name=l108 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2020 430 0 1 {name=l109 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 400 0 1 {name=l110 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 200 0 0 {name=M27
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 1 {name=l111 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2180 200 0 0 {name=l112 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 2220 230 0 1 {name=l113 sig_type=std_logic lab=fn_gate2}
C {lab_pin.sym} 2220 200 0 1 {name=l114 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=M28
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 370 0 1 {name=l115 sig_type=std_logic lab=fn_gate2}
C {lab_pin.sym} 2180 400 0 0 {name=l116 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 2220 430 0 1 {name=l117 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2220 400 0 1 {name=l118 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=M29
l=50u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -430 0 1 {name=l119 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 -400 0 0 {name=l120 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2520 -370 0 1 {name=l121 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2520 -400 0 1 {name=l122 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=M30
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -130 0 1 {name=l123 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2380 -100 0 0 {name=l124 sig_type=std_logic lab=fp_gate3}
C {lab_pin.sym} 2420 -70 0 1 {name=l125 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2420 -100 0 1 {name=l126 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -100 0 0 {name=M31
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -130 0 1 {name=l127 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2580 -100 0 0 {name=l128 sig_type=std_logic lab=fn_gate3}
C {lab_pin.sym} 2620 -70 0 1 {name=l129 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2620 -100 0 1 {name=l130 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=M32
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l131 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2380 200 0 0 {name=l132 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2420 230 0 1 {name=l133 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 2420 200 0 1 {name=l134 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=M33
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 370 0 1 {name=l135 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 2380 400 0 0 {name=l136 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2420 430 0 1 {name=l137 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2420 400 0 1 {name=l138 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=M34
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 1 {name=l139 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 200 0 0 {name=l140 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2620 230 0 1 {name=l141 sig_type=std_logic lab=fp_gate3}
C {lab_pin.sym} 2620 200 0 1 {name=l142 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=M35
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 370 0 1 {name=l143 sig_type=std_logic lab=fp_gate3}
C {lab_pin.sym} 2580 400 0 0 {name=l144 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2620 430 0 1 {name=l145 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2620 400 0 1 {name=l146 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=M36
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 1 {name=l147 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2780 200 0 0 {name=l148 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 2820 230 0 1 {name=l149 sig_type=std_logic lab=fn_gate3}
C {lab_pin.sym} 2820 200 0 1 {name=l150 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=M37
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 370 0 1 {name=l151 sig_type=std_logic lab=fn_gate3}
C {lab_pin.sym} 2780 400 0 0 {name=l152 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 2820 430 0 1 {name=l153 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2820 400 0 1 {name=l154 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -400 0 0 {name=M38
l=50u
w=32u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -430 0 1 {name=l155 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3080 -400 0 0 {name=l156 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3120 -370 0 1 {name=l157 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 3120 -400 0 1 {name=l158 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -100 0 0 {name=M39
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -130 0 1 {name=l159 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 2980 -100 0 0 {name=l160 sig_type=std_logic lab=fp_gate4}
C {lab_pin.sym} 3020 -70 0 1 {name=l161 sig_type=std_logic lab=fp}
C {lab_pin.sym} 3020 -100 0 1 {name=l162 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -100 0 0 {name=M40
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -130 0 1 {name=l163 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 3180 -100 0 0 {name=l164 sig_type=std_logic lab=fn_gate4}
C {lab_pin.sym} 3220 -70 0 1 {name=l165 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3220 -100 0 1 {name=l166 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 200 0 0 {name=M41
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l167 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2980 200 0 0 {name=l168 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3020 230 0 1 {name=l169 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 3020 200 0 1 {name=l170 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=M42
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 370 0 1 {name=l171 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 2980 400 0 0 {name=l172 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3020 430 0 1 {name=l173 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3020 400 0 1 {name=l174 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 200 0 0 {name=M43
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 1 {name=l175 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3180 200 0 0 {name=l176 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3220 230 0 1 {name=l177 sig_type=std_logic lab=fp_gate4}
C {lab_pin.sym} 3220 200 0 1 {name=l178 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=M44
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 370 0 1 {name=l179 sig_type=std_logic lab=fp_gate4}
C {lab_pin.sym} 3180 400 0 0 {name=l180 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3220 430 0 1 {name=l181 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3220 400 0 1 {name=l182 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 200 0 0 {name=M45
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 1 {name=l183 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3380 200 0 0 {name=l184 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 3420 230 0 1 {name=l185 sig_type=std_logic lab=fn_gate4}
C {lab_pin.sym} 3420 200 0 1 {name=l186 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=M46
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 370 0 1 {name=l187 sig_type=std_logic lab=fn_gate4}
C {lab_pin.sym} 3380 400 0 0 {name=l188 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 3420 430 0 1 {name=l189 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3420 400 0 1 {name=l190 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -400 0 0 {name=M47
l=50u
w=64u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3720 -430 0 1 {name=l191 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3680 -400 0 0 {name=l192 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3720 -370 0 1 {name=l193 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 3720 -400 0 1 {name=l194 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -100 0 0 {name=M48
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -130 0 1 {name=l195 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 3580 -100 0 0 {name=l196 sig_type=std_logic lab=fp_gate5}
C {lab_pin.sym} 3620 -70 0 1 {name=l197 sig_type=std_logic lab=fp}
C {lab_pin.sym} 3620 -100 0 1 {name=l198 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -100 0 0 {name=M49
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 -130 0 1 {name=l199 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 3780 -100 0 0 {name=l200 sig_type=std_logic lab=fn_gate5}
C {lab_pin.sym} 3820 -70 0 1 {name=l201 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3820 -100 0 1 {name=l202 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 200 0 0 {name=M50
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 1 {name=l203 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3580 200 0 0 {name=l204 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3620 230 0 1 {name=l205 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 3620 200 0 1 {name=l206 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 400 0 0 {name=M51
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 370 0 1 {name=l207 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 3580 400 0 0 {name=l208 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3620 430 0 1 {name=l209 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3620 400 0 1 {name=l210 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 200 0 0 {name=M52
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 170 0 1 {name=l211 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3780 200 0 0 {name=l212 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3820 230 0 1 {name=l213 sig_type=std_logic lab=fp_gate5}
C {lab_pin.sym} 3820 200 0 1 {name=l214 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 400 0 0 {name=M53
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 370 0 1 {name=l215 sig_type=std_logic lab=fp_gate5}
C {lab_pin.sym} 3780 400 0 0 {name=l216 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3820 430 0 1 {name=l217 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3820 400 0 1 {name=l218 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 200 0 0 {name=M54
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 170 0 1 {name=l219 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3980 200 0 0 {name=l220 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 4020 230 0 1 {name=l221 sig_type=std_logic lab=fn_gate5}
C {lab_pin.sym} 4020 200 0 1 {name=l222 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 400 0 0 {name=M55
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 370 0 1 {name=l223 sig_type=std_logic lab=fn_gate5}
C {lab_pin.sym} 3980 400 0 0 {name=l224 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 4020 430 0 1 {name=l225 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4020 400 0 1 {name=l226 sig_type=std_logic lab=avss}
T {unit: 2u/50u, 100 um2 for matching} 760 -480 0 0 0.2 0.2 {}
T {32 units, one finger each} 3760 -480 0 0 0.2 0.2 {}
T {switches: small, they carry only nA} 640 -180 0 0 0.2 0.2 {}
T {weak pull-up sets a low threshold} 560 480 0 0 0.2 0.2 {}
T {weak pull-down sets a high threshold,} 760 520 0 0 0.2 0.2 {}
T {so a switch opens before its pair closes} 760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -400 0 0 {name=M56
l=50u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4320 -430 0 1 {name=l227 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4280 -400 0 0 {name=l228 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4320 -370 0 1 {name=l229 sig_type=std_logic lab=tail_round}
C {lab_pin.sym} 4320 -400 0 1 {name=l230 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -100 0 0 {name=M57
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -130 0 1 {name=l231 sig_type=std_logic lab=tail_round}
C {lab_pin.sym} 4180 -100 0 0 {name=l232 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4220 -70 0 1 {name=l233 sig_type=std_logic lab=fp}
C {lab_pin.sym} 4220 -100 0 1 {name=l234 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -100 0 0 {name=M58
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 -130 0 1 {name=l235 sig_type=std_logic lab=tail_round}
C {lab_pin.sym} 4380 -100 0 0 {name=l236 sig_type=std_logic lab=fn_gate_round}
C {lab_pin.sym} 4420 -70 0 1 {name=l237 sig_type=std_logic lab=fn}
C {lab_pin.sym} 4420 -100 0 1 {name=l238 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -100 0 0 {name=M59
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4720 -130 0 1 {name=l239 sig_type=std_logic lab=tail_round}
C {lab_pin.sym} 4680 -100 0 0 {name=l240 sig_type=std_logic lab=sink_gate_round}
C {lab_pin.sym} 4720 -70 0 1 {name=l241 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4720 -100 0 1 {name=l242 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 200 0 0 {name=M60
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 170 0 1 {name=l243 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4180 200 0 0 {name=l244 sig_type=std_logic lab=round}
C {lab_pin.sym} 4220 230 0 1 {name=l245 sig_type=std_logic lab=round_n}
C {lab_pin.sym} 4220 200 0 1 {name=l246 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=M61
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 370 0 1 {name=l247 sig_type=std_logic lab=round_n}
C {lab_pin.sym} 4180 400 0 0 {name=l248 sig_type=std_logic lab=round}
C {lab_pin.sym} 4220 430 0 1 {name=l249 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4220 400 0 1 {name=l250 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 200 0 0 {name=M62
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 170 0 1 {name=l251 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4380 200 0 0 {name=l252 sig_type=std_logic lab=round}
C {lab_pin.sym} 4420 230 0 1 {name=l253 sig_type=std_logic lab=fn_gate_round}
C {lab_pin.sym} 4420 200 0 1 {name=l254 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 400 0 0 {name=M63
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4420 370 0 1 {name=l255 sig_type=std_logic lab=fn_gate_round}
C {lab_pin.sym} 4380 400 0 0 {name=l256 sig_type=std_logic lab=round}
C {lab_pin.sym} 4420 430 0 1 {name=l257 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4420 400 0 1 {name=l258 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 200 0 0 {name=M64
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4620 170 0 1 {name=l259 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4580 200 0 0 {name=l260 sig_type=std_logic lab=round_n}
C {lab_pin.sym} 4620 230 0 1 {name=l261 sig_type=std_logic lab=sink_gate_round}
C {lab_pin.sym} 4620 200 0 1 {name=l262 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 400 0 0 {name=M65
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4620 370 0 1 {name=l263 sig_type=std_logic lab=sink_gate_round}
C {lab_pin.sym} 4580 400 0 0 {name=l264 sig_type=std_logic lab=round_n}
C {lab_pin.sym} 4620 430 0 1 {name=l265 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4620 400 0 1 {name=l266 sig_type=std_logic lab=avss}
T {dummy: gives fp the load of the fn switch} 4160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -400 0 0 {name=M66
l=50u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5020 -430 0 1 {name=l267 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4980 -400 0 0 {name=l268 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 5020 -370 0 1 {name=l269 sig_type=std_logic lab=tail_fixed}
C {lab_pin.sym} 5020 -400 0 1 {name=l270 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -100 0 0 {name=M67
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4920 -130 0 1 {name=l271 sig_type=std_logic lab=tail_fixed}
C {lab_pin.sym} 4880 -100 0 0 {name=l272 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4920 -70 0 1 {name=l273 sig_type=std_logic lab=fp}
C {lab_pin.sym} 4920 -100 0 1 {name=l274 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -100 0 0 {name=M68
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5120 -130 0 1 {name=l275 sig_type=std_logic lab=tail_fixed}
C {lab_pin.sym} 5080 -100 0 0 {name=l276 sig_type=std_logic lab=avss}
C {lab_pin.sym} 5120 -70 0 1 {name=l277 sig_type=std_logic lab=fn}
C {lab_pin.sym} 5120 -100 0 1 {name=l278 sig_type=std_logic lab=avdd}
T {fixed unit into fn: code 32 balanced with round off} 4860 -480 0 0 0.2 0.2 {}
T {fn switch held on, fp dummy held off,} 4860 -20 0 0 0.2 0.2 {}
T {so both nodes see the loads of a coded unit} 4860 0 0 0 0.2 0.2 {}
