poise-jitter transfer: 16 fixed patterns on the whole circuit
* ------------------------------------------------------------------------------
* transfer.sp: edge delay of every 4-slot pattern
* ------------------------------------------------------------------------------
.include whole.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/transfer.vvp"]

* reset floor: a second ramp block held in reset with its own I_DC
iiref_floor iref_floor 0 {iref}
xmirror_floor vdda 0 iref_floor vbp_floor vbc_floor idc_floor pj_mirror
vidc_floor    idc_floor floor 0
xramp_floor   floor vdda 0 pj_ramp

.control
set wr_singlescale
set wr_vecnames
save clk sync xdut.clr xdut.steer clkout vref floor i(vidc_floor) xdut.xcore.ramp xdut.xcore.rst
tran 10p 1152n 0 20p
let ramp = v(xdut.xcore.ramp)
let clr = v(xdut.clr)
let steer = v(xdut.steer)
let rst = v(xdut.xcore.rst)
let idc = i(vidc_floor)
wrdata transfer.dat clk sync clr steer clkout ramp rst vref floor idc
.endc
.end
