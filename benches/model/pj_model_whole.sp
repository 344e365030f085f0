poise-jitter model: whole circuit on the transfer sweep and pattern 1011
* ------------------------------------------------------------------------------
* pj_model_whole.sp: transistor reference of the model bench
* ------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["./model.vvp"]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref xdut.xcore.ramp
tran 10p 1312n 0 20p
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
wrdata whole.dat clk sync clr steer clkout ramp vref
.endc
