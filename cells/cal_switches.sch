v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements at avdd} -120 -660 0 0 0.25 0.25 {}
T {input short: both bases on inn} 480 -660 0 0 0.25 0.25 {}
T {output reset} 1380 -660 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=bp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=short}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=reset}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=avdd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MPI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=short}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=shortb}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -420 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=shortb}
C {lab_pin.sym} -20 -420 0 0 {name=l6 lab=short}
C {lab_pin.sym} 20 -390 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MPI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=resetb}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=resetb}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=reset}
C {lab_pin.sym} 20 -90 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -560 0 0 {name=MNS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 480 -560 0 0 {name=l18 lab=shortb}
C {lab_pin.sym} 520 -530 0 1 {name=l19 lab=bp}
C {lab_pin.sym} 520 -560 0 1 {name=l20 lab=avss}
T {inp to bp, open while shorted; about 700 ohm with the pmos, a few nV/rtHz} 540 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=MPS1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 780 -560 0 0 {name=l22 lab=short}
C {lab_pin.sym} 820 -530 0 1 {name=l23 lab=bp}
C {lab_pin.sym} 820 -560 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=MNS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 480 -400 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 520 -370 0 1 {name=l27 lab=bn}
C {lab_pin.sym} 520 -400 0 1 {name=l28 lab=avss}
T {inn to bn, always on: the same series resistance as inp} 540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MPS2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=bn}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -240 0 0 {name=MNS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l33 lab=bp}
C {lab_pin.sym} 480 -240 0 0 {name=l34 lab=short}
C {lab_pin.sym} 520 -210 0 1 {name=l35 lab=bn}
C {lab_pin.sym} 520 -240 0 1 {name=l36 lab=avss}
T {bp to bn while shorted; it loads both bases alike} 540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MPS3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l37 lab=bp}
C {lab_pin.sym} 780 -240 0 0 {name=l38 lab=shortb}
C {lab_pin.sym} 820 -210 0 1 {name=l39 lab=bn}
C {lab_pin.sym} 820 -240 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -560 0 0 {name=MNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1380 -560 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 1420 -530 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1420 -560 0 1 {name=l44 lab=avss}
T {small: 4 us of reset against 5 pF, and little charge on release} 1440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -560 0 0 {name=MPR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -590 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 1680 -560 0 0 {name=l46 lab=resetb}
C {lab_pin.sym} 1720 -530 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 1720 -560 0 1 {name=l48 lab=avdd}
