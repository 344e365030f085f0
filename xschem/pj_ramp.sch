v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pj_ramp.sch: ramp capacitor and reset switch
----------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -160 -260 0 0 {name=p1 lab=RAMP}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=RST}
C {iopin.sym} 160 -260 0 0 {name=p3 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=24.04e-6 l=24.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RAMP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSSA}
T {0.87 pF, RAMP totals 1.00 pF at tt} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l3 lab=RAMP}
C {lab_pin.sym} 400 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=VSSA}
T {Ron 59 ohm at ss_hot, leaks 77 nA at ff_hot} 490 40 0 0 0.2 0.2 {}
