# Names and routed wire capacitance of haush_ctrl for the standby include
set kit_libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc spice_name {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $kit_libs/sky130_fd_sc_hd__tt_025C_1v80.lib
read_spef $::env(FLOW_RESULTS)/6_final.spef
set block [ord::get_db_block]
set out [open $::env(FLOW_DESIGN) w]

# instances as the SPICE netlist and the routed Verilog name them
# The Verilog writer drops the escapes of the database names, so the routed
# Verilog's escaped identifiers are these names without backslashes.
foreach inst [$block getInsts] {
  set name [$inst getName]
  puts $out "instance x[spice_name $name] [string map {\\ {}} $name]"
}

# wire capacitance of every signal net from the extracted SPEF, F
set scene [sta::cmd_scene]
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set name [$net getName]
  set sta_net [sta::find_net $name]
  if {$sta_net eq "NULL" || $sta_net eq ""} {
    error "no timing net for $name"
  }
  puts $out [format "net %s %.6e" [spice_name $name] [$sta_net wire_capacitance $scene max]]
}
close $out
