# Reports of the routed haush_ctrl for the flow bench, one "name value" line each
set results $::env(FLOW_RESULTS)
set kit_libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set out [open $::env(FLOW_REPORT) w]

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $kit_libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $::env(FLOW_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# worst slack of each check at each corner
foreach scene {slow fast} {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -scenes $scene -group_path_count 1] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      error "no $check path at the $scene corner"
    }
    puts $out "slack $check $scene $worst"
  }
}

# routing
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $out "unrouted_nets $unrouted"
puts $out "antenna_violations [check_antennas]"

# sequential cells with their boxes, um
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isSequential]} {
    set box [$inst getBBox]
    puts $out [format "sequential %s %s %.3f %.3f %.3f %.3f" [$inst getName] [$master getName] \
      [expr {double([$box xMin]) / $dbu}] [expr {double([$box yMin]) / $dbu}] \
      [expr {double([$box xMax]) / $dbu}] [expr {double([$box yMax]) / $dbu}]]
  }
}

# shortest delay of the pd_req filter at the fast corner, early derate included
# The request is a false path in the constraints, so we lift that exception here,
# after the slacks above were taken with it.
unset_path_exceptions -from [get_ports {pd_req trim_load}]
set stages 0
foreach inst [$block getInsts] {
  if {[regexp {^pd_delay/chain\\\[\d+\\\]\.delay_cell$} [$inst getName]]} {
    incr stages
  }
}
if {$stages == 0} {
  error "no cell of the pd_req filter"
}
set first [get_pins {pd_delay/chain\[0\].delay_cell/A}]
set last [get_pins "pd_delay/chain\\\[[expr {$stages - 1}]\\\].delay_cell/X"]
set paths [find_timing_paths -through $first -through $last -path_delay min -unconstrained -scenes fast]
if {[llength $paths] != 1} {
  error "no single path through the pd_req filter"
}
foreach point [get_property [lindex $paths 0] points] {
  set arrival([get_full_name [get_property $point pin]]) [get_property $point arrival]
}
puts $out "filter_stages $stages"
puts $out "filter_delay fast [expr {$arrival([get_full_name $last]) - $arrival([get_full_name $first])}]"
close $out
