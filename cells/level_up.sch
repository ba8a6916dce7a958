v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complement at dvdd} -120 -460 0 0 0.25 0.25 {}
T {cross-coupled latch at avdd} 280 -460 0 0 0.25 0.25 {}
T {output buffer} 880 -460 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=avdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=MP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 280 -360 0 0 {name=l10 lab=set}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=setb}
C {lab_pin.sym} 320 -360 0 1 {name=l12 lab=avdd}
T {long and narrow: the pull-down at dvdd 1.08 V must beat it at avdd 3.6 V} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -360 0 0 {name=MP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 580 -360 0 0 {name=l14 lab=setb}
C {lab_pin.sym} 620 -330 0 1 {name=l15 lab=set}
C {lab_pin.sym} 620 -360 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=setb}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=in}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=set}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -360 0 0 {name=MPO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 880 -360 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 920 -330 0 1 {name=l27 lab=out}
C {lab_pin.sym} 920 -360 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=out}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=setb}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=avss}
