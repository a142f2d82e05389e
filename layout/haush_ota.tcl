# HAUSH folded-cascode OTA (haush_ota), drawn from kit generators

# device sizes, as in the schematic (total width, length, fingers drawn)
set input_w 30
set input_l 0.5
set input_fingers 4
set tail_w 112
set tail_l 1
set tail_fingers 4
set source_w 122
set source_l 1
set source_fingers 8
set pcas_w 40
set pcas_l 0.5
set pcas_fingers 4
set ncas_w 8
set ncas_l 0.5
set ncas_fingers 2
set sink_w 10
set sink_l 1
set cross_w 1
set cross_l 1
set xtail_w 4
set xtail_l 1
set xtail_fingers 2
set clamp_w 2
set clamp_l 0.35
set comp_side 15.8
set decap_side 15.8

set cell haush_ota
set out_dir build/layout

# generator geometry in um: diffusion offset below the origin, gate pad above the
# diffusion, guard-ring metal below it
array set diff_shift {n 0.155 p 0.18}
array set pad_low {n 0.16 p 0.205}
array set pad_high {n 0.39 p 0.435}
set ring_below 0.475
set sd_spacing 0.29

# MIM unit of side s: the met3 plate reaches s/2 + 0.93 sideways (its via3 strip is on
# the right) and s/2 + 0.2 up and down, the met4 top plate spans -s/2 - 0.535 to
# s/2 - 0.925 and reaches s/2 - 0.195 up and down
set cap_half_x [expr {$decap_side / 2.0 + 0.93}]
set cap_half_y [expr {$decap_side / 2.0 + 0.2}]
set plate_left [expr {-$decap_side / 2.0 - 0.535}]
set plate_right [expr {$decap_side / 2.0 - 0.925}]
set plate_half_y [expr {$decap_side / 2.0 - 0.195}]
set comp_half_x [expr {$comp_side / 2.0 + 0.93}]
set comp_half_y [expr {$comp_side / 2.0 + 0.2}]
set comp_plate_half_y [expr {$comp_side / 2.0 - 0.195}]
set cap_pitch_x 18.5
set cap_pitch_y 17.6

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# vias with their metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one generated cell per size, placed by its origin
proc device {model finger_w l nf} {
    global generated
    set key $model/$finger_w/$l/$nf
    if {[info exists generated($key)]} {return $generated($key)}
    box 0 0 0 0
    if {[string match cap* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model gen_tmp w $finger_w l $l
    } else {
        # gate contacts on top only, guard-ring metal along the bottom for the row's supply line
        magic::gencell sky130::sky130_fd_pr__$model gen_tmp w $finger_w l $l nf $nf \
            guard 1 botc 0 viagb 100
    }
    select cell gen_tmp
    set generated($key) [instance list celldef]
    delete
    return $generated($key)
}

proc place {name instance x y} {
    box 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
    select clear
}

# Ring metal of a row sits at ring_y, so the origin follows from the finger width.
proc origin_y {kind finger_w ring_y} {
    global diff_shift ring_below
    return [expr {$ring_y + $finger_w / 2.0 + $diff_shift($kind) + $ring_below}]
}

proc diff_bottom {kind finger_w y} {
    global diff_shift
    return [expr {$y - $finger_w / 2.0 - $diff_shift($kind)}]
}

proc diff_top {kind finger_w y} {
    global diff_shift
    return [expr {$y + $finger_w / 2.0 - $diff_shift($kind)}]
}

proc pad_top {kind finger_w y} {
    global pad_high
    return [expr {[diff_top $kind $finger_w $y] + $pad_high($kind)}]
}

# strips for count fingers that alternate between two nets, starting and ending on even
proc alternate {count even odd} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [expr {$k % 2 ? $odd : $even}]
    }
    return $strips
}

