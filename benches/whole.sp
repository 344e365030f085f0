* ------------------------------------------------------------------------------
* whole.sp: whole-circuit test rig shared by the benches
* ------------------------------------------------------------------------------
.include ../spice/poise_jitter.sp

* defaults for runs by hand; the sign-off tool sets both
.param vdd=1.2 vddd=1.2

* nominal reference and threshold; the recorded range runs set them with --at
.param iref=10u vref=0.4

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* reference current and threshold
iiref iref 0 {iref}
vvref vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 2p

* slot clock, reset released between clock edges
.include clock.sp
vrst rst_n 0 pwl(0 0 5.6n 0 5.65n {vddd})

xdut vdda 0 vddd 0 iref vref clk rst_n sync clkout poise_jitter
cload  clkout 0 100f
