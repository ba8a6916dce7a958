v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_p and sense_n are pins, so the top level closes the common-mode loop and a bench can open it there} -600 -380 0 0 0.25 0.25 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=bp}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=bn}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=sense_p}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=sense_n}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=vref}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=fp}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=fn}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=ibias_fc}
C {iopin.sym} -600 0 0 0 {name=p11 lab=ibias_cm}
C {iopin.sym} -600 30 0 0 {name=p12 lab=avdd}
C {iopin.sym} -600 60 0 0 {name=p13 lab=avss}
C {input_ring.sym} 0 0 0 0 {name=xring}
C {lab_pin.sym} -150 -30 0 0 {name=l1 lab=bp}
C {lab_pin.sym} -150 -10 0 0 {name=l2 lab=bn}
C {lab_pin.sym} 150 -30 0 1 {name=l3 lab=cp}
C {lab_pin.sym} 150 -10 0 1 {name=l4 lab=cn}
C {lab_pin.sym} 150 10 0 1 {name=l5 lab=e}
C {lab_pin.sym} 150 30 0 1 {name=l6 lab=avss}
C {folded_cascode.sym} 600 0 0 0 {name=xfold}
C {lab_pin.sym} 750 -110 0 1 {name=l25 lab=cp}
C {lab_pin.sym} 750 -90 0 1 {name=l26 lab=cn}
C {lab_pin.sym} 750 -70 0 1 {name=l27 lab=e}
C {lab_pin.sym} 750 -50 0 1 {name=l28 lab=fp}
C {lab_pin.sym} 750 -30 0 1 {name=l29 lab=fn}
C {lab_pin.sym} 750 -10 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 750 10 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 450 -110 0 0 {name=l32 lab=cmc}
C {lab_pin.sym} 750 30 0 1 {name=l33 lab=ibias_fc}
C {lab_pin.sym} 750 50 0 1 {name=l34 lab=avdd}
C {lab_pin.sym} 750 70 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 750 90 0 1 {name=l36 lab=bp}
C {lab_pin.sym} 750 110 0 1 {name=l37 lab=bn}
C {cmfb.sym} 1200 0 0 0 {name=xcmfb}
C {lab_pin.sym} 1050 -30 0 0 {name=l18 lab=sense_p}
C {lab_pin.sym} 1050 -10 0 0 {name=l19 lab=sense_n}
C {lab_pin.sym} 1050 10 0 0 {name=l20 lab=vref}
C {lab_pin.sym} 1350 -30 0 1 {name=l21 lab=cmc}
C {lab_pin.sym} 1350 -10 0 1 {name=l22 lab=ibias_cm}
C {lab_pin.sym} 1350 10 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 1350 30 0 1 {name=l24 lab=avss}
