poise-jitter supply step: output delay after a step of VDDA with a loaded IREF pin
* ------------------------------------------------------------------------------
* supplystep.sp: VDDA stepped up and back with capacitance on IREF
* ------------------------------------------------------------------------------
.include ../spice/poise_jitter.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/supplystep.vvp"]

* defaults for runs by hand; the sign-off tool sets both
.param vdd=1.2 vddd=1.2

* nominal reference, pad capacitance on the IREF pin, and the step of VDDA
.param iref=10u cpin=0.5p step=24m

* VDDA steps up at 900 ns and back at 2400 ns, each over 2 ns
vvdda vdda 0 pwl(0 {vdd} 900n {vdd} 902n {vdd+step} 2400n {vdd+step} 2402n {vdd})
vvddd vddd 0 {vddd}

* IREF through a meter into the cascoded sink, with the pad on the pin
.include iref_sink.sp
vsink iref sink_drain 0
xsink sink_drain sink_mirror
cpin  iref 0 {cpin}

* threshold
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 2p

* slot clock, reset released between clock edges
.include clock.sp
vrst rst_n 0 pwl(0 0 5.6n 0 5.65n {vddd})

xdut vdda 0 vddd 0 iref vref clk rst_n sync clkout poise_jitter
cload  clkout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref vdda iref i(vsink) xdut.xcore.ramp xdut.xcore.rst
tran 10p 3900n 0 20p
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
let isink = i(vsink)
wrdata supplystep.dat clk sync clr steer clkout ramp rst vref vdda iref isink
.endc
.end
