* ------------------------------------------------------------------------------
* pj_logic.sp: modulator in d_cosim with bridges and kit buffers
* ------------------------------------------------------------------------------
* The bench deck defines the model, for example
*   .model pj_mod_cosim d_cosim simulation="ivlng" delay=1p
*   + sim_args=["$ROOT/build/cosim/transfer.vvp"]
* and must set delay, because its 1 ns default would shift every output by 1 ns.

.subckt pj_logic VDDD VSSD CLK RST_N STEER CLR SYNC

* clock and reset in
aadc [%vd(CLK VSSD) %vd(RST_N VSSD)] [clk_d rst_n_d] pj_logic_in
.model pj_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* modulator
amod [clk_d rst_n_d] [steer_d clr_d sync_d] pj_mod_cosim

* outputs, 50 ps edges
adac [steer_d clr_d sync_d] [steer_a clr_a sync_a] pj_logic_out
.model pj_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* kit buffers
xbuf_steer STEER steer_a VDDD VSSD sg13g2_buf_2
xbuf_clr   CLR   clr_a   VDDD VSSD sg13g2_buf_2
xbuf_sync  SYNC  sync_a  VDDD VSSD sg13g2_buf_2

.ends pj_logic
