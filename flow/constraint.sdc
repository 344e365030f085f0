# ------------------------------------------------------------------------------
# constraint.sdc: pj_mod timing at 400 MHz
# ------------------------------------------------------------------------------
current_design pj_mod

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clock_period 2.5

create_clock -name CLK -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks CLK]
set_input_transition  0.05 [get_ports CLK]

# ------------------------------------------------------------------------------
# Inputs from a CLK register
# ------------------------------------------------------------------------------
# RST_N is timed like the word so that its release opens a defined slot.
set register_inputs [get_ports {JW[*] MODE RST_N}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $register_inputs
set_input_delay -clock CLK -max 0.60 $register_inputs
set_input_delay -clock CLK -min 0.10 $register_inputs

# ------------------------------------------------------------------------------
# Outputs into the analog core
# ------------------------------------------------------------------------------
# Each output drives one sg13g2_buf_2 (A is 2.5 to 2.9 fF) through an estimated 7 fF of wire.
set core_outputs [get_ports {STEER CLR SYNC}]

set_load 0.010 $core_outputs
set_output_delay -clock CLK -max 0.50 $core_outputs
set_output_delay -clock CLK -min 0.00 $core_outputs

# CLR is launched on the falling edge and resets the ramp by its high time, so it only
# has to rise within its own half cycle.
set_output_delay -clock CLK -max 0.00 [get_ports CLR]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
