poise-jitter transfer: 16 fixed patterns on the whole circuit
* ------------------------------------------------------------------------------
* transfer.sp: edge delay of every 4-slot pattern
* ------------------------------------------------------------------------------
.include whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/transfer.vvp"]

.control
set wr_singlescale
set wr_vecnames
save clk sync clr steer clkout vref xcore.ramp xcore.rst
tran 10p 412n 0 20p
let ramp = v(xcore.ramp)
let rst = v(xcore.rst)
wrdata transfer.dat clk sync clr steer clkout ramp rst vref
.endc
.end
