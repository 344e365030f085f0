poise-jitter mc: patterns 0000 and 1111 on one mismatch sample
* ------------------------------------------------------------------------------
* mc.sp: span and edges under mismatch
* ------------------------------------------------------------------------------
.include whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/mc.vvp"]

.control
set wr_singlescale
set wr_vecnames
save clk sync clr steer clkout vref xcore.ramp xcore.rst
tran 10p 912n 0 20p
let ramp = v(xcore.ramp)
let rst = v(xcore.rst)
wrdata mc.dat clk sync clr steer clkout ramp rst vref
.endc
.end
