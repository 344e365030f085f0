poise-jitter powerup record: time to a settled delay from zero supplies
* ------------------------------------------------------------------------------
* powerup_record.sp: two microseconds from power-up at the nominal IREF
* ------------------------------------------------------------------------------
.include powerup_rig.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/powerup_record.vvp"]
.param iref=10u

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref iref i(vsink) xdut.xcore.ramp xdut.xcore.rst
tran 10p 1952n 0 20p uic
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
let isink = i(vsink)
wrdata powerup_record.dat clk sync clr steer clkout ramp rst vref iref isink
.endc
.end
