poise-jitter noise: jitter terms of one crossing from .noise
* ------------------------------------------------------------------------------
* noise.sp: jitter estimate of one ramp crossing
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis. Each term is taken at a fixed
* operating point with the blocks that make it, and pjmeas.noise integrates
* the spectra. KLU is kept off, since it breaks .noise.
.option sparse
.param vdd=1.2 vddd=1.2
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* currents into RAMP, held at mid-ramp, one unit steered onto it
iiref_current iref_current 0 10u
xmirror_current vdda 0 iref_current vbp_current vbc_current hold pj_mirror
xsteer_current  vdda 0 vbp_current vbc_current vdda hold pj_steer
vhold hold 0 dc 0.2 ac 1
hsense sense 0 vhold 1

* reset closed, I_DC flowing through it
iiref_reset iref_reset 0 10u
xmirror_reset vdda 0 iref_reset vbp_reset vbc_reset ramp_reset pj_mirror
xramp_reset   ramp_reset vdda 0 pj_ramp
xcomp_reset   vdda 0 vbp_reset ramp_reset vref_reset set_reset pj_comp
vvref_reset   vref_reset 0 dc 0.4 ac 1

* comparator at its own trip point, found by a sweep below
iiref_comp iref_comp 0 10u
xmirror_comp vdda 0 iref_comp vbp_comp vbc_comp idc_comp pj_mirror
vidc_comp    idc_comp 0 0.2
xcomp        vdda 0 vbp_comp inp_comp vref_comp set_comp pj_comp
vinp         inp_comp 0 dc 0.4 ac 1
vvref_comp   vref_comp 0 0.4

* comparator held on its decision, for the window estimate: the decision node
* is held by a bench source at its transient voltage, and the noise current
* into that source is taken at each input level of the decision
iiref_window iref_window 0 10u
xmirror_window vdda 0 iref_window vbp_window vbc_window idc_window pj_mirror
vidc_window    idc_window 0 0.2
xcomp_window   vdda 0 vbp_window inp_window vref_window set_window pj_comp
xlatch_window  vdda 0 set_window clr_window rst_window rstb_window pj_latch
vclr_window    clr_window 0 0
vinp_window    inp_window 0 dc 0.4 ac 1
vvref_window   vref_window 0 0.4
vamp_window    xcomp_window.amp 0 dc 0.6 ac 0
hsense_window  sense_window 0 vamp_window 1

* one ramp with its latch, buffer and load
iiref_ramp iref_ramp 0 10u
xmirror_ramp vdda 0 iref_ramp vbp_ramp vbc_ramp ramp pj_mirror
xsteer_ramp  vdda 0 vbp_ramp vbc_ramp steer_ramp ramp pj_steer
xramp        ramp rst 0 pj_ramp
xcomp_ramp   vdda 0 vbp_ramp ramp vref set pj_comp
xlatch       vdda 0 set clr rst rstb pj_latch
xobuf        vdda 0 rst clkout pj_obuf
cload        clkout 0 100f
vsteer       steer_source 0 0
xbuf_steer   steer_ramp steer_source vddd 0 sg13g2_buf_2
vclr         clr_source 0 pulse(0 {vddd} 1n 50p 50p 1.2n 20n)
xbuf_clr     clr clr_source vddd 0 sg13g2_buf_2
vvref        vref_source 0 0.4
rvref        vref_source vref 1k
cvref        vref 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let charge_current = i(vhold)
print charge_current

noise v(sense) vhold dec 20 1e4 1e10
setplot noise1
wrdata noise_current.dat onoise_spectrum

noise v(ramp_reset) vvref_reset dec 20 1e4 1e10
setplot noise3
wrdata noise_reset.dat onoise_spectrum

* The comparator trips below VREF, so its noise is taken where SET crosses half the supply.
dc vinp 0.30 0.45 0.0005
let excess = v(set_comp) - v(vdda) / 2
meas dc trip_volts when excess=0 rise=1
meas dc inverter_trip find v(xcomp.amp) when excess=0 rise=1
set trip = "$&trip_volts"
set threshold = "$&inverter_trip"
alter vinp dc = trip_volts
noise v(xcomp.amp) vinp dec 20 1e4 1e10
setplot noise5
wrdata noise_comp.dat inoise_spectrum

tran 5p 24n 0 10p
set ramp_plot = $curplot
let amp = v(xcomp_ramp.amp)
let amp_slope = deriv(amp)
wrdata noise_ramp.dat ramp set rst clkout vref amp

* decision window: from the static trip to amp crossing the inverter's trip
meas tran window_start when v(ramp)=$trip rise=1
meas tran window_stop when amp=$threshold fall=1
meas tran window_slew find amp_slope at=$&window_stop
set start = "$&window_start"
set stop = "$&window_stop"

* noise current into the held decision node at each level
foreach level 0 1 2 3 4 5 6 7
  setplot $ramp_plot
  let moment = $start + ($stop - $start) * ($level + 0.5) / 8
  meas tran input_level find v(ramp) at=$&moment
  meas tran node_level find amp at=$&moment
  set at = "$&moment"
  set input = "$&input_level"
  set node = "$&node_level"
  alter vinp_window dc = $input
  alter vamp_window dc = $node
  noise v(sense_window) vinp_window dec 20 1e4 1e10
  setplot previous
  set window_file = noise_window_{$level}.dat
  wrdata $window_file onoise_spectrum
  echo window level $level at $at s: input $input V node $node V
end

* capacitance of the decision node at the threshold, with the input where it is crossed
setplot $ramp_plot
meas tran input_level find v(ramp) at=$stop
alter vinp_window dc = $&input_level
alter vinp_window ac = 0
alter vamp_window dc = $threshold
alter vamp_window ac = 1
ac lin 1 100meg 100meg
let window_cap = -imag(i(vamp_window)) / (2 * pi * 100e6)
print window_cap
.endc
.end
