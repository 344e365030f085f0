poise-jitter mc: patterns 0000 and 1111 on one mismatch sample
* ------------------------------------------------------------------------------
* mc.sp: span and edges under mismatch
* ------------------------------------------------------------------------------
.include whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/mc.vvp"]

* The bridges out of the logic ramp for 50 ps from 2.3 ps after each CLK
* crossing. With this bench's 100 ps steps the solver stepped over a corner of
* such a ramp in some periods, which moved the steered charge and RAMP's crossing
* by up to 0.05 ps a period, so this source puts a time point on both corners of
* every ramp. The other benches take 20 ps steps and wander by about 0.01 ps.
vsteer_points steer_points 0 pulse(0 1 27.3p 50p 50p 1.2p 2.5n)
rsteer_points steer_points 0 1k

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref xdut.xcore.ramp

* The rows judge only the span and the count of edges. A 100 ps maximum step
* cuts a quarter of the run and moves the span by under 1 ps, the delays by
* about 2 ps and the settling step by under 0.001 ps against a 20 ps step.
tran 10p 512n 0 100p
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
wrdata mc.dat clk sync clr steer clkout ramp vref
.endc
.end
