* ------------------------------------------------------------------------------
* pj_core.sp: analog core of the jitter injector
* ------------------------------------------------------------------------------
.subckt pj_core VDDA VSSA IREF VREF STEER CLR CLKOUT

* bias and currents
xmirror VDDA VSSA IREF VBP VBC RAMP pj_mirror
xsteer  VDDA VSSA VBP VBC STEER RAMP pj_steer

* ramp, threshold and latch
xramp   RAMP RST VSSA pj_ramp
xcomp   VDDA VSSA VBP RAMP VREF SET pj_comp
xlatch  VDDA VSSA SET CLR RST RSTB pj_latch

* output clock
xobuf   VDDA VSSA RST CLKOUT pj_obuf

* wiring between blocks, which no extraction covers
xwire_ramp RAMP VSSA cparasitic C=13f
xwire_set  SET  VSSA cparasitic C=2f
.ends pj_core
