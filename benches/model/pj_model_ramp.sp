poise-jitter model: ramp run of mirror, steered cell and ramp with their latch and loads
* ------------------------------------------------------------------------------
* pj_model_ramp.sp: settled RAMP trajectories of the 16 patterns
* ------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/pj_logic.sp
.model pj_mod_cosim d_cosim simulation="ivlng" delay=1p sim_args=["./model.vvp"]

* supplies, reference current and threshold as in the whole-circuit rig
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 2p

* slot clock and reset as in the whole-circuit rig
vclk clk_source 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_source clk 50
vclk_points clk_points 0 pulse(0 1 23.7p 1.6p 1.6p 1.2484n 2.5n)
rclk_points clk_points 0 1k
vrst rst_n 0 pwl(0 0 5.6n 0 5.65n {vddd})
xlogic vddd 0 clk rst_n steer clr sync pj_logic

* ------------------------------------------------------------------------------
* Blocks on RAMP
* ------------------------------------------------------------------------------
xmirror vdda 0 iref vbp vbc idc pj_mirror
vidc    idc ramp 0
xsteer  vdda 0 vbp vbc steer steer_out pj_steer
vsteer  steer_out ramp 0
xramp   ramp rst 0 pj_ramp
xcomp   vdda 0 vbp ramp vref set pj_comp
xwire_ramp ramp 0 cparasitic C=13f

* latch and output buffer as in the core, so the comparator recovers from its
* own decision and RAMP's reset starts where it does in the core
xlatch  vdda 0 set clr rst rstb pj_latch
xwire_set set 0 cparasitic C=2f
xobuf   vdda 0 rst clkout pj_obuf
cload   clkout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk sync clr steer clkout vref ramp rst set i(vidc) i(vsteer)
tran 10p 1235n 0 20p
let idc = i(vidc)
let comp = v(set)
let isteer = i(vsteer)
wrdata ramp.dat clk sync clr steer clkout ramp rst comp vref idc isteer
.endc
