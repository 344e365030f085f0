poise-jitter headroom: comparator saturation and reset switch resistance
* ------------------------------------------------------------------------------
* headroom.sp: operating-point checks of pj_comp and pj_ramp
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

.control
op
let tail_margin_mv = 1000 * (@n.xcomp.xmt.nsg13_lv_pmos[vds] - @n.xcomp.xmt.nsg13_lv_pmos[vdss])
* The INN device drives the high-impedance node, which sits near a rail at any fixed input.
let pair_margin_mv = 1000 * (@n.xcomp.xm1.nsg13_lv_pmos[vds] - @n.xcomp.xm1.nsg13_lv_pmos[vdss])
let reset_ohm = v(ramp) / i(vmeasure)
print tail_margin_mv pair_margin_mv reset_ohm
.endc
.end
