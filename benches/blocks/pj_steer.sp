poise-jitter steered cell: charge per one and per run of ones
* ------------------------------------------------------------------------------
* pj_steer.sp: steered cell into RAMP held by a source
* ------------------------------------------------------------------------------
* defaults for runs by hand; the sign-off tool sets vdd and vddd
.param vdd=1.2 vddd=1.2

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* reference current, drawn by the cascoded sink of the power-up benches
.param iref=10u
.include ../iref_sink.sp

* One steered cell with its own bias, so no pattern disturbs another. The bias
* comes from the netlisted pj_mirror on its own IREF sink. Its I_DC leg drains
* into a copy of the held RAMP voltage, outside RAMP's meter.
.subckt steer_case vdda vddd pattern ramp
xmirror    vdda 0 iref vbp vbc idc pj_mirror
xsink      iref sink_mirror
eidc       idc 0 ramp 0 1

rsource    pattern steer 50
xsteer     vdda 0 vbp vbc steer ramp pj_steer
.ends steer_case

* ------------------------------------------------------------------------------
* Patterns: 2.5 ns slots from 2 ns into each 20 ns period, slot 0 first
* ------------------------------------------------------------------------------
* Each pulse is 2.45 ns at the top with 50 ps edges, so 2.5 ns at half height.
vp0000     p0000 0 0
vp1000     p1000 0 pulse(0 {vddd} 2n 50p 50p 2.45n 20n)
vp1100     p1100 0 pulse(0 {vddd} 2n 50p 50p 4.95n 20n)
vp1010a    p1010 p1010_b pulse(0 {vddd} 2n 50p 50p 2.45n 20n)
vp1010b    p1010_b 0 pulse(0 {vddd} 7n 50p 50p 2.45n 20n)

* ------------------------------------------------------------------------------
* Cases: RAMP held at 0.05, 0.15 and 0.30 V
* ------------------------------------------------------------------------------
vr0000_015 r0000_015 0 0.15
vr1000_015 r1000_015 0 0.15
vr1100_005 r1100_005 0 0.05
vr1010_005 r1010_005 0 0.05
vr1100_015 r1100_015 0 0.15
vr1010_015 r1010_015 0 0.15
vr1100_030 r1100_030 0 0.30
vr1010_030 r1010_030 0 0.30

x0000_015 vdda vddd p0000 r0000_015 steer_case
x1000_015 vdda vddd p1000 r1000_015 steer_case
x1100_005 vdda vddd p1100 r1100_005 steer_case
x1010_005 vdda vddd p1010 r1010_005 steer_case
x1100_015 vdda vddd p1100 r1100_015 steer_case
x1010_015 vdda vddd p1010 r1010_015 steer_case
x1100_030 vdda vddd p1100 r1100_030 steer_case
x1010_030 vdda vddd p1010 r1010_030 steer_case

* ------------------------------------------------------------------------------
* Kit buffer for reference
* ------------------------------------------------------------------------------
* The buffer drives one more cell's STEER and prints the pulse-width error that
* it would add. That cell's bias gates sit at VDDA, because only its driver's
* input load matters here.
rbuffer    p1000 buffer_in 50
xbuffer    buffer_out buffer_in vddd 0 sg13g2_buf_2
xload      vdda 0 vdda vdda buffer_out load_ramp pj_steer
vload_ramp load_ramp 0 0.15

.control
set num_threads=1
save vddd x1000_015.steer buffer_in buffer_out
save vr0000_015#branch vr1000_015#branch vr1100_005#branch vr1010_005#branch
+ vr1100_015#branch vr1010_015#branch vr1100_030#branch vr1010_030#branch

* 30 periods, the last two measured. Steps are held to 10 ps because with
* 20 ps ngspice stalls at a STEER edge of the directly driven cells.
tran 5p 600n 0 10p

* charge into RAMP over one period, in fC
foreach case 0000_015 1000_015 1100_005 1010_005 1100_015 1010_015 1100_030 1010_030
  meas tran q_{$case}_prev integ i(vr{$case}) from=560n to=580n
  meas tran q_{$case}_last integ i(vr{$case}) from=580n to=600n
end

foreach period prev last
  let slot_{$period} = 1e15 * (q_1000_015_{$period} - q_0000_015_{$period})
  foreach level 005 015 030
    let run_{$level}_{$period} = 1e15 * (q_1010_{$level}_{$period} - q_1100_{$level}_{$period})
  end
end

* settled: the last two periods agree within 0.001 fC in every figure
let settle_fc = abs(slot_last - slot_prev)
foreach level 005 015 030
  let step = abs(run_{$level}_last - run_{$level}_prev)
  let settle_fc = (settle_fc + step + abs(settle_fc - step)) / 2
end
if settle_fc > 0.001
  echo "steer: the bias has not settled, last two periods differ by $&settle_fc fC"
  quit 1
end

* pulse widths against the 2.5 ns slot
meas tran logic_high find v(vddd) at=1n
let half = logic_high / 2
meas tran steer_up when v(x1000_015.steer)=$&half rise=30
meas tran steer_down when v(x1000_015.steer)=$&half fall=30
meas tran buffer_in_up when v(buffer_in)=$&half rise=30
meas tran buffer_in_down when v(buffer_in)=$&half fall=30
meas tran buffer_out_up when v(buffer_out)=$&half rise=30
meas tran buffer_out_down when v(buffer_out)=$&half fall=30
let steer_width_ps = 1e12 * (steer_down - steer_up - 2.5n)
let buffer_width_ps = 1e12 * ((buffer_out_down - buffer_out_up) - (buffer_in_down - buffer_in_up))

let slot_charge_fc = slot_last
let run_charge_005_fc = run_005_last
let run_charge_015_fc = run_015_last
let run_charge_030_fc = run_030_last
let run_charge_fc = abs(run_charge_005_fc)
foreach level 015 030
  let size = abs(run_charge_{$level}_fc)
  let run_charge_fc = (run_charge_fc + size + abs(run_charge_fc - size)) / 2
end

echo "slot_charge_fc = $&slot_charge_fc"
echo "run_charge_005_fc = $&run_charge_005_fc"
echo "run_charge_015_fc = $&run_charge_015_fc"
echo "run_charge_030_fc = $&run_charge_030_fc"
echo "run_charge_fc = $&run_charge_fc"
echo "settle_fc = $&settle_fc"
echo "steer_width_ps = $&steer_width_ps"
echo "buffer_width_ps = $&buffer_width_ps"
.endc
.end
