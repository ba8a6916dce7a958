v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/ptat_reference.py} -900 -1300 0 0 0.25 0.25 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -880 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -820 0 0 {name=p4 lab=ibias_fc}
C {iopin.sym} -400 -760 0 0 {name=p5 lab=ibias_cm}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=ibias_dac}
C {opin.sym} -400 -640 0 0 {name=p7 lab=ready}
T {core} 0 -1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1000 0 0 {name=MP1 l=4u w=16u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -970 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -1030 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=avdd}
T {mirror: 0.8u fingers like every copy} -40 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1000 0 0 {name=MP2 l=4u w=16u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l5 lab=p2}
C {lab_pin.sym} 180 -1000 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 220 -1030 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 220 -1000 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MP1C l=1u w=16u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 -800 0 0 {name=l10 lab=pc}
C {lab_pin.sym} 20 -830 0 1 {name=l11 lab=p1}
C {lab_pin.sym} 20 -800 0 1 {name=l12 lab=avdd}
T {cascode: low vsg for headroom} -40 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 0 0 {name=MP2C l=1u w=16u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 180 -800 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 220 -830 0 1 {name=l15 lab=p2}
C {lab_pin.sym} 220 -800 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/rhigh.sym} 400 -800 0 0 {name=RB w=0.5e-6 l=32e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -830 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 400 -770 0 1 {name=l18 lab=pc}
T {cascode bias: 0.24 v at 2.5 ua} 360 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -1000 0 0 {name=CPG model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -1030 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 400 -970 0 1 {name=l20 lab=pg}
T {slows the start-up edge} 360 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 -600 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 -570 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 20 -600 0 1 {name=l24 lab=avss}
T {collector cascodes: c2 sits at vb} -40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -600 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l25 lab=pc}
C {lab_pin.sym} 180 -600 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 220 -570 0 1 {name=l27 lab=c2}
C {lab_pin.sym} 220 -600 0 1 {name=l28 lab=avss}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l29 lab=vb}
C {lab_pin.sym} -20 -400 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 20 -370 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 20 -400 0 1 {name=l32 lab=avss}
T {one unit} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 0 1 {name=l33 lab=c2}
C {lab_pin.sym} 180 -400 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 220 -370 0 1 {name=l35 lab=e2}
C {lab_pin.sym} 220 -400 0 1 {name=l36 lab=avss}
T {eight units, one instance each} 160 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -430 0 1 {name=l37 lab=c2}
C {lab_pin.sym} 380 -400 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 420 -370 0 1 {name=l39 lab=e2}
C {lab_pin.sym} 420 -400 0 1 {name=l40 lab=avss}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -430 0 1 {name=l41 lab=c2}
C {lab_pin.sym} 580 -400 0 0 {name=l42 lab=vb}
C {lab_pin.sym} 620 -370 0 1 {name=l43 lab=e2}
C {lab_pin.sym} 620 -400 0 1 {name=l44 lab=avss}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -430 0 1 {name=l45 lab=c2}
C {lab_pin.sym} 780 -400 0 0 {name=l46 lab=vb}
C {lab_pin.sym} 820 -370 0 1 {name=l47 lab=e2}
C {lab_pin.sym} 820 -400 0 1 {name=l48 lab=avss}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -430 0 1 {name=l49 lab=c2}
C {lab_pin.sym} 980 -400 0 0 {name=l50 lab=vb}
C {lab_pin.sym} 1020 -370 0 1 {name=l51 lab=e2}
C {lab_pin.sym} 1020 -400 0 1 {name=l52 lab=avss}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -430 0 1 {name=l53 lab=c2}
C {lab_pin.sym} 1180 -400 0 0 {name=l54 lab=vb}
C {lab_pin.sym} 1220 -370 0 1 {name=l55 lab=e2}
C {lab_pin.sym} 1220 -400 0 1 {name=l56 lab=avss}
C {sg13g2_pr/npn13G2.sym} 1400 -400 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -430 0 1 {name=l57 lab=c2}
C {lab_pin.sym} 1380 -400 0 0 {name=l58 lab=vb}
C {lab_pin.sym} 1420 -370 0 1 {name=l59 lab=e2}
C {lab_pin.sym} 1420 -400 0 1 {name=l60 lab=avss}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -430 0 1 {name=l61 lab=c2}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 lab=vb}
C {lab_pin.sym} 1620 -370 0 1 {name=l63 lab=e2}
C {lab_pin.sym} 1620 -400 0 1 {name=l64 lab=avss}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R w=1e-6 l=85.2e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l65 lab=e2}
C {lab_pin.sym} 200 -170 0 1 {name=l66 lab=avss}
T {vt ln8 / r = 2.5 ua at 27 c} 160 -155 0 0 0.2 0.2 {}
T {bias outputs} 1000 -1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1000 0 0 {name=MP3 l=4u w=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -970 0 1 {name=l67 lab=p3}
C {lab_pin.sym} 980 -1000 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 1020 -1030 0 1 {name=l69 lab=avdd}
C {lab_pin.sym} 1020 -1000 0 1 {name=l70 lab=avdd}
T {two fingers: 0.25 ua} 960 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -800 0 0 {name=MP3C l=1u w=1.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 1 {name=l71 lab=nc}
C {lab_pin.sym} 980 -800 0 0 {name=l72 lab=pc}
C {lab_pin.sym} 1020 -830 0 1 {name=l73 lab=p3}
C {lab_pin.sym} 1020 -800 0 1 {name=l74 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=MN3C l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l75 lab=nc}
C {lab_pin.sym} 980 -600 0 0 {name=l76 lab=nc}
C {lab_pin.sym} 1020 -570 0 1 {name=l77 lab=ng}
C {lab_pin.sym} 1020 -600 0 1 {name=l78 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MN3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l79 lab=ng}
C {lab_pin.sym} 980 -200 0 0 {name=l80 lab=ng}
C {lab_pin.sym} 1020 -170 0 1 {name=l81 lab=avss}
C {lab_pin.sym} 1020 -200 0 1 {name=l82 lab=avss}
T {unit: 0.25 ua, long l for matching} 960 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=MOFC l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l83 lab=ibias_fc}
C {lab_pin.sym} 1180 -600 0 0 {name=l84 lab=nc}
C {lab_pin.sym} 1220 -570 0 1 {name=l85 lab=xf}
C {lab_pin.sym} 1220 -600 0 1 {name=l86 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MOF l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l87 lab=xf}
C {lab_pin.sym} 1180 -200 0 0 {name=l88 lab=ng}
C {lab_pin.sym} 1220 -170 0 1 {name=l89 lab=avss}
C {lab_pin.sym} 1220 -200 0 1 {name=l90 lab=avss}
T {4 units: 1 ua} 1160 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -600 0 0 {name=MOMC l=2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l91 lab=ibias_cm}
C {lab_pin.sym} 1380 -600 0 0 {name=l92 lab=nc}
C {lab_pin.sym} 1420 -570 0 1 {name=l93 lab=xm}
C {lab_pin.sym} 1420 -600 0 1 {name=l94 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MOM l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l95 lab=xm}
C {lab_pin.sym} 1380 -200 0 0 {name=l96 lab=ng}
C {lab_pin.sym} 1420 -170 0 1 {name=l97 lab=avss}
C {lab_pin.sym} 1420 -200 0 1 {name=l98 lab=avss}
T {4 units: 1 ua} 1360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -600 0 0 {name=MODC l=2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l99 lab=ibias_dac}
C {lab_pin.sym} 1580 -600 0 0 {name=l100 lab=nc}
C {lab_pin.sym} 1620 -570 0 1 {name=l101 lab=xd}
C {lab_pin.sym} 1620 -600 0 1 {name=l102 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MOD l=8u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l103 lab=xd}
C {lab_pin.sym} 1580 -200 0 0 {name=l104 lab=ng}
C {lab_pin.sym} 1620 -170 0 1 {name=l105 lab=avss}
C {lab_pin.sym} 1620 -200 0 1 {name=l106 lab=avss}
T {8 units: 2 ua} 1560 -155 0 0 0.2 0.2 {}
T {start-up and supply sense} 2000 -1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1000 0 0 {name=MSEN l=4u w=3.2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -970 0 1 {name=l107 lab=st}
C {lab_pin.sym} 1980 -1000 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 2020 -1030 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 2020 -1000 0 1 {name=l110 lab=avdd}
T {four fingers: st holds above half current} 1960 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1000 0 0 {name=MUP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -970 0 1 {name=l111 lab=u}
C {lab_pin.sym} 2180 -1000 0 0 {name=l112 lab=st}
C {lab_pin.sym} 2220 -1030 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 2220 -1000 0 1 {name=l114 lab=avdd}
T {strong: u high at power-up} 2160 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -800 0 0 {name=MUN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 1 {name=l115 lab=u}
C {lab_pin.sym} 2180 -800 0 0 {name=l116 lab=st}
C {lab_pin.sym} 2220 -770 0 1 {name=l117 lab=avss}
C {lab_pin.sym} 2220 -800 0 1 {name=l118 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 2400 -1000 0 0 {name=CU model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -1030 0 1 {name=l119 lab=avdd}
C {lab_pin.sym} 2400 -970 0 1 {name=l120 lab=u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=MINJ l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l121 lab=nb}
C {lab_pin.sym} 2380 -600 0 0 {name=l122 lab=st}
C {lab_pin.sym} 2420 -630 0 1 {name=l123 lab=avdd}
C {lab_pin.sym} 2420 -600 0 1 {name=l124 lab=avdd}
T {injector into nb, off once st is high} 2360 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 -400 0 0 {name=R1A w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 1 {name=l125 lab=st}
C {lab_pin.sym} 2000 -370 0 1 {name=l126 lab=t1}
T {divider 4:3 in equal segments} 1960 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 -400 0 0 {name=R1B w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -430 0 1 {name=l127 lab=t1}
C {lab_pin.sym} 2200 -370 0 1 {name=l128 lab=t2}
C {sg13g2_pr/rhigh.sym} 2400 -400 0 0 {name=R1C w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -430 0 1 {name=l129 lab=t2}
C {lab_pin.sym} 2400 -370 0 1 {name=l130 lab=t3}
C {sg13g2_pr/rhigh.sym} 2600 -400 0 0 {name=R1D w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -430 0 1 {name=l131 lab=t3}
C {lab_pin.sym} 2600 -370 0 1 {name=l132 lab=t}
C {sg13g2_pr/rhigh.sym} 2800 -400 0 0 {name=R2A w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 1 {name=l133 lab=t}
C {lab_pin.sym} 2800 -370 0 1 {name=l134 lab=t4}
C {sg13g2_pr/rhigh.sym} 3000 -400 0 0 {name=R2B w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -430 0 1 {name=l135 lab=t4}
C {lab_pin.sym} 3000 -370 0 1 {name=l136 lab=t5}
C {sg13g2_pr/rhigh.sym} 3200 -400 0 0 {name=R2C w=0.5e-6 l=526e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -430 0 1 {name=l137 lab=t5}
C {lab_pin.sym} 3200 -370 0 1 {name=l138 lab=t6}
C {sg13g2_pr/rhigh.sym} 3400 -400 0 0 {name=R2X w=0.5e-6 l=56e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -430 0 1 {name=l139 lab=t6}
C {lab_pin.sym} 3400 -370 0 1 {name=l140 lab=h}
T {sets the trip near 2.8 v} 3360 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 -400 0 0 {name=R2D w=0.5e-6 l=105e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -430 0 1 {name=l141 lab=h}
C {lab_pin.sym} 3600 -370 0 1 {name=l142 lab=avss}
T {hysteresis, shorted until ready} 3560 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -200 0 0 {name=MHY l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l143 lab=h}
C {lab_pin.sym} 3580 -200 0 0 {name=l144 lab=readyb}
C {lab_pin.sym} 3620 -170 0 1 {name=l145 lab=avss}
C {lab_pin.sym} 3620 -200 0 1 {name=l146 lab=avss}
T {comparator and ready} 2800 -1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1000 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -970 0 1 {name=l147 lab=db}
C {lab_pin.sym} 2780 -1000 0 0 {name=l148 lab=db}
C {lab_pin.sym} 2820 -1030 0 1 {name=l149 lab=avdd}
C {lab_pin.sym} 2820 -1000 0 1 {name=l150 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1000 0 0 {name=MPA l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -970 0 1 {name=l151 lab=o}
C {lab_pin.sym} 2980 -1000 0 0 {name=l152 lab=db}
C {lab_pin.sym} 3020 -1030 0 1 {name=l153 lab=avdd}
C {lab_pin.sym} 3020 -1000 0 1 {name=l154 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1000 0 0 {name=MOP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -970 0 1 {name=l155 lab=o}
C {lab_pin.sym} 3180 -1000 0 0 {name=l156 lab=st}
C {lab_pin.sym} 3220 -1030 0 1 {name=l157 lab=avdd}
C {lab_pin.sym} 3220 -1000 0 1 {name=l158 lab=avdd}
T {parks o high while the core is off} 3160 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -800 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l159 lab=db}
C {lab_pin.sym} 2780 -800 0 0 {name=l160 lab=vref}
C {lab_pin.sym} 2820 -770 0 1 {name=l161 lab=cs}
C {lab_pin.sym} 2820 -800 0 1 {name=l162 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -800 0 0 {name=MA l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l163 lab=o}
C {lab_pin.sym} 2980 -800 0 0 {name=l164 lab=t}
C {lab_pin.sym} 3020 -770 0 1 {name=l165 lab=cs}
C {lab_pin.sym} 3020 -800 0 1 {name=l166 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -600 0 0 {name=MT l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -630 0 1 {name=l167 lab=cs}
C {lab_pin.sym} 2880 -600 0 0 {name=l168 lab=ng}
C {lab_pin.sym} 2920 -570 0 1 {name=l169 lab=avss}
C {lab_pin.sym} 2920 -600 0 1 {name=l170 lab=avss}
T {tail: about a quarter unit} 2860 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1000 0 0 {name=MO2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -970 0 1 {name=l171 lab=o2}
C {lab_pin.sym} 3380 -1000 0 0 {name=l172 lab=o}
C {lab_pin.sym} 3420 -1030 0 1 {name=l173 lab=avdd}
C {lab_pin.sym} 3420 -1000 0 1 {name=l174 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -800 0 0 {name=MO2N l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l175 lab=o2}
C {lab_pin.sym} 3380 -800 0 0 {name=l176 lab=ng}
C {lab_pin.sym} 3420 -770 0 1 {name=l177 lab=avss}
C {lab_pin.sym} 3420 -800 0 1 {name=l178 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -800 0 0 {name=MO2D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 1 {name=l179 lab=o2}
C {lab_pin.sym} 3580 -800 0 0 {name=l180 lab=u}
C {lab_pin.sym} 3620 -770 0 1 {name=l181 lab=avss}
C {lab_pin.sym} 3620 -800 0 1 {name=l182 lab=avss}
T {holds o2 low while the core is off} 3560 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -1000 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -970 0 1 {name=l183 lab=readyb}
C {lab_pin.sym} 3780 -1000 0 0 {name=l184 lab=o2}
C {lab_pin.sym} 3820 -1030 0 1 {name=l185 lab=avdd}
C {lab_pin.sym} 3820 -1000 0 1 {name=l186 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -800 0 0 {name=MI1N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -830 0 1 {name=l187 lab=readyb}
C {lab_pin.sym} 3780 -800 0 0 {name=l188 lab=o2}
C {lab_pin.sym} 3820 -770 0 1 {name=l189 lab=avss}
C {lab_pin.sym} 3820 -800 0 1 {name=l190 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 3800 -600 0 0 {name=CRB model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -630 0 1 {name=l191 lab=avdd}
C {lab_pin.sym} 3800 -570 0 1 {name=l192 lab=readyb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -1000 0 0 {name=MI2P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -970 0 1 {name=l193 lab=ready}
C {lab_pin.sym} 3980 -1000 0 0 {name=l194 lab=readyb}
C {lab_pin.sym} 4020 -1030 0 1 {name=l195 lab=avdd}
C {lab_pin.sym} 4020 -1000 0 1 {name=l196 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -800 0 0 {name=MI2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -830 0 1 {name=l197 lab=ready}
C {lab_pin.sym} 3980 -800 0 0 {name=l198 lab=readyb}
C {lab_pin.sym} 4020 -770 0 1 {name=l199 lab=avss}
C {lab_pin.sym} 4020 -800 0 1 {name=l200 lab=avss}
T {wide: ready low at low supply} 3960 -755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -600 0 0 {name=CRDY model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -630 0 1 {name=l201 lab=ready}
C {lab_pin.sym} 4000 -570 0 1 {name=l202 lab=avss}
T {ready low during fast ramps} 3960 -555 0 0 0.2 0.2 {}
