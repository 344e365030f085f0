* ------------------------------------------------------------------------------
* poise_jitter.sp: jitter injector, analog core and modulator
* ------------------------------------------------------------------------------
* The modulator runs in d_cosim, so the deck that includes this file defines the
* model pj_mod_cosim with its own image. In simulation MODE and JW reach pj_mod
* inside that image, which holds the bench's word list.
.include pj_core.sp
.include pj_logic.sp

.subckt poise_jitter VDDA VSSA VDDD VSSD IREF VREF CLK RST_N SYNC CLKOUT

* modulator with its output buffers
xlogic VDDD VSSD CLK RST_N STEER CLR SYNC pj_logic

* analog core
xcore  VDDA VSSA IREF VREF STEER CLR CLKOUT pj_core
.ends poise_jitter
