# ------------------------------------------------------------------------------
# sta.tcl: one corner of the routed modulator
# ------------------------------------------------------------------------------
set corner  $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

puts "== corner $corner"

# ------------------------------------------------------------------------------
# STEER edges
# ------------------------------------------------------------------------------
# The edges are timed without derate, since both come from the same register and wire.
unset_timing_derate

puts "== steer rise"
report_checks -path_delay max -rise_to [get_ports STEER] -format full -digits 4

puts "== steer fall"
report_checks -path_delay max -fall_to [get_ports STEER] -format full -digits 4

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

puts "== setup"
report_worst_slack -max -digits 4

puts "== hold"
report_worst_slack -min -digits 4

puts "== setup path"
report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 4

puts "== hold path"
report_checks -path_delay min -format full_clock_expanded -fields {fanout cap slew} -digits 4

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# JW and MODE change at most once a period of eight cycles, and RST_N holds.
set_power_activity -input_ports [get_ports {JW[*] MODE}] -activity 0.0625
set_power_activity -input_ports [get_ports RST_N] -activity 0

puts "== power"
report_power -digits 4

puts "== end"
