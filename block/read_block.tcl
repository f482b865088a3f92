# Muller-pipeline block: the routed block and its Liberty, read into sta
#
# Sourced by block/data_valid.tcl and block/path_report.tcl, which
# aster_keeper.handshake.run_sta runs with these variables set:
#
#   BLOCK_STA_KIT_LIBERTY  the kit's sg13g2_stdcell Liberty at the corner
#   BLOCK_STA_LIBERTY      the transparent view of the library's Liberty at the corner
#   BLOCK_STA_NETLIST      the routed netlist (6_final.v)
#   BLOCK_STA_SPEF         its parasitics (6_final.spef)

# inputs
foreach name {BLOCK_STA_KIT_LIBERTY BLOCK_STA_LIBERTY BLOCK_STA_NETLIST BLOCK_STA_SPEF} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    error "read_block: $name is not set to a readable file"
  }
}
read_liberty $::env(BLOCK_STA_KIT_LIBERTY)
read_liberty $::env(BLOCK_STA_LIBERTY)
read_verilog $::env(BLOCK_STA_NETLIST)
link_design muller_pipeline
read_spef $::env(BLOCK_STA_SPEF)

# environment, in the units of the Liberty read first: ns and pF
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
