v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two inverters at dvdd; thick gates take the avdd-level input} -120 -300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=dvdd}
T {wide: only 0.3 V overdrive at dvdd 1.08 V, cold} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l9 lab=dvdd}
C {lab_pin.sym} 280 -160 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=out}
C {lab_pin.sym} 320 -160 0 1 {name=l12 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=avss}
