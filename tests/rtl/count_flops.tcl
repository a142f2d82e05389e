# Flip-flops of haush_ctrl after a plain Yosys synthesis, run by yosys -c
yosys -import

# three copies of the 17-bit state word and of the two first synchroniser stages
set expected 57
set failed 0

foreach frontend {{read_verilog -sv} {read_slang --keep-hierarchy}} {
  foreach options {{} {-flatten}} {
    design -reset
    {*}$frontend rtl/haush_ctrl.sv
    synth {*}$options -top haush_ctrl

    # count every instance of the kept copies, with no optimisation after the flatten
    setattr -mod -unset keep_hierarchy
    flatten
    set coarse [tee -q -s result.string select -count t:\$*dff* t:\$ff t:\$aldff*]
    set fine [tee -q -s result.string select -count t:\$_*FF*]
    if {![regexp {^(\d+) objects} $coarse -> coarse] || ![regexp {^(\d+) objects} $fine -> count]} {
      puts "no flip-flop count for $frontend, synth $options"
      set failed 1
      continue
    }
    set label [string trim "$frontend, synth $options"]
    puts "$label: $count flip-flops, expected $expected"
    if {$coarse != 0 || $count != $expected} {
      set failed 1
    }
  }
}

if {$failed} {
  error "haush_ctrl synthesises to the wrong number of flip-flops"
}
