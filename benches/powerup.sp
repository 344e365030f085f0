poise-jitter powerup: supplies from zero, IREF at 9.5 uA from a cascoded sink
* ------------------------------------------------------------------------------
* powerup.sp: edges, set-to-CLR margin and reset after power-up
* ------------------------------------------------------------------------------
.include powerup_rig.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/powerup.vvp"]

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref iref floor i(vsink) i(vsink_floor) xdut.xcore.ramp xdut.xcore.rst xdut.xcore.xmirror.start
tran 10p 965n 0 20p uic
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
let isink = i(vsink)
let isink_floor = i(vsink_floor)
let startup = v(xdut.xcore.xmirror.start)
wrdata powerup.dat clk sync clr steer clkout ramp rst vref iref floor isink isink_floor startup
.endc
.end
