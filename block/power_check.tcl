# Power check: report_power of one latch instance
#
# Run as `sta -no_init -exit block/power_check.tcl` with these variables set;
# aster_keeper.power_check sets them and reads the output.
#
#   POWER_CHECK_LIBERTY     the library's Liberty at the corner
#   POWER_CHECK_NETLIST     a one-instance netlist: module power_check_top, instance latch
#   POWER_CHECK_PERIOD      GATE's period (ns)
#   POWER_CHECK_TRANSITION  the 20 to 80% time of D and GATE (ns)
#   POWER_CHECK_LOAD        the load on Q (pF)
#   POWER_CHECK_D, POWER_CHECK_GATE, POWER_CHECK_Q
#                           "ACTIVITY DUTY" of that pin: transitions per period, share of time high
#
# GATE is the clock gate_clock, high for DUTY of its period. Between the lines
# "power_check begin" and "power_check end" stand one line
# "power_check activity PIN DENSITY DUTY ORIGIN" for D, GATE and Q, with the
# activity that sta uses (DENSITY in transitions per second), and the text of
# report_power for the instance.

# inputs
foreach name {POWER_CHECK_LIBERTY POWER_CHECK_NETLIST} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    error "power_check: $name is not set to a readable file"
  }
}
foreach name {POWER_CHECK_PERIOD POWER_CHECK_TRANSITION POWER_CHECK_LOAD POWER_CHECK_D POWER_CHECK_GATE POWER_CHECK_Q} {
  if { ![info exists ::env($name)] } {
    error "power_check: $name is not set"
  }
}
read_liberty $::env(POWER_CHECK_LIBERTY)
read_verilog $::env(POWER_CHECK_NETLIST)
link_design power_check_top

# clock and environment, in the Liberty's units: ns and pF
set period $::env(POWER_CHECK_PERIOD)
set gate_duty [lindex $::env(POWER_CHECK_GATE) 1]
create_clock -name gate_clock -period $period -waveform [list 0 [expr { $period * $gate_duty }]] [get_ports gate]
# an ideal clock takes its slew from set_clock_transition, not from set_input_transition
set_clock_transition $::env(POWER_CHECK_TRANSITION) [get_clocks gate_clock]
set_input_transition $::env(POWER_CHECK_TRANSITION) [all_inputs]
set_load $::env(POWER_CHECK_LOAD) [get_ports q]

# activities
foreach pin {D GATE Q} {
  lassign $::env(POWER_CHECK_$pin) activity duty
  set_power_activity -pins [get_pins latch/$pin] -activity $activity -duty $duty
}

puts "power_check begin"
foreach pin {D GATE Q} {
  puts "power_check activity $pin [get_property [get_pins latch/$pin] activity]"
}
report_power -instances [get_cells latch] -digits 6
puts "power_check end"
