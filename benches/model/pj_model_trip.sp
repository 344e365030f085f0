poise-jitter model: static trip of the comparator
* ------------------------------------------------------------------------------
* pj_model_trip.sp: static trip of the comparator
* ------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdda vdda 0 {vdd}
iiref iref 0 10u
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 2p

* comparator with its bias leg, the I_DC output held near RAMP's level
xmirror vdda 0 iref vbp vbc idc pj_mirror
vidc    idc 0 0.2
vtrip   trip 0 0.4
xcomp   vdda 0 vbp trip vref set pj_comp
xload   unused set 0 vdda 0 sg13g2_nor2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtrip 0.36 0.44 0.1m
let input = v(trip)
let output = v(set)
let reference = v(vref)
wrdata trip.dat input output reference
.endc
