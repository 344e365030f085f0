poise-jitter powerup: supplies ramped from zero, IREF drawn by a transistor sink
* ------------------------------------------------------------------------------
* powerup.sp: time to a settled delay after power-up
* ------------------------------------------------------------------------------
.include ../spice/poise_jitter.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/powerup.vvp"]
.param vdd=1.2 vddd=1.2

* supplies from zero in 100 ns
vvdda vdda 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})

* IREF drawn by an NMOS mirror, as a receiver's reference would draw it
isink_reference 0 sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=20u l=2u ng=2
xsink       iref      sink_gate 0 0 sg13_lv_nmos w=20u l=2u ng=2

* threshold from the bench, up with the supply
vvref rvref_source 0 pwl(0 0 100n 0.4)
rvref rvref_source vref 1k
cvref vref 0 2p

* slot clock from 50 ohm; reset held until the supplies are up
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_source clk 50

* The bridge into the logic sees a crossing of CLK only at a time point, and an
* edge spanned by one long step moved CLR, so the release, by up to 11 ps. This
* source only puts time points close either side of half the supply on every
* CLK edge, not symmetric about it, since a point exactly on it reads unknown.
vclk_points clk_points 0 pulse(0 1 23.7p 2.4p 2.4p 1.2476n 2.5n)
rclk_points clk_points 0 1k
vrst rst_n 0 pwl(0 0 120.6n 0 120.65n {vddd})

xdut vdda 0 vddd 0 iref vref clk rst_n sync clkout poise_jitter
cload  clkout 0 100f

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref iref xdut.xcore.ramp xdut.xcore.rst
tran 10p 1952n 0 20p uic
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
wrdata powerup.dat clk sync clr steer clkout ramp rst vref iref
let sink_margin_mv = 1000 * (@n.xsink.nsg13_lv_nmos[vds] - @n.xsink.nsg13_lv_nmos[vdss])
print sink_margin_mv
.endc
.end