# Finger array on one diffusion. stripes names the net of every source/drain strip and
# gates the net of every finger. Each strip drops a via1 onto the met2 bus of its net
# (heights in sd), and each gate rises in met1 to its bus (heights in buses). A dummy
# finger has its gate bridged to its outer strip, so that gate, source and drain are
# one net and LVS drops it as a shorted device.
proc fingers {instance model finger_w l x y stripes gates sd buses} {
    global sd_spacing pad_low ring_below
    set kind [string index $model 0]
    set nf [llength $gates]
    set pitch [expr {$l + $sd_spacing}]
    set name [device $model $finger_w $l $nf]
    place $name $instance $x $y

    set ring_low [expr {[diff_bottom $kind $finger_w $y] - $ring_below}]
    set ring_half [expr {$nf * $pitch / 2.0 + 0.3}]
    hwire metal2 $ring_low [expr {$x - $ring_half}] [expr {$x + $ring_half}] 0.32
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [expr {$x + ($i - $nf / 2.0) * $pitch}] $ring_low
    }

    array set low {}
    array set high {}
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $stripes $i]
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set by [dict get $sd $net]
        via1 $sx $by
        if {![info exists low($net)] || $sx < $low($net)} {set low($net) $sx}
        if {![info exists high($net)] || $sx > $high($net)} {set high($net) $sx}
    }
    foreach net [array names low] {
        hwire metal2 [dict get $sd $net] [expr {$low($net) - 0.3}] [expr {$high($net) + 0.3}]
    }

    set pad_bottom [expr {[diff_top $kind $finger_w $y] + $pad_low($kind)}]
    array unset low
    array unset high
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        if {$net eq "dummy"} {
            set outer [expr {$k == 0 ? $gx - $pitch / 2.0 : $gx + $pitch / 2.0}]
            rect metal1 [expr {min($outer, $gx) - 0.115}] [expr {$pad_bottom - 0.4}] \
                [expr {max($outer, $gx) + 0.115}] [expr {$pad_bottom + 0.23}]
            continue
        }
        set by [dict get $buses $net]
        vwire metal1 $gx $pad_bottom [expr {$by + 0.16}] 0.32
        via1 $gx $by
        if {![info exists low($net)] || $gx < $low($net)} {set low($net) $gx}
        if {![info exists high($net)] || $gx > $high($net)} {set high($net) $gx}
    }
    foreach net [array names low] {
        hwire metal2 [dict get $buses $net] [expr {$low($net) - 0.3}] [expr {$high($net) + 0.3}]
    }
}

