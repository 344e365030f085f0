poise-jitter sine: 80% tone at 1/64 of the output rate on the whole circuit
* ------------------------------------------------------------------------------
* sine.sp: injected tone, edges and analog power
* ------------------------------------------------------------------------------
.include whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/sine.vvp"]

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref xdut.xcore.ramp xdut.xcore.rst vdda i(vvdda)
tran 10p 1712n 0 20p
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
let panalog = -v(vdda) * i(vvdda)
wrdata sine.dat clk sync clr steer clkout ramp rst vref panalog
.endc
.end
