poise-jitter mc: patterns 0000 and 1111 on one mismatch sample
* ------------------------------------------------------------------------------
* mc.sp: span and edges under mismatch
* ------------------------------------------------------------------------------
.include whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/mc.vvp"]

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref xdut.xcore.ramp xdut.xcore.rst
tran 10p 912n 0 20p
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
wrdata mc.dat clk sync clr steer clkout ramp rst vref
.endc
.end
