v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tails} -20 -560 0 0 0.3 0.3 {}
T {differential-difference pairs: sense_p and sense_n each against vref} -20 -300 0 0 0.3 0.3 {}
T {error amplifier: the mirror takes the sense current from the vref current, and the difference integrates on cmc} -20 60 0 0 0.3 0.3 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=sense_p}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=sense_n}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=vref}
C {opin.sym} -600 -410 0 0 {name=p4 lab=cmc}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=avdd}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -480 0 0 {name=MPB l=8u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -510 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -320 -480 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -280 -450 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -280 -480 0 1 {name=l4 lab=avdd}
T {master diode, 1u from the reference} -260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MTA1 l=8u w=1.92u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=sa1}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=MTA2 l=8u w=1.92u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 280 -480 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 320 -450 0 1 {name=l11 lab=sa2}
C {lab_pin.sym} 320 -480 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=MTB1 l=8u w=1.92u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 580 -480 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 -450 0 1 {name=l15 lab=sb1}
C {lab_pin.sym} 620 -480 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -480 0 0 {name=MTB2 l=8u w=1.92u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 880 -480 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 920 -450 0 1 {name=l19 lab=sb2}
C {lab_pin.sym} 920 -480 0 1 {name=l20 lab=avdd}
T {0.3u a leg: with 2.9M a pair stays in range to about 0.8 V from vref} 40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 160 -340 1 0 {name=RA w=0.5e-6 l=1000e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 -340 0 0 {name=l21 lab=sa2}
C {lab_pin.sym} 190 -340 0 1 {name=l22 lab=sa1}
T {2.9M: the loop still holds the common mode while one output sits on its floor} 100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 -340 1 0 {name=RB w=0.5e-6 l=1000e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 730 -340 0 0 {name=l23 lab=sb2}
C {lab_pin.sym} 790 -340 0 1 {name=l24 lab=sb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MA1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l25 lab=sa1}
C {lab_pin.sym} -20 -160 0 0 {name=l26 lab=sense_p}
C {lab_pin.sym} 20 -130 0 1 {name=l27 lab=mir}
C {lab_pin.sym} 20 -160 0 1 {name=l28 lab=sa1}
T {wells on their sources, so the 2.2 V output top is reached} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=MA2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l29 lab=sa2}
C {lab_pin.sym} 280 -160 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 320 -130 0 1 {name=l31 lab=cmc}
C {lab_pin.sym} 320 -160 0 1 {name=l32 lab=sa2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l33 lab=sb1}
C {lab_pin.sym} 580 -160 0 0 {name=l34 lab=sense_n}
C {lab_pin.sym} 620 -130 0 1 {name=l35 lab=mir}
C {lab_pin.sym} 620 -160 0 1 {name=l36 lab=sb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -160 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l37 lab=sb2}
C {lab_pin.sym} 880 -160 0 0 {name=l38 lab=vref}
C {lab_pin.sym} 920 -130 0 1 {name=l39 lab=cmc}
C {lab_pin.sym} 920 -160 0 1 {name=l40 lab=sb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MDD l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l41 lab=mir}
C {lab_pin.sym} -20 160 0 0 {name=l42 lab=mir}
C {lab_pin.sym} 20 190 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 20 160 0 1 {name=l44 lab=avss}
T {small gates: the mirror pole stays above 5 MHz} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MDM l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l45 lab=cmc}
C {lab_pin.sym} 280 160 0 0 {name=l46 lab=mir}
C {lab_pin.sym} 320 190 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 320 160 0 1 {name=l48 lab=avss}
C {sg13g2_pr/rhigh.sym} 660 160 1 0 {name=RZ w=0.5e-6 l=840e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 630 160 0 0 {name=l49 lab=zc}
C {lab_pin.sym} 690 160 0 1 {name=l50 lab=cmc}
T {2.5M: zero near 18 kHz, a tenth of the crossover, so little undershoot is left after the outputs rail} 600 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=CC model=cap_cmim w=49e-6 l=49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l51 lab=zc}
C {lab_pin.sym} 900 190 0 1 {name=l52 lab=avss}
T {3.6 pF, fifty times the 70 fF on cmc, so RZ with cmc leaves its pole near 1 MHz} 940 200 0 0 0.2 0.2 {}
