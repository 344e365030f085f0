poise-jitter headroom: IREF pin, comparator saturation and reset switch resistance
* ------------------------------------------------------------------------------
* headroom.sp: operating-point checks of pj_mirror, pj_comp and pj_ramp
* ------------------------------------------------------------------------------
.param vdd=1.2
vvdda vdda 0 {vdd}

* comparator balanced at VREF
iiref_comp iref_comp 0 10u
xmirror_comp vdda 0 iref_comp vbp_comp vbc_comp idc_comp pj_mirror
vidc_comp    idc_comp 0 0.2
xcomp        vdda 0 vbp_comp inp vref set pj_comp
vinp         inp 0 0.4
vvref        vref 0 0.4

* reset closed, I_DC flowing through it
iiref_reset iref_reset 0 10u
xmirror_reset vdda 0 iref_reset vbp_reset vbc_reset idc_reset pj_mirror
vmeasure      idc_reset ramp 0
xramp         ramp vdda 0 pj_ramp

* One finger of the tail and of the RAMP-side input device, each at the terminal
* voltages of the comparator's own, gives their saturation voltage. Device probes
* inside a drawn cell do not survive extraction, so the bench reads the copies.
etail_gate   tail_gate   0 xcomp.tbias 0 1
etail_drain  tail_drain  0 xcomp.tail  0 1
xtail_finger tail_drain tail_gate vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1
epair_source pair_source 0 xcomp.tail   0 1
epair_drain  pair_drain  0 xcomp.mirror 0 1
xpair_finger pair_drain inp pair_source pair_source sg13_lv_pmos w=8u l=0.25u ng=1

.control
op
let tail_margin_mv = 1000 * (@n.xtail_finger.nsg13_lv_pmos[vds] - @n.xtail_finger.nsg13_lv_pmos[vdss])
let pair_margin_mv = 1000 * (@n.xpair_finger.nsg13_lv_pmos[vds] - @n.xpair_finger.nsg13_lv_pmos[vdss])
let reset_ohm = v(ramp) / i(vmeasure)
let iref_pin_mv = 1000 * v(iref_comp)
print iref_pin_mv tail_margin_mv pair_margin_mv reset_ohm
.endc
.end
