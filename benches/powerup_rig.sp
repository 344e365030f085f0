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

* IREF drawn by a cascoded NMOS sink
.include iref_sink.sp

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

* slot clock, reset held until the supplies are up
.include clock.sp
vrst rst_n 0 pwl(0 0 120.6n 0 120.65n {vddd})

xdut vdda 0 vddd 0 iref vref clk rst_n sync clkout poise_jitter
cload  clkout 0 100f
