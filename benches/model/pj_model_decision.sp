poise-jitter model: decision run of comparator, latch and output buffer
* ------------------------------------------------------------------------------
* pj_model_decision.sp: crossing to edge at RAMP's own slope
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
* Decision path
* ------------------------------------------------------------------------------
* RAMP is charged by its own I_DC leg with the steered cell held off, so it
* crosses VREF at the slope that every pattern has there once slot 3 has closed.
xmirror vdda 0 iref vbp_ramp vbc_ramp ramp pj_mirror
vsteer_off steer_off 0 0
xsteer  vdda 0 vbp_ramp vbc_ramp steer_off ramp pj_steer
xramp   ramp rst 0 pj_ramp
xwire_ramp ramp 0 cparasitic C=13f

* The comparator takes VBP from a bias leg of its own, which RAMP does not
* disturb. From a shared leg the delay drifts by tenths of a ps per period for
* tens of periods while VBP settles behind its filter.
iiref_comp iref_comp 0 10u
xmirror_comp vdda 0 iref_comp vbp vbc idc_comp pj_mirror
vidc_comp idc_comp 0 0.2
xcomp   vdda 0 vbp ramp vref set pj_comp
xwire_set set 0 cparasitic C=2f
xlatch  vdda 0 set clr rst rstb pj_latch
xobuf   vdda 0 rst clkout pj_obuf
cload   clkout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk sync clr steer clkout vref ramp set rst

* The latch and buffer delays that the model takes from this run differ by
* under 0.02 ps between 16 and 31 periods (ss_cold and ss_hot), so 16 are run.
tran 10p 330n 0 20p
wrdata decision.dat clk sync clr steer clkout ramp set rst vref
.endc
