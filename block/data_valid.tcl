# Muller-pipeline block: data and request arrivals at one corner
#
# Run as `sta -no_init -exit block/data_valid.tcl`; it reads the block through
# block/read_block.tcl, whose variables aster_keeper.handshake.run_sta sets.
#
# The block has no clock, so every path is timed unconstrained from the ports,
# all starting at 0. Each figure is one line "data_valid KIND NAME VALUE", in ns:
#
#   latest DOUT_BIT                 latest data arrival at a dout bit, from din
#   earliest_rise req_out           earliest rise at req_out, from a rise at req_in
#   cell LATCH CELL                 each stage latch and its cell
#   latest LATCH/D                  latest data arrival at the latch's D, from din
#   earliest_fall LATCH/GATE        earliest fall at the latch's GATE, from a rise at req_in
#   slew LATCH/D                    largest transition at the latch's D
#   slew_fall LATCH/GATE            largest falling transition at the latch's GATE
#   through NAME INSTANCES          the instances on the path of that figure, comma-separated
#
# The figures stand between the lines "data_valid begin" and "data_valid end".

source [file join [file dirname [info script]] read_block.tcl]
puts "data_valid begin"

# path helpers
proc instances { path_end } {
  set names {}
  foreach point [get_property $path_end points] {
    # a pin's instance, or the port itself
    set pin_name [get_full_name [get_property $point pin]]
    set divider [string last "/" $pin_name]
    set instance [expr { $divider < 0 ? $pin_name : [string range $pin_name 0 [expr { $divider - 1 }]] }]
    if { [lindex $names end] ne $instance } {
      lappend names $instance
    }
  }
  return [join $names ","]
}

proc end_arrival { path_end } {
  return [get_property [lindex [get_property $path_end points] end] arrival]
}

proc point_arrival { path_end pin_name } {
  foreach point [get_property $path_end points] {
    if { [get_full_name [get_property $point pin]] eq $pin_name } {
      return [get_property $point arrival]
    }
  }
  error "data_valid: the path has no point at $pin_name"
}

proc only_path { paths what } {
  if { [llength $paths] != 1 } {
    error "data_valid: [llength $paths] paths for $what, expected one"
  }
  return [lindex $paths 0]
}

proc figure { kind name value } {
  puts [format "data_valid %s %s %.6f" $kind $name $value]
}

set data_ports [get_ports {din[*]}]

# data at the outputs
foreach port [get_ports {dout[*]}] {
  set name [get_full_name $port]
  set path [only_path [find_timing_paths -unconstrained -path_delay max -from $data_ports -to $port] $name]
  figure latest $name [end_arrival $path]
  puts "data_valid through $name [instances $path]"
}

# request at the output
set path [only_path [find_timing_paths -unconstrained -path_delay min \
                       -rise_from [get_ports req_in] -rise_to [get_ports req_out]] req_out]
figure earliest_rise req_out [end_arrival $path]
puts "data_valid through req_out [instances $path]"

# stage latches
set latches [get_cells {stage_*.bit_*}]
if { [llength $latches] == 0 } {
  error "data_valid: no stage latch stage_*.bit_* in the netlist"
}
foreach latch $latches {
  set name [get_full_name $latch]
  puts "data_valid cell $name [get_name [get_lib_cells -of_objects $latch]]"
  # D is not an endpoint in the transparent view: take its point on the paths through it.
  # Each search frees the path ends of the one before, so keep text, not paths.
  set latest {}
  foreach edge {rise fall} {
    set paths [find_timing_paths -unconstrained -path_delay max -from $data_ports -${edge}_through [get_pins $name/D]]
    set path [only_path $paths "$name/D $edge"]
    set arrival [point_arrival $path $name/D]
    if { $latest eq {} || $arrival > $latest } {
      set latest $arrival
      set latest_through [instances $path]
    }
  }
  figure latest $name/D $latest
  puts "data_valid through $name/D $latest_through"
  set path [only_path [find_timing_paths -unconstrained -path_delay min \
                         -rise_from [get_ports req_in] -fall_to [get_pins $name/GATE]] $name/GATE]
  figure earliest_fall $name/GATE [end_arrival $path]
  figure slew $name/D [get_property [get_pins $name/D] slew_max]
  figure slew_fall $name/GATE [get_property [get_pins $name/GATE] slew_max_fall]
  puts "data_valid through $name/GATE [instances $path]"
}
puts "data_valid end"
