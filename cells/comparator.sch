v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/comparator.py} -900 -760 0 0 0.25 0.25 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -480 0 0 {name=p3 lab=strobe}
C {opin.sym} -900 -420 0 0 {name=p4 lab=decision}
C {iopin.sym} -900 -360 0 0 {name=p5 lab=avdd}
C {iopin.sym} -900 -300 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -400 0 0 {name=MSP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 2 0 {name=l1 lab=avdd}
C {lab_pin.sym} -480 -370 2 0 {name=l2 lab=strobe_b}
C {lab_pin.sym} -520 -400 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} -480 -400 2 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -200 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 2 0 {name=l5 lab=strobe_b}
C {lab_pin.sym} -480 -170 2 0 {name=l6 lab=avss}
C {lab_pin.sym} -520 -200 0 0 {name=l7 lab=strobe}
C {lab_pin.sym} -480 -200 2 0 {name=l8 lab=avss}
T {strobe inverter: long l cuts crossbar charge} -560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 2 0 {name=l9 lab=avdd}
C {lab_pin.sym} 120 -570 2 0 {name=l10 lab=tail}
C {lab_pin.sym} 80 -600 0 0 {name=l11 lab=strobe_b}
C {lab_pin.sym} 120 -600 2 0 {name=l12 lab=avdd}
T {tail: long l limits evaluation current} 40 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MIP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 2 0 {name=l13 lab=tail}
C {lab_pin.sym} 20 -370 2 0 {name=l14 lab=dp}
C {lab_pin.sym} -20 -400 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 -400 2 0 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MIN l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 2 0 {name=l17 lab=tail}
C {lab_pin.sym} 220 -370 2 0 {name=l18 lab=dn}
C {lab_pin.sym} 180 -400 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 220 -400 2 0 {name=l20 lab=avdd}
T {input pair: 10 um2 each for offset} 140 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MXP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l21 lab=dp}
C {lab_pin.sym} 20 -170 2 0 {name=l22 lab=no}
C {lab_pin.sym} -20 -200 0 0 {name=l23 lab=yes}
C {lab_pin.sym} 20 -200 2 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MXN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l25 lab=dn}
C {lab_pin.sym} 220 -170 2 0 {name=l26 lab=yes}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=no}
C {lab_pin.sym} 220 -200 2 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MLN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l29 lab=no}
C {lab_pin.sym} 20 30 2 0 {name=l30 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=yes}
C {lab_pin.sym} 20 0 2 0 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MLY l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l33 lab=yes}
C {lab_pin.sym} 220 30 2 0 {name=l34 lab=avss}
C {lab_pin.sym} 180 0 0 0 {name=l35 lab=no}
C {lab_pin.sym} 220 0 2 0 {name=l36 lab=avss}
T {latch pairs: l=1u for matching} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 2 0 {name=l37 lab=dp}
C {lab_pin.sym} 520 -370 2 0 {name=l38 lab=avss}
C {lab_pin.sym} 480 -400 0 0 {name=l39 lab=strobe_b}
C {lab_pin.sym} 520 -400 2 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 2 0 {name=l41 lab=dn}
C {lab_pin.sym} 720 -370 2 0 {name=l42 lab=avss}
C {lab_pin.sym} 680 -400 0 0 {name=l43 lab=strobe_b}
C {lab_pin.sym} 720 -400 2 0 {name=l44 lab=avss}
T {reset: minimum size} 640 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MRO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l45 lab=no}
C {lab_pin.sym} 520 30 2 0 {name=l46 lab=avss}
C {lab_pin.sym} 480 0 0 0 {name=l47 lab=strobe_b}
C {lab_pin.sym} 520 0 2 0 {name=l48 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MRY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l49 lab=yes}
C {lab_pin.sym} 720 30 2 0 {name=l50 lab=avss}
C {lab_pin.sym} 680 0 0 0 {name=l51 lab=strobe_b}
C {lab_pin.sym} 720 0 2 0 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MYP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 2 0 {name=l53 lab=avdd}
C {lab_pin.sym} 1020 -370 2 0 {name=l54 lab=set_n}
C {lab_pin.sym} 980 -400 0 0 {name=l55 lab=yes}
C {lab_pin.sym} 1020 -400 2 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MYN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 2 0 {name=l57 lab=set_n}
C {lab_pin.sym} 1020 -170 2 0 {name=l58 lab=avss}
C {lab_pin.sym} 980 -200 0 0 {name=l59 lab=yes}
C {lab_pin.sym} 1020 -200 2 0 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MCP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 2 0 {name=l61 lab=avdd}
C {lab_pin.sym} 1220 -370 2 0 {name=l62 lab=clear_n}
C {lab_pin.sym} 1180 -400 0 0 {name=l63 lab=no}
C {lab_pin.sym} 1220 -400 2 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 2 0 {name=l65 lab=clear_n}
C {lab_pin.sym} 1220 -170 2 0 {name=l66 lab=avss}
C {lab_pin.sym} 1180 -200 0 0 {name=l67 lab=no}
C {lab_pin.sym} 1220 -200 2 0 {name=l68 lab=avss}
T {sense inverters: trip above shared rise} 1140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=MPA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 2 0 {name=l69 lab=avdd}
C {lab_pin.sym} 1520 -570 2 0 {name=l70 lab=q}
C {lab_pin.sym} 1480 -600 0 0 {name=l71 lab=set_n}
C {lab_pin.sym} 1520 -600 2 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=MPA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 2 0 {name=l73 lab=avdd}
C {lab_pin.sym} 1720 -570 2 0 {name=l74 lab=q}
C {lab_pin.sym} 1680 -600 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 1720 -600 2 0 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 2 0 {name=l77 lab=q}
C {lab_pin.sym} 1520 -370 2 0 {name=l78 lab=nand_a}
C {lab_pin.sym} 1480 -400 0 0 {name=l79 lab=set_n}
C {lab_pin.sym} 1520 -400 2 0 {name=l80 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 2 0 {name=l81 lab=nand_a}
C {lab_pin.sym} 1520 -170 2 0 {name=l82 lab=avss}
C {lab_pin.sym} 1480 -200 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 1520 -200 2 0 {name=l84 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=MPB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 2 0 {name=l85 lab=avdd}
C {lab_pin.sym} 1920 -570 2 0 {name=l86 lab=qb}
C {lab_pin.sym} 1880 -600 0 0 {name=l87 lab=clear_n}
C {lab_pin.sym} 1920 -600 2 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=MPB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 2 0 {name=l89 lab=avdd}
C {lab_pin.sym} 2120 -570 2 0 {name=l90 lab=qb}
C {lab_pin.sym} 2080 -600 0 0 {name=l91 lab=q}
C {lab_pin.sym} 2120 -600 2 0 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -400 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 2 0 {name=l93 lab=qb}
C {lab_pin.sym} 1920 -370 2 0 {name=l94 lab=nand_b}
C {lab_pin.sym} 1880 -400 0 0 {name=l95 lab=clear_n}
C {lab_pin.sym} 1920 -400 2 0 {name=l96 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -200 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 2 0 {name=l97 lab=nand_b}
C {lab_pin.sym} 1920 -170 2 0 {name=l98 lab=avss}
C {lab_pin.sym} 1880 -200 0 0 {name=l99 lab=q}
C {lab_pin.sym} 1920 -200 2 0 {name=l100 lab=avss}
T {sr latch: minimum size, holds through reset} 1440 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=MOP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 2 0 {name=l101 lab=avdd}
C {lab_pin.sym} 2320 -370 2 0 {name=l102 lab=decision}
C {lab_pin.sym} 2280 -400 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 2320 -400 2 0 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 2 0 {name=l105 lab=decision}
C {lab_pin.sym} 2320 -170 2 0 {name=l106 lab=avss}
C {lab_pin.sym} 2280 -200 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 2320 -200 2 0 {name=l108 lab=avss}
T {output buffer to level_down} 2240 -155 0 0 0.2 0.2 {}
