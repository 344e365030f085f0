* ------------------------------------------------------------------------------
* clock.sp: slot clock of the whole-circuit benches
* ------------------------------------------------------------------------------
* slot clock from 50 ohm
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
