v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pj_comp.sch: ramp comparator with output inverter
----------------------------------------------------------------} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -160 -260 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 160 -260 0 0 {name=p3 lab=VBP}
C {ipin.sym} 320 -260 0 0 {name=p4 lab=INP}
C {ipin.sym} 480 -260 0 0 {name=p5 lab=INN}
C {opin.sym} 640 -260 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bias_source}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {VBP unit copy, 1 uA} 70 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -110 0 0 {name=RB1
w=0.5e-6
l=11.468e-6
model=rppd
body=VSSA
spiceprefix=X
b=15
m=1}
C {lab_pin.sym} 20 -140 0 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 20 -80 0 1 {name=l91 lab=bias_source}
T {100 kohm, as in the steered unit, 16 segments as drawn} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSSA}
T {1 uA diode} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MB3 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=tbias}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSSA}
T {4 uA to tail diode, with MB3B} 910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MB4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=tbias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=tbias}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDA}
T {tail diode, weak inversion, 4 fingers, with MB4B} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MD1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=tbias}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDDA}
T {tail bias decoupling, with MD2} 70 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MD2 l=8u w=100u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 1660 260 0 0 {name=l97 lab=tbias}
C {lab_pin.sym} 1700 290 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 1700 260 0 1 {name=l99 lab=VDDA}
T {864 um2 with MD1: the reset's kick on tbias stays small, and tbias noise is filtered} 1750 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MT l=0.5u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 400 260 0 0 {name=l22 lab=tbias}
C {lab_pin.sym} 440 290 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 440 260 0 1 {name=l24 lab=VDDA}
T {12x MB4 with MB4B, 96 uA: more gm per unit of copy noise, wide for a low saturation voltage} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M1 l=0.25u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 860 290 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 860 260 0 1 {name=l28 lab=tail}
T {pair, 16 um2 sets RAMP load, short L for gm/I 17 to 21/V} 910 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M2 l=0.25u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 1280 290 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 1280 260 0 1 {name=l32 lab=tail}
T {pair} 1330 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M3 l=0.35u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSSA}
T {wide and short: low Vgs holds M1 near saturation with RAMP reset to 0 V, small gate load} 70 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M4 l=0.35u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l37 lab=sense}
C {lab_pin.sym} 400 520 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 440 550 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 440 520 0 1 {name=l40 lab=VSSA}
T {wide diode, matches M3} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M5 l=0.35u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l41 lab=amp}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=sense}
C {lab_pin.sym} 860 550 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 860 520 0 1 {name=l44 lab=VSSA}
T {1:1 with M4, pulls amp down} 910 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M6 l=0.35u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l45 lab=pgate}
C {lab_pin.sym} 1240 520 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 1280 550 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1280 520 0 1 {name=l48 lab=VSSA}
T {1:1 with M3} 1330 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=pgate}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VDDA}
T {PMOS mirror diode, up to 96 uA} 70 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M8 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 400 780 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 440 810 0 1 {name=l55 lab=amp}
C {lab_pin.sym} 440 780 0 1 {name=l56 lab=VDDA}
T {1:1 with M7, pulls amp up} 490 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 820 780 0 0 {name=l58 lab=amp}
C {lab_pin.sym} 860 810 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 860 780 0 1 {name=l60 lab=VSSA}
T {strong NMOS: trip near 0.5 V, falling with temperature} 910 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1240 780 0 0 {name=l62 lab=amp}
C {lab_pin.sym} 1280 810 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 1280 780 0 1 {name=l64 lab=VDDA}
T {half of M9} 1330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MB3B l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l100 lab=tbias}
C {lab_pin.sym} 820 1040 0 0 {name=l101 lab=nbias}
C {lab_pin.sym} 860 1070 0 1 {name=l102 lab=VSSA}
C {lab_pin.sym} 860 1040 0 1 {name=l103 lab=VSSA}
T {second 4 uA: 8 uA in all} 910 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MB4B l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l104 lab=VDDA}
C {lab_pin.sym} 1240 1040 0 0 {name=l105 lab=tbias}
C {lab_pin.sym} 1280 1070 0 1 {name=l106 lab=tbias}
C {lab_pin.sym} 1280 1040 0 1 {name=l107 lab=VDDA}
T {second half of the tail diode, drawn beside the inverter} 1330 1080 0 0 0.2 0.2 {}
T {Both halves of the pair see diode loads, so no node ahead of amp can saturate. After RAMP is reset the whole tail} -200 1600 0 0 0.25 0.25 {}
T {current reaches amp through M6 to M8 at once, and OUT falls 0.5 to 0.9 ns after RST rises.} -200 1660 0 0 0.25 0.25 {}
T {Keep M3 and M4 wide. A higher diode voltage puts M1 in triode while RAMP is low, and the extra input charge} -200 1720 0 0 0.25 0.25 {}
T {delays the crossing (0.16 ns at ss_hot with 4 um diodes). The pair area is held at 16 um2 for the same reason,} -200 1780 0 0 0.25 0.25 {}
T {and its short L buys transconductance at that area.} -200 1840 0 0 0.25 0.25 {}
T {No offset is built in, but the copies sit at other drain voltages than their diodes, so the comparator trips early,} -200 1900 0 0 0.25 0.25 {}
T {more at hot than at cold. The noise bench probes amp, the only node that carries the whole differential signal.} -200 1960 0 0 0.25 0.25 {}
T {The noise bench reports the larger of two jitter estimates: the static one, and the noise current into amp integrated} -200 2020 0 0 0.25 0.25 {}
T {as charge from the static trip to the inverter's trip, over the node's capacitance times the slew. The jitter is worst} -200 2080 0 0 0.25 0.25 {}
T {at ss_hot and the delay at ss_cold, so amp has no capacitor of its own and M9 outweighs M10: that trip falls with} -200 2140 0 0 0.25 0.25 {}
T {temperature, so the hot decision stays long while the cold one gains. Rerun noise and transfer (IREF 9.5 uA) after any change.} -200 2200 0 0 0.25 0.25 {}
T {With 3 um load fingers M1 was in triode after each reset, and the tail, still recovering at release, coupled a charge} -200 2280 0 0 0.25 0.25 {}
T {onto RAMP that followed the previous edge (5 ps of memory at ss_hot). The short, wide loads and the large MD1 and MD2} -200 2340 0 0 0.25 0.25 {}
T {keep M1 saturated and the tail bias still, so check memory in the transfer bench at every corner after changing them.} -200 2400 0 0 0.25 0.25 {}
