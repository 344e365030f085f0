* ------------------------------------------------------------------------------
* powerup_rig.sp: power-up rig shared by the power-up decks
* ------------------------------------------------------------------------------
.include ../spice/poise_jitter.sp

* defaults for runs by hand; the sign-off tool sets both
.param vdd=1.2 vddd=1.2

* reference of each sink's diode; the record deck sets the nominal 10 uA
.param iref=9.5u

* supplies from zero in 100 ns
vvdda vdda 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})

* Cascoded NMOS mirror sink, as a receiver's reference would draw IREF. The
* resistor lifts the cascode gates 0.11 V above the mirror's gates, so the sink
* holds within 0.4% of its reference from 0.4 V at the pin up at every corner.
.subckt sink_mirror out
isink_reference 0 cascode_gate {iref}
rsink_bias      cascode_gate mirror_gate 12k
xref_cascode    mirror_gate cascode_gate ref_mid 0 sg13_lv_nmos w=20u l=1u ng=2
xref_mirror     ref_mid mirror_gate 0 0 sg13_lv_nmos w=6u l=6u ng=1
xout_cascode    out cascode_gate out_mid 0 sg13_lv_nmos w=20u l=1u ng=2
xout_mirror     out_mid mirror_gate 0 0 sg13_lv_nmos w=6u l=6u ng=1
.ends sink_mirror

* IREF through a meter into its sink
vsink iref sink_drain 0
xsink sink_drain sink_mirror

* reset floor: a second ramp block held in reset, its mirror on an equal sink
vsink_floor   iref_floor sink_floor_drain 0
xsink_floor   sink_floor_drain sink_mirror
xmirror_floor vdda 0 iref_floor vbp_floor vbc_floor floor pj_mirror
xramp_floor   floor vdda 0 pj_ramp

* threshold from the bench, up with the supply
vvref rvref_source 0 pwl(0 0 100n 0.4)
rvref rvref_source vref 1k
cvref vref 0 2p

* slot clock from 50 ohm; reset held until the supplies are up
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_source clk 50

* The bridge into the logic sees a crossing of CLK only at a time point, and an
* edge spanned by one long step moved CLR, so the release, by up to 11 ps. This
* source puts time points 1.3 ps before and 0.3 ps after half the supply on every
* CLK edge, never on it, since a point exactly on it reads unknown. In some
* periods the solver skips the later breakpoint, and its first step after the
* earlier one then lands 0.3 ps after the crossing too, so STEER and CLR leave
* at the same time after CLK in every period.
vclk_points clk_points 0 pulse(0 1 23.7p 1.6p 1.6p 1.2484n 2.5n)
rclk_points clk_points 0 1k
vrst rst_n 0 pwl(0 0 120.6n 0 120.65n {vddd})

xdut vdda 0 vddd 0 iref vref clk rst_n sync clkout poise_jitter
cload  clkout 0 100f
