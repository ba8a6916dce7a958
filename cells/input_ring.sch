v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/input_ring.py from its ring plan} -700 -820 0 0 0.25 0.25 {}
T {side A: N NE S SW, side B: E SE W NW; units turn 0 90 0 90 going round} -700 -790 0 0 0.25 0.25 {}
T {one instance a unit, because the kit draws area mismatch per instance} -700 -760 0 0 0.25 0.25 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=bp}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=bn}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=cp}
C {iopin.sym} -900 -480 0 0 {name=p4 lab=cn}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=e}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=avss}
C {sg13g2_pr/npn13G2.sym} 0 -260 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -290 0 1 {name=lN_20_-30 lab=cp}
C {lab_pin.sym} -20 -260 0 0 {name=lN_-20_0 lab=bp}
C {lab_pin.sym} 20 -230 0 1 {name=lN_20_30 lab=e}
C {lab_pin.sym} 20 -260 0 1 {name=lN_20_0 lab=avss}
T {N side A 0 deg} -60 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 -260 0 0 {name=QNE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -290 0 1 {name=lNE_20_-30 lab=cp}
C {lab_pin.sym} 240 -260 0 0 {name=lNE_-20_0 lab=bp}
C {lab_pin.sym} 280 -230 0 1 {name=lNE_20_30 lab=e}
C {lab_pin.sym} 280 -260 0 1 {name=lNE_20_0 lab=avss}
T {NE side A 90 deg} 200 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 1 {name=lE_20_-30 lab=cn}
C {lab_pin.sym} 240 0 0 0 {name=lE_-20_0 lab=bn}
C {lab_pin.sym} 280 30 0 1 {name=lE_20_30 lab=e}
C {lab_pin.sym} 280 0 0 1 {name=lE_20_0 lab=avss}
T {E side B 0 deg} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 260 0 0 {name=QSE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 230 0 1 {name=lSE_20_-30 lab=cn}
C {lab_pin.sym} 240 260 0 0 {name=lSE_-20_0 lab=bn}
C {lab_pin.sym} 280 290 0 1 {name=lSE_20_30 lab=e}
C {lab_pin.sym} 280 260 0 1 {name=lSE_20_0 lab=avss}
T {SE side B 90 deg} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 1 {name=lS_20_-30 lab=cp}
C {lab_pin.sym} -20 260 0 0 {name=lS_-20_0 lab=bp}
C {lab_pin.sym} 20 290 0 1 {name=lS_20_30 lab=e}
C {lab_pin.sym} 20 260 0 1 {name=lS_20_0 lab=avss}
T {S side A 0 deg} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 260 0 0 {name=QSW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 230 0 1 {name=lSW_20_-30 lab=cp}
C {lab_pin.sym} -280 260 0 0 {name=lSW_-20_0 lab=bp}
C {lab_pin.sym} -240 290 0 1 {name=lSW_20_30 lab=e}
C {lab_pin.sym} -240 260 0 1 {name=lSW_20_0 lab=avss}
T {SW side A 90 deg} -320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 0 0 0 {name=QW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 -30 0 1 {name=lW_20_-30 lab=cn}
C {lab_pin.sym} -280 0 0 0 {name=lW_-20_0 lab=bn}
C {lab_pin.sym} -240 30 0 1 {name=lW_20_30 lab=e}
C {lab_pin.sym} -240 0 0 1 {name=lW_20_0 lab=avss}
T {W side B 0 deg} -320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 -260 0 0 {name=QNW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 -290 0 1 {name=lNW_20_-30 lab=cn}
C {lab_pin.sym} -280 -260 0 0 {name=lNW_-20_0 lab=bn}
C {lab_pin.sym} -240 -230 0 1 {name=lNW_20_30 lab=e}
C {lab_pin.sym} -240 -260 0 1 {name=lNW_20_0 lab=avss}
T {NW side B 90 deg} -320 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 -520 0 0 {name=QDUM0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 -550 0 1 {name=lDUM0_20_-30 lab=avss}
C {lab_pin.sym} -540 -520 0 0 {name=lDUM0_-20_0 lab=avss}
C {lab_pin.sym} -500 -490 0 1 {name=lDUM0_20_30 lab=avss}
C {lab_pin.sym} -500 -520 0 1 {name=lDUM0_20_0 lab=avss}
T {dummy} -580 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 -520 0 0 {name=QDUM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 -550 0 1 {name=lDUM1_20_-30 lab=avss}
C {lab_pin.sym} -280 -520 0 0 {name=lDUM1_-20_0 lab=avss}
C {lab_pin.sym} -240 -490 0 1 {name=lDUM1_20_30 lab=avss}
C {lab_pin.sym} -240 -520 0 1 {name=lDUM1_20_0 lab=avss}
T {dummy} -320 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -520 0 0 {name=QDUM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -550 0 1 {name=lDUM2_20_-30 lab=avss}
C {lab_pin.sym} -20 -520 0 0 {name=lDUM2_-20_0 lab=avss}
C {lab_pin.sym} 20 -490 0 1 {name=lDUM2_20_30 lab=avss}
C {lab_pin.sym} 20 -520 0 1 {name=lDUM2_20_0 lab=avss}
T {dummy} -60 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 -520 0 0 {name=QDUM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -550 0 1 {name=lDUM3_20_-30 lab=avss}
C {lab_pin.sym} 240 -520 0 0 {name=lDUM3_-20_0 lab=avss}
C {lab_pin.sym} 280 -490 0 1 {name=lDUM3_20_30 lab=avss}
C {lab_pin.sym} 280 -520 0 1 {name=lDUM3_20_0 lab=avss}
T {dummy} 200 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -520 0 0 {name=QDUM4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -550 0 1 {name=lDUM4_20_-30 lab=avss}
C {lab_pin.sym} 500 -520 0 0 {name=lDUM4_-20_0 lab=avss}
C {lab_pin.sym} 540 -490 0 1 {name=lDUM4_20_30 lab=avss}
C {lab_pin.sym} 540 -520 0 1 {name=lDUM4_20_0 lab=avss}
T {dummy} 460 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 -260 0 0 {name=QDUM5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 -290 0 1 {name=lDUM5_20_-30 lab=avss}
C {lab_pin.sym} -540 -260 0 0 {name=lDUM5_-20_0 lab=avss}
C {lab_pin.sym} -500 -230 0 1 {name=lDUM5_20_30 lab=avss}
C {lab_pin.sym} -500 -260 0 1 {name=lDUM5_20_0 lab=avss}
T {dummy} -580 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -260 0 0 {name=QDUM6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -290 0 1 {name=lDUM6_20_-30 lab=avss}
C {lab_pin.sym} 500 -260 0 0 {name=lDUM6_-20_0 lab=avss}
C {lab_pin.sym} 540 -230 0 1 {name=lDUM6_20_30 lab=avss}
C {lab_pin.sym} 540 -260 0 1 {name=lDUM6_20_0 lab=avss}
T {dummy} 460 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 0 0 0 {name=QDUM7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 -30 0 1 {name=lDUM7_20_-30 lab=avss}
C {lab_pin.sym} -540 0 0 0 {name=lDUM7_-20_0 lab=avss}
C {lab_pin.sym} -500 30 0 1 {name=lDUM7_20_30 lab=avss}
C {lab_pin.sym} -500 0 0 1 {name=lDUM7_20_0 lab=avss}
T {dummy} -580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDUM8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=lDUM8_20_-30 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=lDUM8_-20_0 lab=avss}
C {lab_pin.sym} 20 30 0 1 {name=lDUM8_20_30 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=lDUM8_20_0 lab=avss}
T {dummy} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QDUM9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=lDUM9_20_-30 lab=avss}
C {lab_pin.sym} 500 0 0 0 {name=lDUM9_-20_0 lab=avss}
C {lab_pin.sym} 540 30 0 1 {name=lDUM9_20_30 lab=avss}
C {lab_pin.sym} 540 0 0 1 {name=lDUM9_20_0 lab=avss}
T {dummy} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 260 0 0 {name=QDUM10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 230 0 1 {name=lDUM10_20_-30 lab=avss}
C {lab_pin.sym} -540 260 0 0 {name=lDUM10_-20_0 lab=avss}
C {lab_pin.sym} -500 290 0 1 {name=lDUM10_20_30 lab=avss}
C {lab_pin.sym} -500 260 0 1 {name=lDUM10_20_0 lab=avss}
T {dummy} -580 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 260 0 0 {name=QDUM11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 230 0 1 {name=lDUM11_20_-30 lab=avss}
C {lab_pin.sym} 500 260 0 0 {name=lDUM11_-20_0 lab=avss}
C {lab_pin.sym} 540 290 0 1 {name=lDUM11_20_30 lab=avss}
C {lab_pin.sym} 540 260 0 1 {name=lDUM11_20_0 lab=avss}
T {dummy} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 520 0 0 {name=QDUM12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 490 0 1 {name=lDUM12_20_-30 lab=avss}
C {lab_pin.sym} -540 520 0 0 {name=lDUM12_-20_0 lab=avss}
C {lab_pin.sym} -500 550 0 1 {name=lDUM12_20_30 lab=avss}
C {lab_pin.sym} -500 520 0 1 {name=lDUM12_20_0 lab=avss}
T {dummy} -580 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 520 0 0 {name=QDUM13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -240 490 0 1 {name=lDUM13_20_-30 lab=avss}
C {lab_pin.sym} -280 520 0 0 {name=lDUM13_-20_0 lab=avss}
C {lab_pin.sym} -240 550 0 1 {name=lDUM13_20_30 lab=avss}
C {lab_pin.sym} -240 520 0 1 {name=lDUM13_20_0 lab=avss}
T {dummy} -320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QDUM14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 1 {name=lDUM14_20_-30 lab=avss}
C {lab_pin.sym} -20 520 0 0 {name=lDUM14_-20_0 lab=avss}
C {lab_pin.sym} 20 550 0 1 {name=lDUM14_20_30 lab=avss}
C {lab_pin.sym} 20 520 0 1 {name=lDUM14_20_0 lab=avss}
T {dummy} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 520 0 0 {name=QDUM15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 490 0 1 {name=lDUM15_20_-30 lab=avss}
C {lab_pin.sym} 240 520 0 0 {name=lDUM15_-20_0 lab=avss}
C {lab_pin.sym} 280 550 0 1 {name=lDUM15_20_30 lab=avss}
C {lab_pin.sym} 280 520 0 1 {name=lDUM15_20_0 lab=avss}
T {dummy} 200 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 520 0 0 {name=QDUM16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 490 0 1 {name=lDUM16_20_-30 lab=avss}
C {lab_pin.sym} 500 520 0 0 {name=lDUM16_-20_0 lab=avss}
C {lab_pin.sym} 540 550 0 1 {name=lDUM16_20_30 lab=avss}
C {lab_pin.sym} 540 520 0 1 {name=lDUM16_20_0 lab=avss}
T {dummy} 460 565 0 0 0.2 0.2 {}
