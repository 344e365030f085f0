* ------------------------------------------------------------------------------
* whole.sp: whole-circuit test rig shared by the benches
* ------------------------------------------------------------------------------
.include ../spice/poise_jitter.sp

* defaults for runs by hand; the sign-off tool sets both
.param vdd=1.2 vddd=1.2

* nominal reference; the recorded range runs set it with --at iref=
.param iref=10u

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* reference current and threshold
iiref iref 0 {iref}
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 2p

* slot clock from 50 ohm, reset released between clock edges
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
vrst rst_n 0 pwl(0 0 5.6n 0 5.65n {vddd})

xdut vdda 0 vddd 0 iref vref clk rst_n sync clkout poise_jitter
cload  clkout 0 100f
