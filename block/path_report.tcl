# Muller-pipeline block: the handshake's two paths, stage by stage
#
# Run as `sta -no_init -exit block/path_report.tcl`; it reads the block through
# block/read_block.tcl, whose variables aster_keeper.handshake.run_sta sets.
#
# The two paths are those of block/data_valid.tcl's request margin, in the same
# environment: the latest data path from din[0] to dout[0], and the earliest
# rise path from req_in to req_out. Times in ns, capacitance in pF, one line each:
#
#   path_report path NAME START END ANALYSIS         a path and its analysis, max or min
#   path_stage NAME INSTANCE CELL IN OUT IN_EDGE OUT_EDGE TRANSITION LOAD WIRE DELAY ARRIVAL
#                                                    one cell on the path: its input and output
#                                                    pins and edges, the transition at the input,
#                                                    the load on the output net, the wire delay
#                                                    up to the input, sta's delay from input to
#                                                    output, and the arrival at the output
#   path_report arrival NAME END EDGE WIRE ARRIVAL   the end port, the last wire's delay and
#                                                    the path's arrival
#
# The lines stand between "path_report begin" and "path_report end".

source [file join [file dirname [info script]] read_block.tcl]
puts "path_report begin"

# path helpers
proc only_path { paths what } {
  if { [llength $paths] != 1 } {
    error "path_report: [llength $paths] paths for $what, expected one"
  }
  return [lindex $paths 0]
}

proc edge_name { point } {
  set edge [$point edge]
  if { $edge eq "^" } {
    return rise
  } elseif { $edge eq "v" } {
    return fall
  }
  error "path_report: unknown edge $edge at [get_full_name [$point pin]]"
}

# ns from the path's own arrival in seconds, which keeps its full precision
proc arrival_ns { point } {
  return [expr { [$point arrival] * 1e9 }]
}

# The Tcl API gives a net's capacitance only as the larger or smaller of its rise
# and fall pin loads; the delay calculator takes the load of the output's edge,
# which report_checks prints in its Cap column on each driver pin's line.
proc driver_loads { text } {
  set loads [dict create]
  foreach line [split $text "\n"] {
    if { [regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([v^])\s+(\S+)\s+\(} \
            $line -> cap slew delay time edge pin] } {
      dict set loads "$pin $edge" $cap
    }
  }
  return $loads
}

proc report_one { name delay find_arguments } {
  # each search frees the path ends of the one before, so the report goes first
  sta::redirect_string_begin
  report_checks -unconstrained -path_delay $delay {*}$find_arguments -fields {cap slew} -format full -digits 6
  set loads [driver_loads [sta::redirect_string_end]]
  set path_end [only_path [find_timing_paths -unconstrained -path_delay $delay {*}$find_arguments] $name]
  set points [get_property $path_end points]
  set start [get_full_name [get_property [lindex $points 0] pin]]
  set end [get_full_name [get_property [lindex $points end] pin]]
  puts "path_report path $name $start $end $delay"
  set before [arrival_ns [lindex $points 0]]
  # after the start port, pairs of an input pin and an output pin of one instance, then the end port
  set inner [lrange $points 1 end-1]
  if { [llength $inner] == 0 || [llength $inner] % 2 != 0 } {
    error "path_report: $name has [llength $inner] points between its ends, expected pairs"
  }
  foreach {input output} $inner {
    set input_pin [get_pins [get_full_name [$input pin]]]
    set output_pin [get_pins [get_full_name [$output pin]]]
    set instance [get_full_name [$input_pin instance]]
    if { [get_full_name [$output_pin instance]] ne $instance || ![$input_pin is_load] || ![$output_pin is_driver] } {
      error "path_report: $name: [get_full_name $input_pin] and [get_full_name $output_pin] are not one cell's input and output"
    }
    set cell [get_name [get_lib_cells -of_objects [get_cells $instance]]]
    set input_edge [edge_name $input]
    set output_edge [edge_name $output]
    set transition [get_property $input_pin slew_${delay}_${input_edge}]
    set key "[get_full_name $output_pin] [$output edge]"
    if { ![dict exists $loads $key] } {
      error "path_report: $name: report_checks gives no load for $key"
    }
    set input_arrival [arrival_ns $input]
    set output_arrival [arrival_ns $output]
    puts [format "path_stage %s %s %s %s %s %s %s %.6f %.6f %.6f %.6f %.6f" $name $instance $cell \
            [$input_pin port_name] [$output_pin port_name] $input_edge $output_edge $transition \
            [dict get $loads $key] [expr { $input_arrival - $before }] [expr { $output_arrival - $input_arrival }] \
            $output_arrival]
    set before $output_arrival
  }
  set last [lindex $points end]
  set arrival [arrival_ns $last]
  puts [format "path_report arrival %s %s %s %.6f %.6f" $name $end [edge_name $last] \
          [expr { $arrival - $before }] $arrival]
}

# data: latest arrival at dout[0]
report_one data max [list -from [get_ports {din[0]}] -to [get_ports {dout[0]}]]

# request: earliest rise at req_out
report_one request min [list -rise_from [get_ports req_in] -rise_to [get_ports req_out]]
puts "path_report end"
