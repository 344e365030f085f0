v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
pj_mirror.sch  cascoded PMOS bias mirror and I_DC leg
----------------------------------------------------------} -160 -620 0 0 0.4 0.4 {}
C {iopin.sym} -120 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -120 -440 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -120 -400 0 1 {name=p3 lab=IREF}
C {opin.sym} -120 -360 0 0 {name=p4 lab=VBP}
C {opin.sym} -120 -320 0 0 {name=p5 lab=VBC}
C {opin.sym} -120 -280 0 0 {name=p6 lab=IDC}
T {reference branch} 100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=M1
l=2u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -410 180 -430 {lab=VDDA}
C {lab_pin.sym} 180 -430 0 1 {name=l1 sig_type=std_logic lab=VDDA}
N 180 -350 180 -330 {lab=ref_mid}
C {lab_pin.sym} 180 -330 0 1 {name=l2 sig_type=std_logic lab=ref_mid}
N 140 -380 110 -380 {lab=VBP}
C {lab_pin.sym} 110 -380 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 180 -380 210 -380 {lab=VDDA}
C {lab_pin.sym} 210 -380 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {diode: 10 units of 1u/2u,
20 um2 for flicker noise} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M2
l=1u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -230 180 -250 {lab=ref_mid}
C {lab_pin.sym} 180 -250 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
N 180 -170 180 -150 {lab=VBP}
C {lab_pin.sym} 180 -150 0 1 {name=l6 sig_type=std_logic lab=VBP}
N 140 -200 110 -200 {lab=VBC}
C {lab_pin.sym} 110 -200 0 0 {name=l7 sig_type=std_logic lab=VBC}
N 180 -200 210 -200 {lab=VDDA}
C {lab_pin.sym} 210 -200 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {cascode: 10 units of 2u/1u,
low Vov for headroom} 20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 -20 0 0 {name=R1
w=0.5e-6
l=31e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 180 -50 180 -70 {lab=VBP}
C {lab_pin.sym} 180 -70 0 1 {name=l9 sig_type=std_logic lab=VBP}
N 180 10 180 30 {lab=IREF}
C {lab_pin.sym} 180 30 0 1 {name=l10 sig_type=std_logic lab=IREF}
T {16 kohm at 10 uA: VBC sits 0.16 V
below VBP, source V_SD 0.23 V} 40 50 0 0 0.2 0.2 {}
T {I_DC leg} 560 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -380 0 0 {name=M3
l=2u
w=27u
ng=27
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 -410 640 -430 {lab=VDDA}
C {lab_pin.sym} 640 -430 0 1 {name=l11 sig_type=std_logic lab=VDDA}
N 640 -350 640 -330 {lab=out_mid}
C {lab_pin.sym} 640 -330 0 1 {name=l12 sig_type=std_logic lab=out_mid}
N 600 -380 570 -380 {lab=VBP}
C {lab_pin.sym} 570 -380 0 0 {name=l13 sig_type=std_logic lab=VBP}
N 640 -380 670 -380 {lab=VDDA}
C {lab_pin.sym} 670 -380 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {I_DC source: 27 units of 1u/2u} 480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=M4
l=1u
w=54u
ng=27
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 -230 640 -250 {lab=out_mid}
C {lab_pin.sym} 640 -250 0 1 {name=l15 sig_type=std_logic lab=out_mid}
N 640 -170 640 -150 {lab=IDC}
C {lab_pin.sym} 640 -150 0 1 {name=l16 sig_type=std_logic lab=IDC}
N 600 -200 570 -200 {lab=VBC}
C {lab_pin.sym} 570 -200 0 0 {name=l17 sig_type=std_logic lab=VBC}
N 640 -200 670 -200 {lab=VDDA}
C {lab_pin.sym} 670 -200 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {cascode: 27 units of 2u/1u} 480 -130 0 0 0.2 0.2 {}
T {cascode bias filter} 1000 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1080 -380 0 0 {name=R2
w=0.5e-6
l=19e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1080 -410 1080 -430 {lab=IREF}
C {lab_pin.sym} 1080 -430 0 1 {name=l19 sig_type=std_logic lab=IREF}
N 1080 -350 1080 -330 {lab=VBC}
C {lab_pin.sym} 1080 -330 0 1 {name=l20 sig_type=std_logic lab=VBC}
T {10 kohm: with C2 keeps the
IREF pin off the cascode gates} 940 -310 0 0 0.2 0.2 {}
T {decoupling} 1000 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -100 0 0 {name=C1
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
N 1080 -130 1080 -150 {lab=VBP}
C {lab_pin.sym} 1080 -150 0 1 {name=l21 sig_type=std_logic lab=VBP}
N 1080 -70 1080 -50 {lab=VDDA}
C {lab_pin.sym} 1080 -50 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {0.3 pF: kickback from the
switches and comparator tail} 940 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -100 0 0 {name=C2
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
N 1340 -130 1340 -150 {lab=VBC}
C {lab_pin.sym} 1340 -150 0 1 {name=l23 sig_type=std_logic lab=VBC}
N 1340 -70 1340 -50 {lab=VDDA}
C {lab_pin.sym} 1340 -50 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {0.3 pF, as C1} 1200 -30 0 0 0.2 0.2 {}
T {wire loads} 100 160 0 0 0.3 0.3 {}
T {estimated routing, 1 to 3 fF} 100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 180 300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
N 180 270 180 250 {lab=VBP}
C {lab_pin.sym} 180 250 0 1 {name=l25 sig_type=std_logic lab=VBP}
N 180 330 180 350 {lab=VSSA}
C {lab_pin.sym} 180 350 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 360 300 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
N 360 270 360 250 {lab=VBC}
C {lab_pin.sym} 360 250 0 1 {name=l27 sig_type=std_logic lab=VBC}
N 360 330 360 350 {lab=VSSA}
C {lab_pin.sym} 360 350 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 540 300 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
N 540 270 540 250 {lab=IDC}
C {lab_pin.sym} 540 250 0 1 {name=l29 sig_type=std_logic lab=IDC}
N 540 330 540 350 {lab=VSSA}
C {lab_pin.sym} 540 350 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 720 300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
N 720 270 720 250 {lab=IREF}
C {lab_pin.sym} 720 250 0 1 {name=l31 sig_type=std_logic lab=IREF}
N 720 330 720 350 {lab=VSSA}
C {lab_pin.sym} 720 350 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
N 900 270 900 250 {lab=ref_mid}
C {lab_pin.sym} 900 250 0 1 {name=l33 sig_type=std_logic lab=ref_mid}
N 900 330 900 350 {lab=VSSA}
C {lab_pin.sym} 900 350 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1080 300 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
N 1080 270 1080 250 {lab=out_mid}
C {lab_pin.sym} 1080 250 0 1 {name=l35 sig_type=std_logic lab=out_mid}
N 1080 330 1080 350 {lab=VSSA}
C {lab_pin.sym} 1080 350 0 1 {name=l36 sig_type=std_logic lab=VSSA}
