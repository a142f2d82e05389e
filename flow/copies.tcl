# Each copy of haush_ctrl in its own upright strip of the core, with gaps
# between the strips, so that a single strike cannot reach two copies. The
# global placer here ignores placement regions, so we squeeze each copy's
# global placement into its strip and let detailed placement legalise it.
set gap_um 20.0

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set left [$core xMin]
set width [expr {[$core xMax] - $left}]
set gap [expr {round($gap_um * $dbu)}]
set strip [expr {($width - 2 * $gap) / 3}]

array set moved {0 0 1 0 2 0}
foreach inst [$block getInsts] {
  if {![regexp {^copies\\\[([0-2])\\\]\.copy/} [$inst getName] -> copy]} {
    continue
  }
  lassign [$inst getLocation] x y
  set cell_width [[$inst getMaster] getWidth]
  set share [expr {double($x - $left) / ($width - $cell_width)}]
  set share [expr {min(max($share, 0.0), 1.0)}]
  set strip_left [expr {$left + $copy * ($strip + $gap)}]
  $inst setLocation [expr {$strip_left + round($share * ($strip - $cell_width))}] $y
  incr moved($copy)
}

foreach copy {0 1 2} {
  if {$moved($copy) == 0} {
    error "no instance of copy $copy to place in its strip"
  }
  puts "copy $copy: $moved($copy) instances in the strip from [expr {($left + $copy * ($strip + $gap)) / double($dbu)}] um"
}
