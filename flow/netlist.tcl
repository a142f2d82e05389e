# Routed haush_ctrl as a SPICE netlist of the kit's standard cells, for the
# standby bench, with the subcircuits of the cells it uses
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set ports {clk pd_req comp trim_load trim_in[4] trim_in[3] trim_in[2] trim_in[1] trim_in[0]
  pd_ana cal preset trim[4] trim[3] trim[2] trim[1] trim[0] ready}
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

proc spice_name {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# kit subcircuits with their pin order
set file [open $kit_spice]
set kit_text [read $file]
close $file
foreach {whole name pins} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $kit_text] {
  set pin_order($name) [string trim $pins]
}

read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set out [open $::env(FLOW_NETLIST) w]
puts $out "* haush_ctrl as routed by the stock flow, written by flow/netlist.tcl"
puts $out ".subckt haush_ctrl [join [lmap port $ports {spice_name $port}]] vdd vss"

set used {}
set open_pins 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![info exists pin_order($master)]} {
    foreach iterm [$inst getITerms] {
      if {[$iterm getSigType] ni {POWER GROUND}} {
        error "no SPICE subcircuit for $master"
      }
    }
    continue
  }
  set nodes {}
  foreach pin $pin_order($master) {
    if {[dict exists $supplies $pin]} {
      lappend nodes [dict get $supplies $pin]
      continue
    }
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL"} {
      error "$master has no pin $pin"
    }
    set net [$iterm getNet]
    if {$net eq "NULL"} {
      lappend nodes "open_[incr open_pins]"
    } else {
      set node [spice_name [$net getName]]
      if {[info exists net_of($node)] && $net_of($node) ne [$net getName]} {
        error "nets $net_of($node) and [$net getName] share the SPICE name $node"
      }
      set net_of($node) [$net getName]
      lappend nodes $node
    }
  }
  puts $out "x[spice_name [$inst getName]] [join $nodes] $master"
  dict set used $master 1
}
puts $out ".ends haush_ctrl"

# subcircuits of the cells used
foreach master [lsort [dict keys $used]] {
  set start [string first "\n.subckt $master " $kit_text]
  set end [string first "\n.ends" $kit_text $start]
  if {$start < 0 || $end < 0} {
    error "no body of $master in the kit's SPICE"
  }
  puts $out [string range $kit_text $start [expr {$end + 5}]]
}
close $out
