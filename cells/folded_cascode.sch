v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -420 -760 0 0 0.3 0.3 {}
T {folding sources and pmos cascodes} 380 -760 0 0 0.3 0.3 {}
T {collector cascodes} 380 -240 0 0 0.3 0.3 {}
T {output sinks: a fixed part on nb and a share under cmfb control} 380 180 0 0 0.3 0.3 {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=cp}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=cn}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=e}
C {iopin.sym} -900 -610 0 0 {name=p4 lab=fp}
C {iopin.sym} -900 -580 0 0 {name=p5 lab=fn}
C {iopin.sym} -900 -550 0 0 {name=p6 lab=outp}
C {iopin.sym} -900 -520 0 0 {name=p7 lab=outn}
C {ipin.sym} -900 -490 0 0 {name=p8 lab=cmc}
C {iopin.sym} -900 -460 0 0 {name=p9 lab=ibias}
C {iopin.sym} -900 -430 0 0 {name=p10 lab=avdd}
C {iopin.sym} -900 -400 0 0 {name=p11 lab=avss}
C {iopin.sym} -900 -370 0 0 {name=p12 lab=bp}
C {iopin.sym} -900 -340 0 0 {name=p13 lab=bn}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -640 0 0 {name=MPB l=8u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -670 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -420 -640 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 -610 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -380 -640 0 1 {name=l4 lab=avdd}
T {master diode, 1u from the reference} -340 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -480 0 0 {name=MP3 l=8u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -510 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} -420 -480 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -380 -450 0 1 {name=l7 lab=nb}
C {lab_pin.sym} -380 -480 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -360 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -390 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -420 -360 0 0 {name=l10 lab=nb}
C {lab_pin.sym} -380 -330 0 1 {name=l11 lab=avss}
C {lab_pin.sym} -380 -360 0 1 {name=l12 lab=avss}
T {nmos reference, 1u} -340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -220 0 0 {name=MNT l=4u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -250 0 1 {name=l13 lab=e}
C {lab_pin.sym} -420 -220 0 0 {name=l14 lab=nb}
C {lab_pin.sym} -380 -190 0 1 {name=l15 lab=avss}
C {lab_pin.sym} -380 -220 0 1 {name=l16 lab=avss}
T {tail 5.5u: 2.5u a side plus the 0.5u of the vcg stack} -340 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -80 0 0 {name=MP4 l=8u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -420 -80 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} -380 -50 0 1 {name=l19 lab=vcg}
C {lab_pin.sym} -380 -80 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 40 0 0 {name=MND l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 10 0 1 {name=l21 lab=vcg}
C {lab_pin.sym} -420 40 0 0 {name=l22 lab=vcg}
C {lab_pin.sym} -380 70 0 1 {name=l23 lab=vcgy}
C {lab_pin.sym} -380 40 0 1 {name=l24 lab=avss}
T {denser than the cascodes, so the base-collector junction stays reversed} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 160 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 130 0 1 {name=l25 lab=vcgy}
C {lab_pin.sym} -420 160 0 0 {name=l26 lab=vcgy}
C {lab_pin.sym} -380 190 0 1 {name=l27 lab=e}
C {lab_pin.sym} -380 160 0 1 {name=l28 lab=avss}
T {vbe replica on e: vcg tracks the pair, Vce near one Vbe} -340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MN5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l29 lab=vpc}
C {lab_pin.sym} -420 300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} -380 330 0 1 {name=l31 lab=avss}
C {lab_pin.sym} -380 300 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 440 0 0 {name=MPCB l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 410 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} -420 440 0 0 {name=l34 lab=vpc}
C {lab_pin.sym} -380 470 0 1 {name=l35 lab=vpc}
C {lab_pin.sym} -380 440 0 1 {name=l36 lab=avdd}
T {weak diode: folding nodes near avdd - 0.5 V, headroom for the trim dac} -340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 580 0 0 {name=MP5 l=8u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 550 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} -420 580 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} -380 610 0 1 {name=l39 lab=vnc}
C {lab_pin.sym} -380 580 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 720 0 0 {name=MNCB l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 690 0 1 {name=l41 lab=vnc}
C {lab_pin.sym} -420 720 0 0 {name=l42 lab=vnc}
C {lab_pin.sym} -380 750 0 1 {name=l43 lab=avss}
C {lab_pin.sym} -380 720 0 1 {name=l44 lab=avss}
T {weak diode: sink drains near 0.35 V} -340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -640 0 0 {name=MP1 l=8u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 380 -640 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 420 -610 0 1 {name=l47 lab=fp}
C {lab_pin.sym} 420 -640 0 1 {name=l48 lab=avdd}
T {6.25u, 320 um2: covers the whole tail at full input with 10 % to spare, mos share of offset below 0.3 mV} 460 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -640 0 0 {name=MP2 l=8u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 780 -640 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 820 -610 0 1 {name=l51 lab=fn}
C {lab_pin.sym} 820 -640 0 1 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=MPC1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l53 lab=fp}
C {lab_pin.sym} 380 -480 0 0 {name=l54 lab=vpc}
C {lab_pin.sym} 420 -450 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 420 -480 0 1 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MPC2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l57 lab=fn}
C {lab_pin.sym} 780 -480 0 0 {name=l58 lab=vpc}
C {lab_pin.sym} 820 -450 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 820 -480 0 1 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MNC1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l61 lab=fp}
C {lab_pin.sym} 380 -160 0 0 {name=l62 lab=vcg}
C {lab_pin.sym} 420 -130 0 1 {name=l63 lab=cp}
C {lab_pin.sym} 420 -160 0 1 {name=l64 lab=avss}
T {keeps the ring below 1.2 V Vce} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MNC2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l65 lab=fn}
C {lab_pin.sym} 780 -160 0 0 {name=l66 lab=vcg}
C {lab_pin.sym} 820 -130 0 1 {name=l67 lab=cn}
C {lab_pin.sym} 820 -160 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MNSC1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 380 260 0 0 {name=l70 lab=vnc}
C {lab_pin.sym} 420 290 0 1 {name=l71 lab=sinkn}
C {lab_pin.sym} 420 260 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MNSC2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 780 260 0 0 {name=l74 lab=vnc}
C {lab_pin.sym} 820 290 0 1 {name=l75 lab=sinkp}
C {lab_pin.sym} 820 260 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MNS1 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l77 lab=sinkn}
C {lab_pin.sym} 380 420 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 420 450 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 420 420 0 1 {name=l80 lab=avss}
T {fixed part on nb, about 3.4u: 768 um2 at its lower Vov} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MNS2 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l81 lab=sinkp}
C {lab_pin.sym} 780 420 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 820 450 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 820 420 0 1 {name=l84 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 580 0 0 {name=MNS3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l97 lab=sinkn}
C {lab_pin.sym} 380 580 0 0 {name=l98 lab=cmc}
C {lab_pin.sym} 420 610 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 420 580 0 1 {name=l100 lab=avss}
T {cmc share, about a sixth of the sink: 26 fF of gate, so the cmfb loop crosses near 290 kHz} 460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 580 0 0 {name=MNS4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l101 lab=sinkp}
C {lab_pin.sym} 780 580 0 0 {name=l102 lab=cmc}
C {lab_pin.sym} 820 610 0 1 {name=l103 lab=avss}
C {lab_pin.sym} 820 580 0 1 {name=l104 lab=avss}
T {start-up hold} 1700 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -640 0 0 {name=MPHU l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -670 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 1680 -640 0 0 {name=l98 lab=avss}
C {lab_pin.sym} 1720 -610 0 1 {name=l99 lab=sense}
C {lab_pin.sym} 1720 -640 0 1 {name=l100 lab=avdd}
T {weak default pull-up, 0.3 to 0.5 ua} 1760 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -640 0 0 {name=CHS model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -670 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 2200 -610 0 1 {name=l102 lab=sense}
T {holds sense at avdd through a 1 us ramp against the channel charge of mphu} 2240 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -480 0 0 {name=MNHN l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 1 {name=l103 lab=sense}
C {lab_pin.sym} 1680 -480 0 0 {name=l104 lab=bn}
C {lab_pin.sym} 1720 -450 0 1 {name=l105 lab=sense_low}
C {lab_pin.sym} 1720 -480 0 1 {name=l106 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -360 0 0 {name=MNHP l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -390 0 1 {name=l107 lab=sense}
C {lab_pin.sym} 1680 -360 0 0 {name=l108 lab=bp}
C {lab_pin.sym} 1720 -330 0 1 {name=l109 lab=sense_low}
C {lab_pin.sym} 1720 -360 0 1 {name=l110 lab=avss}
T {narrow and long, in parallel: hold needs either base near 0.9 v, and a stack of the two failed at 0.5 V input in the cold} 1760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -240 0 0 {name=MNHB l=4u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l111 lab=sense_low}
C {lab_pin.sym} 1680 -240 0 0 {name=l112 lab=nb}
C {lab_pin.sym} 1720 -210 0 1 {name=l113 lab=avss}
C {lab_pin.sym} 1720 -240 0 1 {name=l114 lab=avss}
T {three times mnb: it outweighs mphu from about a sixth of the bias, and at 1.5 times the operating point failed at slow_cold} 1760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -480 0 0 {name=MPR l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -510 0 1 {name=l115 lab=avdd}
C {lab_pin.sym} 2180 -480 0 0 {name=l116 lab=sense}
C {lab_pin.sym} 2220 -450 0 1 {name=l117 lab=release}
C {lab_pin.sym} 2220 -480 0 1 {name=l118 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -360 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 1 {name=l119 lab=release}
C {lab_pin.sym} 2180 -360 0 0 {name=l120 lab=sense}
C {lab_pin.sym} 2220 -330 0 1 {name=l121 lab=avss}
C {lab_pin.sym} 2220 -360 0 1 {name=l122 lab=avss}
T {low threshold, because sense lags avdd on fast ramps} 2260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -480 0 0 {name=MPHD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l123 lab=avdd}
C {lab_pin.sym} 2680 -480 0 0 {name=l124 lab=release}
C {lab_pin.sym} 2720 -450 0 1 {name=l125 lab=hold}
C {lab_pin.sym} 2720 -480 0 1 {name=l126 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -360 0 0 {name=MNHD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 1 {name=l127 lab=hold}
C {lab_pin.sym} 2680 -360 0 0 {name=l128 lab=release}
C {lab_pin.sym} 2720 -330 0 1 {name=l129 lab=hold_tail}
C {lab_pin.sym} 2720 -360 0 1 {name=l130 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -240 0 0 {name=MNHT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l131 lab=hold_tail}
C {lab_pin.sym} 2680 -240 0 0 {name=l132 lab=nb}
C {lab_pin.sym} 2720 -210 0 1 {name=l133 lab=avss}
C {lab_pin.sym} 2720 -240 0 1 {name=l134 lab=avss}
T {starved by nb: hold falls over about 0.5 us and the cascodes take the collectors gently} 2760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -360 0 0 {name=CHD model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -390 0 1 {name=l135 lab=hold}
C {lab_pin.sym} 3200 -330 0 1 {name=l136 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -40 0 0 {name=MNK1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l137 lab=cp}
C {lab_pin.sym} 2180 -40 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 2220 -10 0 1 {name=l139 lab=bp}
C {lab_pin.sym} 2220 -40 0 1 {name=l140 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -40 0 0 {name=MNK2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -70 0 1 {name=l141 lab=cn}
C {lab_pin.sym} 2680 -40 0 0 {name=l142 lab=hold}
C {lab_pin.sym} 2720 -10 0 1 {name=l143 lab=bn}
C {lab_pin.sym} 2720 -40 0 1 {name=l144 lab=avss}
T {collector to base while hold is high: vbc 0 v, vce one vbe} 2260 0 0 0 0.2 0.2 {}
