v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pj_latch.sch: reset-dominant NOR set-reset latch
----------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -160 -260 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 160 -260 0 0 {name=p3 lab=S}
C {ipin.sym} 320 -260 0 0 {name=p4 lab=R}
C {opin.sym} 480 -260 0 0 {name=p5 lab=Q}
C {opin.sym} 640 -260 0 0 {name=p6 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=qpull}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=R}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {Q pull-up, drives switch gate} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=qpull}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDDA}
T {Q pull-up} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=R}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSSA}
T {clear, sized to win over S} 910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSSA}
T {hold} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=qbpull}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=S}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDDA}
T {QB pull-up} 70 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l21 lab=QB}
C {lab_pin.sym} 400 260 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=qbpull}
C {lab_pin.sym} 440 260 0 1 {name=l24 lab=VDDA}
T {QB pull-up} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=S}
C {lab_pin.sym} 860 290 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 860 260 0 1 {name=l28 lab=VSSA}
T {set, fast on slow S} 910 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 1280 290 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1280 260 0 1 {name=l32 lab=VSSA}
T {hold} 1330 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l33 lab=Q}
C {lab_pin.sym} 0 550 0 1 {name=l34 lab=VSSA}
T {wire to switch and buffer} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l35 lab=QB}
C {lab_pin.sym} 420 550 0 1 {name=l36 lab=VSSA}
T {wire} 490 560 0 0 0.2 0.2 {}
