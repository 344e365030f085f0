* ------------------------------------------------------------------------------
* clock.sp: slot clock of the whole-circuit benches
* ------------------------------------------------------------------------------
* slot clock from 50 ohm
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_source clk 50

* The bridge into the logic sees a crossing of CLK only at a time point, and an
* edge spanned by one long step moved CLR, so the release, by up to 11 ps. This
* source only puts time points close either side of half the supply on every
* CLK edge, not symmetric about it, since a point exactly on it reads unknown.
vclk_points clk_points 0 pulse(0 1 23.7p 2.4p 2.4p 1.2476n 2.5n)
rclk_points clk_points 0 1k
