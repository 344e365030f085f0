v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pj_obuf.sch: tapered inverter chain for CLKOUT
----------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -160 -260 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 160 -260 0 0 {name=p3 lab=IN}
C {opin.sym} 320 -260 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {taper 1, light load on Q} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=stage2}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSSA}
T {taper 2.7} 70 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 400 260 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 440 230 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 440 260 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=stage3}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VSSA}
T {taper 2.5} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l21 lab=stage3}
C {lab_pin.sym} 400 520 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 440 490 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 440 520 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN4 l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 780 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 20 810 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l28 lab=VSSA}
T {drives 100 fF} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MP4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 400 780 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 440 750 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 440 780 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l33 lab=stage1}
C {lab_pin.sym} 0 1070 0 1 {name=l34 lab=VSSA}
T {wire} 70 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1040 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l35 lab=stage2}
C {lab_pin.sym} 420 1070 0 1 {name=l36 lab=VSSA}
T {wire} 490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l37 lab=stage3}
C {lab_pin.sym} 0 1330 0 1 {name=l38 lab=VSSA}
T {wire} 70 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 420 1330 0 1 {name=l40 lab=VSSA}
T {wire} 490 1340 0 0 0.2 0.2 {}