proc pin {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

cellname rename (UNNAMED) $cell
load $cell

# column positions, mirrored about x = 0
set x_tail 3
set x_vss 10
set x_fold 19.5
set x_jog 17
set x_nbias -18
set x_out 31
set x_cas 27
set x_clamp 22.5
set x_vcasn -33.5
set x_vcasp 33.5
set x_pbias 34.5
set cap_edge 38

# finger widths
set input_fw [expr {double($input_w) / $input_fingers}]
set tail_fw [expr {double($tail_w) / $tail_fingers}]
set source_fw [expr {double($source_w) / $source_fingers}]
set pcas_fw [expr {double($pcas_w) / $pcas_fingers}]
set ncas_fw [expr {double($ncas_w) / $ncas_fingers}]
set sink_fw $sink_w
set xtail_fw [expr {double($xtail_w) / $xtail_fingers}]

# tail
set ring1 0.37
set y1 [origin_y n $tail_fw $ring1]
set stripes [alternate $tail_fingers vss tail]
set gates [lrepeat $tail_fingers nbias]
set tail_bus [expr {[diff_top n $tail_fw $y1] - 1.5}]
set tail_vss [expr {[diff_bottom n $tail_fw $y1] + 1.5}]
set nbias_bus [expr {[pad_top n $tail_fw $y1] + 1.2}]
fingers xmtail nfet_01v8 $tail_fw $tail_l 0 $y1 $stripes $gates \
    [dict create tail $tail_bus vss $tail_vss] [dict create nbias $nbias_bus]
hwire metal2 $ring1 -$x_vss $x_vss 0.3
hwire metal2 $tail_vss -$x_vss $x_vss
hwire metal2 $nbias_bus $x_nbias 0
hwire metal2 $tail_bus -$x_tail $x_tail

# Input quad, one diffusion. Finger pairs share a drain and run
# pa pb | na nb | nb na | pb pa, repeated, so all four sisters share one centroid.
# The end fingers are dummies on tail.
set ring2 [expr {$nbias_bus + 1.2}]
set y2 [origin_y n $input_fw $ring2]
set stripes {tail tail}
set gates {dummy}
for {set r 0} {$r < $input_fingers / 2} {incr r} {
    foreach {first second drain} {inpa inpb foldp inna innb foldn innb inna foldn inpb inpa foldp} {
        lappend gates $first $second
        lappend stripes $drain tail
    }
}
lappend stripes tail
lappend gates dummy
set bottom2 [diff_bottom n $input_fw $y2]
set top2 [diff_top n $input_fw $y2]
set quad_tail [expr {$bottom2 + 1.2}]
set quad_foldp [expr {($bottom2 + $top2) / 2.0}]
set quad_foldn [expr {$top2 - 1.2}]
set gate2 [expr {[pad_top n $input_fw $y2] + 1.0}]
fingers xminput nfet_01v8_lvt $input_fw $input_l 0 $y2 $stripes $gates \
    [dict create tail $quad_tail foldp $quad_foldp foldn $quad_foldn] \
    [dict create inpa $gate2 inpb [expr {$gate2 + 0.8}] inna [expr {$gate2 + 1.6}] innb [expr {$gate2 + 2.4}]]
hwire metal2 $ring2 [expr {-$cap_edge + 0.6}] $x_vss 0.3
hwire metal2 $quad_foldp -$x_fold 0
hwire metal2 $quad_foldn 0 $x_fold
foreach side {-1 1} {
    vwire metal3 [expr {$side * $x_tail}] $tail_bus $quad_tail
    via2 [expr {$side * $x_tail}] $tail_bus
    via2 [expr {$side * $x_tail}] $quad_tail
}

# cross-coupled pair over its tail
set ring3 [expr {$gate2 + 2.4 + 1.1}]
set y3 [origin_y n $xtail_fw $ring3]
set xtail_vss [expr {[diff_bottom n $xtail_fw $y3] + 0.45}]
set xtail_net [expr {[diff_top n $xtail_fw $y3] - 0.45}]
set xtail_gate [expr {[pad_top n $xtail_fw $y3] + 0.9}]
fingers xmxt nfet_01v8 $xtail_fw $xtail_l 0 $y3 {vss xtail vss} {nbias nbias} \
    [dict create vss $xtail_vss xtail $xtail_net] [dict create nbias $xtail_gate]
hwire metal2 $ring3 -$x_vss $x_vss 0.3
hwire metal2 $xtail_vss -$x_vss $x_vss
hwire metal2 $xtail_gate $x_nbias 0

set ring4 [expr {$xtail_gate + 0.85}]
set y4 [origin_y n $cross_w $ring4]
set cross_fold [expr {[diff_bottom n $cross_w $y4] + 0.25}]
set cross_tail [expr {[diff_top n $cross_w $y4] - 0.25}]
set cross_gate [expr {[pad_top n $cross_w $y4] + 1.0}]
fingers xmx nfet_01v8_lvt $cross_w $cross_l 0 $y4 {foldp foldp xtail foldn foldn} {dummy foldn foldp dummy} \
    [dict create foldp $cross_fold foldn $cross_fold xtail $cross_tail] \
    [dict create foldn $cross_gate foldp [expr {$cross_gate + 0.7}]]
hwire metal2 $ring4 -$x_vss $x_vss 0.3
hwire metal2 $cross_fold -$x_fold -2.5
hwire metal2 $cross_fold 2.5 $x_fold
hwire metal2 $cross_gate -0.645 $x_fold
hwire metal2 [expr {$cross_gate + 0.7}] -$x_fold 0.645
vwire metal3 0 $xtail_net $cross_tail
via2 0 $xtail_net
via2 0 $cross_tail

# Sinks and NMOS cascodes. The sinks run p n n p, one finger each, and share their vss
# strips. Both cascodes keep their ring on the same met2 line.
set ring5 [expr {$cross_gate + 0.7 + 0.9}]
set y5 [origin_y n $sink_fw $ring5]
set bottom5 [diff_bottom n $sink_fw $y5]
set top5 [diff_top n $sink_fw $y5]
set sink_vss [expr {$bottom5 + 0.6}]
set sink_p [expr {($bottom5 + $top5) / 2.0}]
set sink_n [expr {$top5 - 0.6}]
set cmc_bus [expr {[pad_top n $sink_fw $y5] + 1.0}]
fingers xmsink nfet_01v8 $sink_fw $sink_l 0 $y5 \
    {srcp vss srcn vss srcp} {cmc cmc cmc cmc} \
    [dict create vss $sink_vss srcp $sink_p srcn $sink_n] [dict create cmc $cmc_bus]

set y5c [origin_y n $ncas_fw $ring5]
set ncas_src [expr {[diff_bottom n $ncas_fw $y5c] + 0.6}]
set ncas_out [expr {[diff_top n $ncas_fw $y5c] - 0.6}]
set vcasn_bus [expr {max($cmc_bus, [pad_top n $ncas_fw $y5c]) + 0.8}]
set stripes_p [alternate $ncas_fingers srcp outp]
set stripes_n [alternate $ncas_fingers srcn outn]
set gates [lrepeat $ncas_fingers vcasn]
fingers xmncp nfet_01v8 $ncas_fw $ncas_l -$x_cas $y5c $stripes_p $gates \
    [dict create srcp $ncas_src outp $ncas_out] [dict create vcasn $vcasn_bus]
fingers xmncn nfet_01v8 $ncas_fw $ncas_l $x_cas $y5c $stripes_n $gates \
    [dict create srcn $ncas_src outn $ncas_out] [dict create vcasn $vcasn_bus]
hwire metal2 $ring5 [expr {-$x_cas - 2.5}] [expr {$x_cas + 2.5}] 0.3
hwire metal2 $sink_vss -$x_vss $x_vss
hwire metal2 $sink_p -$x_jog 0
hwire metal2 $sink_n 0 $x_jog
hwire metal2 $ncas_src -$x_jog [expr {-$x_cas + 0.5}]
hwire metal2 $ncas_src [expr {$x_cas - 0.5}] $x_jog
hwire metal2 $ncas_out -$x_out -$x_cas
hwire metal2 $ncas_out $x_cas $x_out
hwire metal2 $vcasn_bus $x_vcasn $x_cas
vwire metal3 -$x_jog $ncas_src $sink_p
vwire metal3 $x_jog $ncas_src $sink_n
via2 -$x_jog $ncas_src
via2 -$x_jog $sink_p
via2 $x_jog $ncas_src
via2 $x_jog $sink_n

# PMOS row in one well. The folding sources alternate drains foldp and foldn between
# vdd strips, starting and ending on foldp, which gives a bb aa bb ... aa bb a with one
# centroid for both. Diode clamps sit beside them and the cascodes outside.
set ring6 [expr {$vcasn_bus + 1.1}]
set y6 [origin_y p $source_fw $ring6]
set bottom6 [diff_bottom p $source_fw $y6]
set top6 [diff_top p $source_fw $y6]
set stripes {}
set gates {}
for {set j 0} {$j < $source_fingers} {incr j} {
    lappend stripes [expr {$j % 2 ? "foldn" : "foldp"}] vdd
    lappend gates pbias pbias
}
lappend stripes foldp
set source_vdd [expr {$bottom6 + 1.8}]
set source_foldp [expr {$bottom6 + 5.8}]
set source_foldn [expr {$bottom6 + 9.8}]
set pbias_bus [expr {[pad_top p $source_fw $y6] + 0.7}]
fingers xmps pfet_01v8 $source_fw $source_l 0 $y6 $stripes $gates \
    [dict create vdd $source_vdd foldp $source_foldp foldn $source_foldn] [dict create pbias $pbias_bus]
hwire metal2 $source_foldp -$x_fold 0
hwire metal2 $source_foldn 0 $x_fold

set y6c [origin_y p $pcas_fw $ring6]
set pcas_fold [expr {[diff_bottom p $pcas_fw $y6c] + 3.8}]
set pcas_out [expr {[diff_bottom p $pcas_fw $y6c] + 7.8}]
set vcasp_bus [expr {max($source_foldn, [pad_top p $pcas_fw $y6c]) + 1.4}]
set stripes_p [alternate $pcas_fingers foldp outp]
set stripes_n [alternate $pcas_fingers foldn outn]
set gates [lrepeat $pcas_fingers vcasp]
fingers xmpcp pfet_01v8 $pcas_fw $pcas_l -$x_cas $y6c $stripes_p $gates \
    [dict create foldp $pcas_fold outp $pcas_out] [dict create vcasp $vcasp_bus]
fingers xmpcn pfet_01v8 $pcas_fw $pcas_l $x_cas $y6c $stripes_n $gates \
    [dict create foldn $pcas_fold outn $pcas_out] [dict create vcasp $vcasp_bus]
hwire metal2 $pcas_fold -$x_fold [expr {-$x_cas + 1}]
hwire metal2 $pcas_fold [expr {$x_cas - 1}] $x_fold
hwire metal2 $pcas_out -$x_out [expr {-$x_cas - 1}]
hwire metal2 $pcas_out [expr {$x_cas + 1}] $x_out
hwire metal2 $vcasp_bus -$x_cas $x_vcasp

set y6k [origin_y p $clamp_w $ring6]
set clamp_vdd [expr {[diff_bottom p $clamp_w $y6k] + 0.5}]
set clamp_fold [expr {[diff_top p $clamp_w $y6k] - 0.5}]
set clamp_gate [expr {[pad_top p $clamp_w $y6k] + 0.6}]
fingers xmclp pfet_01v8 $clamp_w $clamp_l -$x_clamp $y6k {vdd foldp} {foldp} \
    [dict create vdd $clamp_vdd foldp $clamp_fold] [dict create foldp $clamp_gate]
fingers xmcln pfet_01v8 $clamp_w $clamp_l $x_clamp $y6k {foldn vdd} {foldn} \
    [dict create vdd $clamp_vdd foldn $clamp_fold] [dict create foldn $clamp_gate]
foreach side {-1 1} {
    set sx [expr {$side * ($x_clamp + ($clamp_l + $sd_spacing) / 2.0)}]
    vwire metal2 $sx $ring6 $clamp_vdd 0.32
}
hwire metal2 $clamp_fold -$x_fold [expr {-$x_clamp + 0.3}]
hwire metal2 $clamp_fold [expr {$x_clamp - 0.3}] $x_fold
hwire metal2 $clamp_gate -$x_fold -$x_clamp
hwire metal2 $clamp_gate $x_clamp $x_fold

set well_top [expr {$top6 + 0.92}]
rect nwell [expr {-$x_cas - 3}] [expr {$ring6 - 0.27}] [expr {$x_cas + 3}] $well_top
hwire metal2 $ring6 [expr {-$x_cas - 2.5}] [expr {$cap_edge - 0.6}] 0.3
hwire metal2 $source_vdd -$x_vss $x_vss
hwire metal2 $pbias_bus 0 $x_pbias

# vertical tracks
foreach side {-1 1} {
    set x [expr {$side * $x_vss}]
    vwire metal3 $x $ring1 $sink_vss
    foreach y [list $ring1 $tail_vss $ring2 $ring3 $xtail_vss $ring4 $ring5 $sink_vss] {via2 $x $y}
    vwire metal3 $x $ring6 $source_vdd
    via2 $x $ring6
    via2 $x $source_vdd
}
vwire metal3 -$x_fold $quad_foldp $source_foldp
foreach y [list $quad_foldp $cross_fold [expr {$cross_gate + 0.7}] $pcas_fold $clamp_fold $clamp_gate $source_foldp] {
    via2 -$x_fold $y
}
vwire metal3 $x_fold $quad_foldn $source_foldn
foreach y [list $quad_foldn $cross_fold $cross_gate $pcas_fold $clamp_fold $clamp_gate $source_foldn] {
    via2 $x_fold $y
}
vwire metal3 $x_nbias $nbias_bus $xtail_gate
via2 $x_nbias $nbias_bus
via2 $x_nbias $xtail_gate

# compensation capacitors above the PMOS row
set outn_route [expr {$pbias_bus + 0.7}]
set outp_route [expr {$pbias_bus + 1.4}]
set out_turn [expr {$pbias_bus + 2.0}]
# Unrelated met3 must keep 1.2 um from a bottom plate and 1.34 um from a MIM.
set yc [expr {$out_turn + 1.7 + $comp_half_y}]
set cap_x [expr {$comp_half_x + 1.0}]
set comp [device cap_mim_m3_1 $comp_side $comp_side 1]
place $comp xccomp_p -$cap_x $yc
place $comp xccomp_n $cap_x $yc
set cap_low [expr {$yc - $comp_half_y}]
set plate_low [expr {$yc - $comp_plate_half_y}]

foreach {side net} {-1 outp 1 outn} {
    set x [expr {$side * $x_out}]
    set route [expr {$net eq "outp" ? $outp_route : $outn_route}]
    vwire metal3 $x $ncas_out [expr {$out_turn + 0.2}]
    via2 $x $ncas_out
    via2 $x $pcas_out
    via2 $x $route
    hwire metal3 $out_turn [expr {$x + $side * 0.2}] [expr {$side * 12}]
    via3 [expr {$side * 12}] $out_turn
    vwire metal4 [expr {$side * 12}] $out_turn [expr {$plate_low + 0.5}] 0.6
    hwire metal2 $route $x [expr {-$side * 3}]
    via2 [expr {-$side * 3}] $route
    vwire metal3 [expr {-$side * 3}] $route [expr {$cap_low + 0.3}]
}

# Decoupling: each 31.6 um square is four 15.8 um units, above the generator's 30 um
# limit otherwise. Left block on vss (nbias, vcasn), right block on vdd (vcasp, pbias).
# Top plates of a 2 x 2 group join in met4 across the gap between its rows.
set block_low [expr {$ring1 + 12}]
set unit [device cap_mim_m3_1 $decap_side $decap_side 1]
proc decap_group {prefix x0 row_low yc0 landing} {
    global unit cap_pitch_x cap_pitch_y plate_left plate_right plate_half_y
    set centre [expr {($plate_left + $plate_right) / 2.0}]
    set gap_y [expr {$yc0 + ($row_low + 0.5) * $cap_pitch_y}]
    foreach column {0 1} {
        set cx [expr {$x0 + $column * $cap_pitch_x}]
        foreach row [list $row_low [expr {$row_low + 1}]] {
            place $unit ${prefix}_${column}_$row $cx [expr {$yc0 + $row * $cap_pitch_y}]
        }
        rect metal4 [expr {$cx + $centre - 4}] [expr {$gap_y - $cap_pitch_y / 2.0 + $plate_half_y - 0.1}] \
            [expr {$cx + $centre + 4}] [expr {$gap_y + $cap_pitch_y / 2.0 - $plate_half_y + 0.1}]
    }
    set far [expr {$x0 + $cap_pitch_x + $centre + 4}]
    hwire metal4 $gap_y [expr {min($x0 + $centre - 4, $landing)}] [expr {max($far, $landing)}] 0.8
    via3 $landing $gap_y
    return $gap_y
}

set yc0 [expr {$block_low + $cap_half_y}]
set right_x0 [expr {$cap_edge + $cap_half_x}]
set left_x0 [expr {-$cap_edge - $cap_half_x - $cap_pitch_x}]
set block_high [expr {$yc0 + 3 * $cap_pitch_y + $cap_half_y}]
rect metal3 [expr {$cap_edge - 1.5}] $block_low [expr {$right_x0 + $cap_pitch_x + $cap_half_x}] $block_high
rect metal3 [expr {$left_x0 - $cap_half_x}] $block_low [expr {-$cap_edge + 1.5}] $block_high

set gap_nbias [decap_group xcdec_nbias $left_x0 0 $yc0 $x_nbias]
set gap_vcasn [decap_group xcdec_vcasn $left_x0 2 $yc0 $x_vcasn]
set gap_vcasp [decap_group xcdec_vcasp $right_x0 0 $yc0 $x_vcasp]
set gap_pbias [decap_group xcdec_pbias $right_x0 2 $yc0 $x_pbias]
vwire metal3 $x_nbias [expr {min($nbias_bus, $gap_nbias)}] [expr {max($xtail_gate, $gap_nbias)}]
vwire metal3 $x_vcasn $vcasn_bus $gap_vcasn
via2 $x_vcasn $vcasn_bus
vwire metal3 $x_vcasp $vcasp_bus $gap_vcasp
via2 $x_vcasp $vcasp_bus
vwire metal3 $x_pbias $pbias_bus $gap_pbias
via2 $x_pbias $pbias_bus
via2 [expr {-$cap_edge + 0.8}] $ring2
via2 [expr {$cap_edge - 0.8}] $ring6

# ports
pin inpa metal2 0 $gate2
pin inpb metal2 0 [expr {$gate2 + 0.8}]
pin inna metal2 0 [expr {$gate2 + 1.6}]
pin innb metal2 0 [expr {$gate2 + 2.4}]
pin outp metal3 -$x_out $pcas_out
pin outn metal3 $x_out $pcas_out
pin foldp metal3 -$x_fold $source_foldp
pin foldn metal3 $x_fold $source_foldn
pin cmc metal2 0 $cmc_bus
pin nbias metal2 -4 $nbias_bus
pin pbias metal2 0 $pbias_bus
pin vcasn metal2 0 $vcasn_bus
pin vcasp metal2 0 $vcasp_bus
pin vdd metal2 0 $ring6
pin vss metal2 0 $ring1

select top cell
file mkdir $out_dir
gds write $out_dir/$cell.gds
quit -noprompt
