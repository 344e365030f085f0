poise-jitter comparator block: crossing delay into a gate input and RAMP load
* ------------------------------------------------------------------------------
* pj_comp.sp: comparator on a charged ramp, loaded by a NOR input
* ------------------------------------------------------------------------------
* vdd and vddd come from the corner: a .param of either here would override them
.param idc=27u

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vhalf half 0 {vdd/2}

* VBP from a copy of the mirror's diode leg and its decoupling
xrsource vdda vbp_source 0 rppd w=1e-6 l=39.1e-6 m=1 b=0
xdiode vbp vbp vbp_source vdda sg13_lv_pmos w=20u l=1u ng=10 m=1
iiref vbp 0 10u
xcvbp vbp vdda cap_cmim w=14.0e-6 l=14.0e-6 m=1

* threshold as at core level
vvref vref_source 0 0.4
rvref vref_source vref 1k
cvref vref 0 2p

* two equal ramps, released together by a 50 ps edge through kit inverters
vrelease release 0 pulse(0 {vddd} 0.5n 50p 50p 18n 20n)
xdrive rst release vddd 0 sg13g2_inv_2
xdrive_bare rst_bare release vddd 0 sg13g2_inv_2

iramp 0 ramp {idc}
xcap ramp 0 cap_cmim w=24.04e-6 l=24.04e-6 m=1
xswitch ramp rst 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1

iramp_bare 0 bare {idc}
xcap_bare bare 0 cap_cmim w=24.04e-6 l=24.04e-6 m=1
xswitch_bare bare rst_bare 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1

* comparator on the first ramp, OUT into a NOR input as at the latch
xcomp vdda 0 vbp ramp vref out pj_comp
xload q out 0 vdda 0 sg13g2_nor2_1

.control
set num_threads=1
save ramp bare vref out half
tran 5p 240n
let idc = @iramp[dc]

* Each measure starts from a value that fails its figure, since a failed meas
* keeps the old one.
* twelve periods of 20 ns, measured on the last two
let td_last = 220n
let td_prev = 200n
let t_in_last = 1
let t_out_last = 1e3
let t_in_prev = 1
let t_out_prev = 1e3
meas tran t_in_last when v(ramp)=v(vref) rise=1 td=$&td_last
meas tran t_out_last when v(out)=v(half) rise=1 td=$&td_last
meas tran t_in_prev when v(ramp)=v(vref) rise=1 td=$&td_prev
meas tran t_out_prev when v(out)=v(half) rise=1 td=$&td_prev
let delay_last = t_out_last - t_in_last
let delay_prev = t_out_prev - t_in_prev
let settle_ps = 1e12 * abs(delay_last - delay_prev)
let delay_ns = 1e9 * delay_last
if settle_ps > 1
  let delay_ns = 1e3
end

* input capacitance from the charging time 0.1 to 0.4 V with and without it
let t_low = 1e3
let t_high = 0
let t_low_bare = 0
let t_high_bare = 1e3
meas tran t_low when v(ramp)=0.1 rise=1 td=$&td_last
meas tran t_high when v(ramp)=0.4 rise=1 td=$&td_last
meas tran t_low_bare when v(bare)=0.1 rise=1 td=$&td_last
meas tran t_high_bare when v(bare)=0.4 rise=1 td=$&td_last
let input_ff = 1e15 * idc * ((t_high - t_low) - (t_high_bare - t_low_bare)) / 0.3

echo "delay_ns = $&delay_ns"
echo "settle_ps = $&settle_ps"
echo "input_ff = $&input_ff"
.endc
.end
