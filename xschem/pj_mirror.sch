v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
pj_mirror.sch  degenerated cascode bias mirror and I_DC leg
----------------------------------------------------------} -160 -780 0 0 0.4 0.4 {}
C {iopin.sym} -120 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -120 -560 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -120 -520 0 1 {name=p3 lab=IREF}
C {opin.sym} -120 -480 0 0 {name=p4 lab=VBP}
C {opin.sym} -120 -440 0 0 {name=p5 lab=VBC}
C {opin.sym} -120 -400 0 0 {name=p6 lab=IDC}
T {reference branch} 100 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 180 -540 0 0 {name=R5
w=1e-6
l=39.1e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 180 -570 180 -590 {lab=VDDA}
C {lab_pin.sym} 180 -590 0 1 {name=l1 sig_type=std_logic lab=VDDA}
N 180 -510 180 -490 {lab=ref_source}
C {lab_pin.sym} 180 -490 0 1 {name=l2 sig_type=std_logic lab=ref_source}
T {10.2 kohm, 0.10 V at 10 uA: sets
I_DC near 27.2 uA with R6} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=M1
l=1u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -410 180 -430 {lab=ref_source}
C {lab_pin.sym} 180 -430 0 1 {name=l3 sig_type=std_logic lab=ref_source}
N 180 -350 180 -330 {lab=ref_mid}
C {lab_pin.sym} 180 -330 0 1 {name=l4 sig_type=std_logic lab=ref_mid}
N 140 -380 110 -380 {lab=VBP}
C {lab_pin.sym} 110 -380 0 0 {name=l5 sig_type=std_logic lab=VBP}
N 180 -380 210 -380 {lab=VDDA}
C {lab_pin.sym} 210 -380 0 1 {name=l6 sig_type=std_logic lab=VDDA}
T {diode: 10 units of 2u/1u,
20 um2, Vov near 0.1 V} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M2
l=1u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -230 180 -250 {lab=ref_mid}
C {lab_pin.sym} 180 -250 0 1 {name=l7 sig_type=std_logic lab=ref_mid}
N 180 -170 180 -150 {lab=VBP}
C {lab_pin.sym} 180 -150 0 1 {name=l8 sig_type=std_logic lab=VBP}
N 140 -200 110 -200 {lab=cascode_bias}
C {lab_pin.sym} 110 -200 0 0 {name=l9 sig_type=std_logic lab=cascode_bias}
N 180 -200 210 -200 {lab=VDDA}
C {lab_pin.sym} 210 -200 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {cascode: 10 units of 2u/1u,
biased as M4} 20 -130 0 0 0.2 0.2 {}
T {pin} 100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 180 100 0 0 {name=R9
w=1e-6
l=7.7e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 180 70 180 50 {lab=VBP}
C {lab_pin.sym} 180 50 0 1 {name=l101 sig_type=std_logic lab=VBP}
N 180 130 180 150 {lab=IREF}
C {lab_pin.sym} 180 150 0 1 {name=l102 sig_type=std_logic lab=IREF}
T {2.0 kohm: joins the pin to VBP,
20 mV at 10 uA; the kit has no
zero-ohm device} 20 170 0 0 0.2 0.2 {}
T {I_DC leg} 560 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 -540 0 0 {name=R6
w=2e-6
l=28.3e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 640 -570 640 -590 {lab=VDDA}
C {lab_pin.sym} 640 -590 0 1 {name=l15 sig_type=std_logic lab=VDDA}
N 640 -510 640 -490 {lab=out_source}
C {lab_pin.sym} 640 -490 0 1 {name=l16 sig_type=std_logic lab=out_source}
T {3.70 kohm, 1/27 of the unit R1
in pj_steer: sets I_AC/I_DC} 480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -380 0 0 {name=M3
l=1u
w=54u
ng=27
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 -410 640 -430 {lab=out_source}
C {lab_pin.sym} 640 -430 0 1 {name=l17 sig_type=std_logic lab=out_source}
N 640 -350 640 -330 {lab=out_mid}
C {lab_pin.sym} 640 -330 0 1 {name=l18 sig_type=std_logic lab=out_mid}
N 600 -380 570 -380 {lab=VBP}
C {lab_pin.sym} 570 -380 0 0 {name=l19 sig_type=std_logic lab=VBP}
N 640 -380 670 -380 {lab=VDDA}
C {lab_pin.sym} 670 -380 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {I_DC source: 27 units of 2u/1u} 480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=M4
l=1u
w=54u
ng=27
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 -230 640 -250 {lab=out_mid}
C {lab_pin.sym} 640 -250 0 1 {name=l21 sig_type=std_logic lab=out_mid}
N 640 -170 640 -150 {lab=IDC}
C {lab_pin.sym} 640 -150 0 1 {name=l22 sig_type=std_logic lab=IDC}
N 600 -200 570 -200 {lab=cascode_bias}
C {lab_pin.sym} 570 -200 0 0 {name=l23 sig_type=std_logic lab=cascode_bias}
N 640 -200 670 -200 {lab=VDDA}
C {lab_pin.sym} 670 -200 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {cascode: 27 units of 2u/1u,
small drain on RAMP} 480 -130 0 0 0.2 0.2 {}
T {bias filters} 1000 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1080 -540 0 0 {name=R3
w=0.5e-6
l=4.75e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1080 -570 1080 -590 {lab=chain_bottom}
C {lab_pin.sym} 1080 -590 0 1 {name=l25 sig_type=std_logic lab=chain_bottom}
N 1080 -510 1080 -490 {lab=cascode_bias}
C {lab_pin.sym} 1080 -490 0 1 {name=l26 sig_type=std_logic lab=cascode_bias}
C {sg13g2_pr/rppd.sym} 1340 -540 0 0 {name=R4
w=0.5e-6
l=4.75e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 1340 -570 1340 -590 {lab=chain_tap}
C {lab_pin.sym} 1340 -590 0 1 {name=l27 sig_type=std_logic lab=chain_tap}
N 1340 -510 1340 -490 {lab=VBC}
C {lab_pin.sym} 1340 -490 0 1 {name=l28 sig_type=std_logic lab=VBC}
T {2.5 kohm each: with C2, C3 keep
the chain's noise off the cascode gates} 940 -470 0 0 0.2 0.2 {}
T {decoupling} 1000 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -240 0 0 {name=C1
model=cap_cmim
w=24.2e-6
l=24.2e-6
m=1
spiceprefix=X}
N 1080 -270 1080 -290 {lab=VBP}
C {lab_pin.sym} 1080 -290 0 1 {name=l29 sig_type=std_logic lab=VBP}
N 1080 -210 1080 -190 {lab=VDDA}
C {lab_pin.sym} 1080 -190 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1340 -240 0 0 {name=C2
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
N 1340 -270 1340 -290 {lab=VBC}
C {lab_pin.sym} 1340 -290 0 1 {name=l31 sig_type=std_logic lab=VBC}
N 1340 -210 1340 -190 {lab=VDDA}
C {lab_pin.sym} 1340 -190 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1600 -240 0 0 {name=C3
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
N 1600 -270 1600 -290 {lab=cascode_bias}
C {lab_pin.sym} 1600 -290 0 1 {name=l33 sig_type=std_logic lab=cascode_bias}
N 1600 -210 1600 -190 {lab=VDDA}
C {lab_pin.sym} 1600 -190 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {C2, C3 0.3 pF each: kickback from
the switches and comparator tail.
C1 0.9 pF: with M5, 5.4 pF on VBP
set its noise band and settling.} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -40 0 0 {name=M5
l=2u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1080 -70 1080 -90 {lab=VDDA}
C {lab_pin.sym} 1080 -90 0 1 {name=l35 sig_type=std_logic lab=VDDA}
N 1080 -10 1080 10 {lab=VDDA}
C {lab_pin.sym} 1080 10 0 1 {name=l36 sig_type=std_logic lab=VDDA}
N 1040 -40 1010 -40 {lab=VBP}
C {lab_pin.sym} 1010 -40 0 0 {name=l37 sig_type=std_logic lab=VBP}
N 1080 -40 1110 -40 {lab=VDDA}
C {lab_pin.sym} 1110 -40 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {MOS decoupling, 4.5 pF: the diode's
noise on VBP is filtered near 2 MHz.
Short 2 um fingers keep the channel
noise of M5 itself off VBP.} 940 30 0 0 0.2 0.2 {}
T {wire loads} 100 460 0 0 0.3 0.3 {}
T {estimated routing, 1 to 3 fF} 100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 180 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
N 180 570 180 550 {lab=VBP}
C {lab_pin.sym} 180 550 0 1 {name=l39 sig_type=std_logic lab=VBP}
N 180 630 180 650 {lab=VSSA}
C {lab_pin.sym} 180 650 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 360 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
N 360 570 360 550 {lab=VBC}
C {lab_pin.sym} 360 550 0 1 {name=l41 sig_type=std_logic lab=VBC}
N 360 630 360 650 {lab=VSSA}
C {lab_pin.sym} 360 650 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 540 600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
N 540 570 540 550 {lab=IDC}
C {lab_pin.sym} 540 550 0 1 {name=l43 sig_type=std_logic lab=IDC}
N 540 630 540 650 {lab=VSSA}
C {lab_pin.sym} 540 650 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
N 720 570 720 550 {lab=IREF}
C {lab_pin.sym} 720 550 0 1 {name=l45 sig_type=std_logic lab=IREF}
N 720 630 720 650 {lab=VSSA}
C {lab_pin.sym} 720 650 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
N 900 570 900 550 {lab=ref_mid}
C {lab_pin.sym} 900 550 0 1 {name=l47 sig_type=std_logic lab=ref_mid}
N 900 630 900 650 {lab=VSSA}
C {lab_pin.sym} 900 650 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1080 600 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
N 1080 570 1080 550 {lab=out_mid}
C {lab_pin.sym} 1080 550 0 1 {name=l49 sig_type=std_logic lab=out_mid}
N 1080 630 1080 650 {lab=VSSA}
C {lab_pin.sym} 1080 650 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
N 1260 570 1260 550 {lab=cascode_bias}
C {lab_pin.sym} 1260 550 0 1 {name=l51 sig_type=std_logic lab=cascode_bias}
N 1260 630 1260 650 {lab=VSSA}
C {lab_pin.sym} 1260 650 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1440 600 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
N 1440 570 1440 550 {lab=chain_tap}
C {lab_pin.sym} 1440 550 0 1 {name=l53 sig_type=std_logic lab=chain_tap}
N 1440 630 1440 650 {lab=VSSA}
C {lab_pin.sym} 1440 650 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1620 600 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
N 1620 570 1620 550 {lab=ref_source}
C {lab_pin.sym} 1620 550 0 1 {name=l55 sig_type=std_logic lab=ref_source}
N 1620 630 1620 650 {lab=VSSA}
C {lab_pin.sym} 1620 650 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
N 1800 570 1800 550 {lab=out_source}
C {lab_pin.sym} 1800 550 0 1 {name=l57 sig_type=std_logic lab=out_source}
N 1800 630 1800 650 {lab=VSSA}
C {lab_pin.sym} 1800 650 0 1 {name=l58 sig_type=std_logic lab=VSSA}
T {cascode bias} 100 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 180 1140 0 0 {name=R7
w=1e-6
l=19.55e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 180 1110 180 1090 {lab=VDDA}
C {lab_pin.sym} 180 1090 0 1 {name=l103 sig_type=std_logic lab=VDDA}
N 180 1170 180 1190 {lab=copy_source}
C {lab_pin.sym} 180 1190 0 1 {name=l104 sig_type=std_logic lab=copy_source}
T {5.1 kohm: degenerated as the
reference, 20 uA. The chain runs at
20 uA so that it settles in a few
periods after a kick} 20 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1320 0 0 {name=M6
l=1u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 1290 180 1270 {lab=copy_source}
C {lab_pin.sym} 180 1270 0 1 {name=l105 sig_type=std_logic lab=copy_source}
N 180 1350 180 1370 {lab=copy_drain}
C {lab_pin.sym} 180 1370 0 1 {name=l106 sig_type=std_logic lab=copy_drain}
N 140 1320 110 1320 {lab=VBP}
C {lab_pin.sym} 110 1320 0 0 {name=l107 sig_type=std_logic lab=VBP}
N 180 1320 210 1320 {lab=VDDA}
C {lab_pin.sym} 210 1320 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {copy: 20 units of 2u/1u} 20 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1500 0 0 {name=M8
l=8u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 1470 180 1450 {lab=copy_drain}
C {lab_pin.sym} 180 1450 0 1 {name=l109 sig_type=std_logic lab=copy_drain}
N 180 1530 180 1550 {lab=VSSA}
C {lab_pin.sym} 180 1550 0 1 {name=l110 sig_type=std_logic lab=VSSA}
N 140 1500 110 1500 {lab=copy_drain}
C {lab_pin.sym} 110 1500 0 0 {name=l111 sig_type=std_logic lab=copy_drain}
N 180 1500 210 1500 {lab=VSSA}
C {lab_pin.sym} 210 1500 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {NMOS diode, 4 x 8u/8u: Vdsat of
0.15 to 0.25 V leaves M10
saturated at every corner, and
64 um2 keeps its flicker noise
off the cascode gates} 20 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1140 0 0 {name=R8
w=1e-6
l=19.55e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 640 1110 640 1090 {lab=VDDA}
C {lab_pin.sym} 640 1090 0 1 {name=l113 sig_type=std_logic lab=VDDA}
N 640 1170 640 1190 {lab=replica_source}
C {lab_pin.sym} 640 1190 0 1 {name=l114 sig_type=std_logic lab=replica_source}
T {5.1 kohm, as R7} 480 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1320 0 0 {name=M9
l=1u
w=40u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 1290 640 1270 {lab=replica_source}
C {lab_pin.sym} 640 1270 0 1 {name=l115 sig_type=std_logic lab=replica_source}
N 640 1350 640 1370 {lab=replica}
C {lab_pin.sym} 640 1370 0 1 {name=l116 sig_type=std_logic lab=replica}
N 600 1320 570 1320 {lab=replica}
C {lab_pin.sym} 570 1320 0 0 {name=l117 sig_type=std_logic lab=replica}
N 640 1320 670 1320 {lab=VDDA}
C {lab_pin.sym} 670 1320 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {replica diode: 20 units of 2u/1u
at the reference's density, so
it sits at VBP and follows the
supply and the corner} 480 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1520 0 0 {name=R1
w=0.5e-6
l=14.75e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 640 1490 640 1470 {lab=replica}
C {lab_pin.sym} 640 1470 0 1 {name=l119 sig_type=std_logic lab=replica}
N 640 1550 640 1570 {lab=chain_tap}
C {lab_pin.sym} 640 1570 0 1 {name=l120 sig_type=std_logic lab=chain_tap}
T {7.7 kohm: VBC 0.15 V below VBP
for the steered cascode} 480 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1720 0 0 {name=R2
w=0.5e-6
l=9e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 640 1690 640 1670 {lab=chain_tap}
C {lab_pin.sym} 640 1670 0 1 {name=l121 sig_type=std_logic lab=chain_tap}
N 640 1750 640 1770 {lab=chain_bottom}
C {lab_pin.sym} 640 1770 0 1 {name=l122 sig_type=std_logic lab=chain_bottom}
T {4.7 kohm: cascode_bias another
0.09 V down, so M1 and M3 keep
margin in saturation} 480 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1900 0 0 {name=M10
l=8u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 1870 640 1850 {lab=chain_bottom}
C {lab_pin.sym} 640 1850 0 1 {name=l123 sig_type=std_logic lab=chain_bottom}
N 640 1930 640 1950 {lab=VSSA}
C {lab_pin.sym} 640 1950 0 1 {name=l124 sig_type=std_logic lab=VSSA}
N 600 1900 570 1900 {lab=copy_drain}
C {lab_pin.sym} 570 1900 0 0 {name=l125 sig_type=std_logic lab=copy_drain}
N 640 1900 670 1900 {lab=VSSA}
C {lab_pin.sym} 670 1900 0 1 {name=l126 sig_type=std_logic lab=VSSA}
T {sink: copy of M8, 20 uA; VBP
carries none of this noise} 480 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
N 1000 1170 1000 1150 {lab=copy_source}
C {lab_pin.sym} 1000 1150 0 1 {name=l127 sig_type=std_logic lab=copy_source}
N 1000 1230 1000 1250 {lab=VSSA}
C {lab_pin.sym} 1000 1250 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1180 1200 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
N 1180 1170 1180 1150 {lab=copy_drain}
C {lab_pin.sym} 1180 1150 0 1 {name=l129 sig_type=std_logic lab=copy_drain}
N 1180 1230 1180 1250 {lab=VSSA}
C {lab_pin.sym} 1180 1250 0 1 {name=l130 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1360 1200 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
N 1360 1170 1360 1150 {lab=replica_source}
C {lab_pin.sym} 1360 1150 0 1 {name=l131 sig_type=std_logic lab=replica_source}
N 1360 1230 1360 1250 {lab=VSSA}
C {lab_pin.sym} 1360 1250 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1540 1200 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
N 1540 1170 1540 1150 {lab=replica}
C {lab_pin.sym} 1540 1150 0 1 {name=l133 sig_type=std_logic lab=replica}
N 1540 1230 1540 1250 {lab=VSSA}
C {lab_pin.sym} 1540 1250 0 1 {name=l134 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1720 1200 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
N 1720 1170 1720 1150 {lab=chain_bottom}
C {lab_pin.sym} 1720 1150 0 1 {name=l135 sig_type=std_logic lab=chain_bottom}
N 1720 1230 1720 1250 {lab=VSSA}
C {lab_pin.sym} 1720 1250 0 1 {name=l136 sig_type=std_logic lab=VSSA}
T {estimated routing of the bias legs, 1 fF} 1000 1300 0 0 0.2 0.2 {}
T {start-up} 100 2060 0 0 0.3 0.3 {}
T {Held at power-up, released once the copy
carries about 1.6 times its current, then
latched off: VBP and the cascode chain start
below their settled values, so I_DC and the
comparator tail reach theirs from above.} 400 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 2260 0 0 {name=RS1
w=0.5e-6
l=140e-6
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1}
N 180 2230 180 2210 {lab=VDDA}
C {lab_pin.sym} 180 2210 0 1 {name=l301 sig_type=std_logic lab=VDDA}
N 180 2290 180 2310 {lab=start_top}
C {lab_pin.sym} 180 2310 0 1 {name=l302 sig_type=std_logic lab=start_top}
T {73 kohm: the release
threshold, about 8 uA} 20 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2440 0 0 {name=MS5
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 2410 180 2390 {lab=start_top}
C {lab_pin.sym} 180 2390 0 1 {name=l303 sig_type=std_logic lab=start_top}
N 180 2470 180 2490 {lab=start}
C {lab_pin.sym} 180 2490 0 1 {name=l304 sig_type=std_logic lab=start}
N 140 2440 110 2440 {lab=run}
C {lab_pin.sym} 110 2440 0 0 {name=l305 sig_type=std_logic lab=run}
N 180 2440 210 2440 {lab=VDDA}
C {lab_pin.sym} 210 2440 0 1 {name=l306 sig_type=std_logic lab=VDDA}
T {cuts RS1 once released,
no static current} 20 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2260 0 0 {name=MS2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 2230 580 2210 {lab=start}
C {lab_pin.sym} 580 2210 0 1 {name=l307 sig_type=std_logic lab=start}
N 580 2290 580 2310 {lab=VSSA}
C {lab_pin.sym} 580 2310 0 1 {name=l308 sig_type=std_logic lab=VSSA}
N 540 2260 510 2260 {lab=copy_drain}
C {lab_pin.sym} 510 2260 0 0 {name=l309 sig_type=std_logic lab=copy_drain}
N 580 2260 610 2260 {lab=VSSA}
C {lab_pin.sym} 610 2260 0 1 {name=l310 sig_type=std_logic lab=VSSA}
T {senses the copy: a quarter
of M8's current at one gate} 480 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2440 0 0 {name=MS4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 2410 580 2390 {lab=start}
C {lab_pin.sym} 580 2390 0 1 {name=l311 sig_type=std_logic lab=start}
N 580 2470 580 2490 {lab=VSSA}
C {lab_pin.sym} 580 2490 0 1 {name=l312 sig_type=std_logic lab=VSSA}
N 540 2440 510 2440 {lab=run}
C {lab_pin.sym} 510 2440 0 0 {name=l313 sig_type=std_logic lab=run}
N 580 2440 610 2440 {lab=VSSA}
C {lab_pin.sym} 610 2440 0 1 {name=l314 sig_type=std_logic lab=VSSA}
T {holds start low once
released; weak, so RS1
wins at power-up} 480 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2260 0 0 {name=MS6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 2230 980 2210 {lab=VDDA}
C {lab_pin.sym} 980 2210 0 1 {name=l315 sig_type=std_logic lab=VDDA}
N 980 2290 980 2310 {lab=run}
C {lab_pin.sym} 980 2310 0 1 {name=l316 sig_type=std_logic lab=run}
N 940 2260 910 2260 {lab=start}
C {lab_pin.sym} 910 2260 0 0 {name=l317 sig_type=std_logic lab=start}
N 980 2260 1010 2260 {lab=VDDA}
C {lab_pin.sym} 1010 2260 0 1 {name=l318 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2440 0 0 {name=MS7
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 2410 980 2390 {lab=run}
C {lab_pin.sym} 980 2390 0 1 {name=l319 sig_type=std_logic lab=run}
N 980 2470 980 2490 {lab=VSSA}
C {lab_pin.sym} 980 2490 0 1 {name=l320 sig_type=std_logic lab=VSSA}
N 940 2440 910 2440 {lab=start}
C {lab_pin.sym} 910 2440 0 0 {name=l321 sig_type=std_logic lab=start}
N 980 2440 1010 2440 {lab=VSSA}
C {lab_pin.sym} 1010 2440 0 1 {name=l322 sig_type=std_logic lab=VSSA}
T {inverter: start to run} 880 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2260 0 0 {name=MS1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1380 2230 1380 2210 {lab=VBP}
C {lab_pin.sym} 1380 2210 0 1 {name=l323 sig_type=std_logic lab=VBP}
N 1380 2290 1380 2310 {lab=VSSA}
C {lab_pin.sym} 1380 2310 0 1 {name=l324 sig_type=std_logic lab=VSSA}
N 1340 2260 1310 2260 {lab=start}
C {lab_pin.sym} 1310 2260 0 0 {name=l325 sig_type=std_logic lab=start}
N 1380 2260 1410 2260 {lab=VSSA}
C {lab_pin.sym} 1410 2260 0 1 {name=l326 sig_type=std_logic lab=VSSA}
T {pulls VBP down while
held; L = 1 um keeps its
leakage off VBP when off} 1280 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2440 0 0 {name=MS3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1380 2410 1380 2390 {lab=chain_bottom}
C {lab_pin.sym} 1380 2390 0 1 {name=l327 sig_type=std_logic lab=chain_bottom}
N 1380 2470 1380 2490 {lab=VSSA}
C {lab_pin.sym} 1380 2490 0 1 {name=l328 sig_type=std_logic lab=VSSA}
N 1340 2440 1310 2440 {lab=start}
C {lab_pin.sym} 1310 2440 0 0 {name=l329 sig_type=std_logic lab=start}
N 1380 2440 1410 2440 {lab=VSSA}
C {lab_pin.sym} 1410 2440 0 1 {name=l330 sig_type=std_logic lab=VSSA}
T {pulls the cascode chain
down with VBP, so the
reference cascode conducts
at release} 1280 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2260 0 0 {name=MS8
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 2230 1780 2210 {lab=VDDA}
C {lab_pin.sym} 1780 2210 0 1 {name=l331 sig_type=std_logic lab=VDDA}
N 1780 2290 1780 2310 {lab=VDDA}
C {lab_pin.sym} 1780 2310 0 1 {name=l332 sig_type=std_logic lab=VDDA}
N 1740 2260 1710 2260 {lab=start}
C {lab_pin.sym} 1710 2260 0 0 {name=l333 sig_type=std_logic lab=start}
N 1780 2260 1810 2260 {lab=VDDA}
C {lab_pin.sym} 1810 2260 0 1 {name=l334 sig_type=std_logic lab=VDDA}
T {start follows VDDA
at power-up} 1680 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2440 0 0 {name=MS9
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 2410 1780 2390 {lab=VSSA}
C {lab_pin.sym} 1780 2390 0 1 {name=l335 sig_type=std_logic lab=VSSA}
N 1780 2470 1780 2490 {lab=VSSA}
C {lab_pin.sym} 1780 2490 0 1 {name=l336 sig_type=std_logic lab=VSSA}
N 1740 2440 1710 2440 {lab=run}
C {lab_pin.sym} 1710 2440 0 0 {name=l337 sig_type=std_logic lab=run}
N 1780 2440 1810 2440 {lab=VSSA}
C {lab_pin.sym} 1810 2440 0 1 {name=l338 sig_type=std_logic lab=VSSA}
T {run held low
at power-up} 1680 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 2260 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
N 2160 2230 2160 2210 {lab=start}
C {lab_pin.sym} 2160 2210 0 1 {name=l339 sig_type=std_logic lab=start}
N 2160 2290 2160 2310 {lab=VSSA}
C {lab_pin.sym} 2160 2310 0 1 {name=l340 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2340 2260 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
N 2340 2230 2340 2210 {lab=run}
C {lab_pin.sym} 2340 2210 0 1 {name=l341 sig_type=std_logic lab=run}
N 2340 2290 2340 2310 {lab=VSSA}
C {lab_pin.sym} 2340 2310 0 1 {name=l342 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2520 2260 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
N 2520 2230 2520 2210 {lab=start_top}
C {lab_pin.sym} 2520 2210 0 1 {name=l343 sig_type=std_logic lab=start_top}
N 2520 2290 2520 2310 {lab=VSSA}
C {lab_pin.sym} 2520 2310 0 1 {name=l344 sig_type=std_logic lab=VSSA}
T {estimated routing of the start-up, 1 fF} 2160 2360 0 0 0.2 0.2 {}
