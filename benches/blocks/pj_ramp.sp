poise-jitter ramp block: RAMP capacitance, reset leakage and on-resistance
* ------------------------------------------------------------------------------
* pj_ramp.sp: ramp block charged from a bench current source
* ------------------------------------------------------------------------------
* defaults for runs by hand; the sign-off tool sets vdd
.param vdd=1.2
.param idc=27u

vvdd vdd 0 {vdd}

* ramp: held in reset, released at 2 ns by a 50 ps edge through a kit inverter
vrelease release 0 pulse(0 {vdd} 2n 50p 50p 1u 2u)
xdrive_ramp rst release vdd 0 sg13g2_inv_2
iramp 0 ramp {idc}
xramp ramp rst 0 pj_ramp

* leakage: RAMP held at 0.4 V with the switch open
vopen open 0 {vdd}
xdrive_leak rst_leak open vdd 0 sg13g2_inv_2
vleak leak 0 0.4
xleak leak rst_leak 0 pj_ramp

.control
set num_threads=1
save ramp rst vleak#branch
tran 2p 22n
let idc = @iramp[dc]

* on-resistance from the held floor, just before the release
meas tran hold_v find v(ramp) at=1.9n
let ron_ohm = hold_v / idc

* charge over voltage across the window where the ramp meets VREF
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.4 rise=1
let cap_pf = 1e12 * idc * (t_high - t_low) / 0.3

meas tran leak_a find i(vleak) at=21n
let leak_na = -1e9 * leak_a

echo "cap_pf = $&cap_pf"
echo "ron_ohm = $&ron_ohm"
echo "leak_na = $&leak_na"
.endc
.end
