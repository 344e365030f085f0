v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
pj_steer.sch  steered unit current cell
----------------------------------------------------------} -160 -900 0 0 0.4 0.4 {}
T {degeneration} 100 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 180 -640 0 0 {name=R1
w=0.5e-6
l=18.785e-6
model=rppd
body=VSSA
spiceprefix=X
b=9
m=1}
N 180 -670 180 -690 {lab=VDDA}
C {lab_pin.sym} 180 -690 0 1 {name=l65 sig_type=std_logic lab=VDDA}
N 180 -610 180 -590 {lab=unit_source}
C {lab_pin.sym} 180 -590 0 1 {name=l66 sig_type=std_logic lab=unit_source}
T {100 kohm, 0.10 V at 1 uA, 27 times
R6 of pj_mirror. It cuts the unit's
thermal noise and its V_T mismatch.
Folded in 10 segments (l, b as drawn).} 240 -660 0 0 0.2 0.2 {}
C {iopin.sym} -120 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -120 -440 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -120 -400 0 1 {name=p3 lab=VBP}
C {ipin.sym} -120 -360 0 1 {name=p4 lab=VBC}
C {ipin.sym} -120 -320 0 1 {name=p5 lab=STEER}
C {opin.sym} -120 -280 0 0 {name=p6 lab=RAMP}
T {unit source} 100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -410 180 -430 {lab=unit_source}
C {lab_pin.sym} 180 -430 0 1 {name=l1 sig_type=std_logic lab=unit_source}
N 180 -350 180 -330 {lab=mid}
C {lab_pin.sym} 180 -330 0 1 {name=l2 sig_type=std_logic lab=mid}
N 140 -380 110 -380 {lab=VBP}
C {lab_pin.sym} 110 -380 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 180 -380 210 -380 {lab=VDDA}
C {lab_pin.sym} 210 -380 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {unit: 2u/1u, 2 um2, Vov near 0.1 V,
same as the mirror unit} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -230 180 -250 {lab=mid}
C {lab_pin.sym} 180 -250 0 1 {name=l5 sig_type=std_logic lab=mid}
N 180 -170 180 -150 {lab=common}
C {lab_pin.sym} 180 -150 0 1 {name=l6 sig_type=std_logic lab=common}
N 140 -200 110 -200 {lab=VBC}
C {lab_pin.sym} 110 -200 0 0 {name=l7 sig_type=std_logic lab=VBC}
N 180 -200 210 -200 {lab=VDDA}
C {lab_pin.sym} 210 -200 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {cascode: 2u/0.5u for a low V_SD.
A wider cascode loads the common node
and doubled the charge per run.} 20 -130 0 0 0.2 0.2 {}
T {switch pair} 520 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=M3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -410 580 -430 {lab=common}
C {lab_pin.sym} 580 -430 0 1 {name=l9 sig_type=std_logic lab=common}
N 580 -350 580 -330 {lab=RAMP}
C {lab_pin.sym} 580 -330 0 1 {name=l10 sig_type=std_logic lab=RAMP}
N 540 -380 510 -380 {lab=gate_ramp}
C {lab_pin.sym} 510 -380 0 0 {name=l11 sig_type=std_logic lab=gate_ramp}
N 580 -380 610 -380 {lab=VDDA}
C {lab_pin.sym} 610 -380 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {W/L 1 holds the common node at
0.53 to 0.64 V over corners. The small
gate keeps the charge per run low.} 420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -380 0 0 {name=M4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 -410 860 -430 {lab=common}
C {lab_pin.sym} 860 -430 0 1 {name=l13 sig_type=std_logic lab=common}
N 860 -350 860 -330 {lab=dump}
C {lab_pin.sym} 860 -330 0 1 {name=l14 sig_type=std_logic lab=dump}
N 820 -380 790 -380 {lab=gate_dump}
C {lab_pin.sym} 790 -380 0 0 {name=l15 sig_type=std_logic lab=gate_dump}
N 860 -380 890 -380 {lab=VDDA}
C {lab_pin.sym} 890 -380 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {matches M3} 700 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=M5
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 -190 860 -210 {lab=dump}
C {lab_pin.sym} 860 -210 0 1 {name=l17 sig_type=std_logic lab=dump}
N 860 -130 860 -110 {lab=VSSA}
C {lab_pin.sym} 860 -110 0 1 {name=l18 sig_type=std_logic lab=VSSA}
N 820 -160 790 -160 {lab=dump}
C {lab_pin.sym} 790 -160 0 0 {name=l19 sig_type=std_logic lab=dump}
N 860 -160 890 -160 {lab=VSSA}
C {lab_pin.sym} 890 -160 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {dummy: 1 uA holds the dump
node at 0.11 to 0.32 V} 700 -90 0 0 0.2 0.2 {}
T {complementary driver} 100 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 130 180 110 {lab=VDDA}
C {lab_pin.sym} 180 110 0 1 {name=l21 sig_type=std_logic lab=VDDA}
N 180 190 180 210 {lab=steer_bar}
C {lab_pin.sym} 180 210 0 1 {name=l22 sig_type=std_logic lab=steer_bar}
N 140 160 110 160 {lab=STEER}
C {lab_pin.sym} 110 160 0 0 {name=l23 sig_type=std_logic lab=STEER}
N 180 160 210 160 {lab=VDDA}
C {lab_pin.sym} 210 160 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 300 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 270 180 250 {lab=steer_bar}
C {lab_pin.sym} 180 250 0 1 {name=l25 sig_type=std_logic lab=steer_bar}
N 180 330 180 350 {lab=VSSA}
C {lab_pin.sym} 180 350 0 1 {name=l26 sig_type=std_logic lab=VSSA}
N 140 300 110 300 {lab=STEER}
C {lab_pin.sym} 110 300 0 0 {name=l27 sig_type=std_logic lab=STEER}
N 180 300 210 300 {lab=VSSA}
C {lab_pin.sym} 210 300 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {M6, M7: minimum inverter,
PMOS twice NMOS} 20 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 130 460 110 {lab=STEER}
C {lab_pin.sym} 460 110 0 1 {name=l29 sig_type=std_logic lab=STEER}
N 460 190 460 210 {lab=steer_pass}
C {lab_pin.sym} 460 210 0 1 {name=l30 sig_type=std_logic lab=steer_pass}
N 420 160 390 160 {lab=VSSA}
C {lab_pin.sym} 390 160 0 0 {name=l31 sig_type=std_logic lab=VSSA}
N 460 160 490 160 {lab=VDDA}
C {lab_pin.sym} 490 160 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 270 460 250 {lab=steer_pass}
C {lab_pin.sym} 460 250 0 1 {name=l33 sig_type=std_logic lab=steer_pass}
N 460 330 460 350 {lab=STEER}
C {lab_pin.sym} 460 350 0 1 {name=l34 sig_type=std_logic lab=STEER}
N 420 300 390 300 {lab=VDDA}
C {lab_pin.sym} 390 300 0 0 {name=l35 sig_type=std_logic lab=VDDA}
N 460 300 490 300 {lab=VSSA}
C {lab_pin.sym} 490 300 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {M8, M9: always-on pass gate
sized like M6, M7 to match
their delay} 300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 130 740 110 {lab=VDDA}
C {lab_pin.sym} 740 110 0 1 {name=l37 sig_type=std_logic lab=VDDA}
N 740 190 740 210 {lab=gate_ramp}
C {lab_pin.sym} 740 210 0 1 {name=l38 sig_type=std_logic lab=gate_ramp}
N 700 160 670 160 {lab=steer_pass}
C {lab_pin.sym} 670 160 0 0 {name=l39 sig_type=std_logic lab=steer_pass}
N 740 160 770 160 {lab=VDDA}
C {lab_pin.sym} 770 160 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 270 740 250 {lab=gate_ramp}
C {lab_pin.sym} 740 250 0 1 {name=l41 sig_type=std_logic lab=gate_ramp}
N 740 330 740 350 {lab=VSSA}
C {lab_pin.sym} 740 350 0 1 {name=l42 sig_type=std_logic lab=VSSA}
N 700 300 670 300 {lab=steer_pass}
C {lab_pin.sym} 670 300 0 0 {name=l43 sig_type=std_logic lab=steer_pass}
N 740 300 770 300 {lab=VSSA}
C {lab_pin.sym} 770 300 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {M10, M11: minimum inverter,
only M3 to drive} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 130 1020 110 {lab=VDDA}
C {lab_pin.sym} 1020 110 0 1 {name=l45 sig_type=std_logic lab=VDDA}
N 1020 190 1020 210 {lab=gate_dump}
C {lab_pin.sym} 1020 210 0 1 {name=l46 sig_type=std_logic lab=gate_dump}
N 980 160 950 160 {lab=steer_bar}
C {lab_pin.sym} 950 160 0 0 {name=l47 sig_type=std_logic lab=steer_bar}
N 1020 160 1050 160 {lab=VDDA}
C {lab_pin.sym} 1050 160 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 270 1020 250 {lab=gate_dump}
C {lab_pin.sym} 1020 250 0 1 {name=l49 sig_type=std_logic lab=gate_dump}
N 1020 330 1020 350 {lab=VSSA}
C {lab_pin.sym} 1020 350 0 1 {name=l50 sig_type=std_logic lab=VSSA}
N 980 300 950 300 {lab=steer_bar}
C {lab_pin.sym} 950 300 0 0 {name=l51 sig_type=std_logic lab=steer_bar}
N 1020 300 1050 300 {lab=VSSA}
C {lab_pin.sym} 1050 300 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {M12, M13: same as M10, M11
for equal edges} 860 370 0 0 0.2 0.2 {}
