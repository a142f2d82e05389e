# HAUSH switched-capacitor common-mode feedback (haush_cmfb), drawn from kit generators

# device sizes, as in the schematic
set length 0.15
set sense_w 7.0
set sense_l 7.0
set refresh_w 4.8
set refresh_l 4.8
set switch_n_w 0.5
set switch_p_w 1.0
set short_w 4.0
set preset_n_w 2.0
set preset_p_w 4.0
set preset_cmc_w 0.5
set reset_cmc_w 0.5
set clamp_w 4.0

set cell haush_cmfb
set out_dir build/layout

# NMOS row, left half from the centre outward: name model width gate left right
set nmos_left [list \
    [list xmrp5 nfet_01v8 $switch_n_w ph2 rbp cmc] \
    [list xmrp2 nfet_01v8 $switch_n_w ph1 cmref rbp] \
    [list xmrp1 nfet_01v8 $switch_n_w ph1 rtp vcmo] \
    [list xmrp3 nfet_01v8 $switch_n_w ph2 outp rtp] \
    [list xmshp nfet_01v8 $short_w ph1 vcmo outp] \
    [list xmprpn nfet_01v8 $preset_n_w preset outp vcmo]]

# devices on the centre line of the NMOS row, at -1, 0 and +1 pitch
set nmos_centre [list \
    [list xmprc nfet_01v8 $preset_cmc_w preset cmref cmc] \
    [list xmclp nfet_01v8_lvt $clamp_w vcmo cmc vdd] \
    [list xmrst nfet_01v8 $reset_cmc_w ph1 cmc cmref]]

# PMOS row, left half from the centre outward
set pmos_left [list \
    [list xmrp4 pfet_01v8 $switch_p_w ph2_b rtp outp] \
    [list xmrp6 pfet_01v8 $switch_p_w ph1_b vcmo rtp] \
    [list xmprpp pfet_01v8 $preset_p_w preset_b outp vcmo]]

# generator geometry of a one-finger device with its gate contact on one side
set pitch 1.58
set half_x 0.79
set strip_x 0.22
set far_margin 0.475
array set gate_margin {n 0.785 p 0.835}
array set gate_pad {n 0.51 p 0.515}

# MIM generator: plate margin beyond the capacitor, wider on the side of its via3 strip
set plate_margin 0.2
set strip_margin 1.66

set track_pitch 0.6
set track_half 0.16
set vertical_half 0.2

proc grid {value} {
    set value [expr $value]
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr $x1]]um [grid [expr $y1]]um [grid [expr $x2]]um [grid [expr $y2]]um
    paint $layer
}

proc mirror {net} {
    return [string map {outp outn rtp rtn rbp rbn} $net]
}

proc mirror_name {name} {
    return [string map {rp rn shp shn prpn prnn prpp prnp} $name]
}

proc kind {model} {
    return [string index $model 0]
}

# vias with their metal pads, metals painted before the cut
proc via1 {x y} {
    rect metal1 $x-0.13 $y-0.16 $x+0.13 $y+0.16
    rect metal2 $x-0.13 $y-0.16 $x+0.13 $y+0.16
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}

proc via2 {x y} {
    rect metal2 $x-0.185 $y-0.14 $x+0.185 $y+0.14
    rect metal3 $x-0.2 $y-0.2 $x+0.2 $y+0.2
    rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
}

proc via3 {x y} {
    rect metal3 $x-0.2 $y-0.2 $x+0.2 $y+0.2
    rect metal4 $x-0.17 $y-0.2 $x+0.17 $y+0.2
    rect via3 $x-0.16 $y-0.16 $x+0.16 $y+0.16
}

proc mcon {x y} {
    rect metal1 $x-0.115 $y-0.145 $x+0.115 $y+0.145
    rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
}

# track extents, kept per channel and net so that p and n pieces stay apart
proc reach {channel net x half} {
    global extent
    set key $channel:$net
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $x - $half)}] [expr {max($high, $x + $half)}]]
    } else {
        set extent($key) [list [expr {$x - $half}] [expr {$x + $half}]]
    }
}

# a met1 stub from a device terminal to its track, with the via1 there
proc stub {channel net x y_from width} {
    global track
    set y [dict get $track($channel) $net]
    rect metal1 $x-$width/2 [expr {min($y, $y_from)}] $x+$width/2 [expr {max($y, $y_from)}]
    via1 $x $y
    reach $channel $net $x 0.13
}

# one-finger device with its guard ring, gate contact towards the phase channel
proc fet {name model w x edge gate left right rings} {
    global length half_x strip_x far_margin gate_margin gate_pad
    set type [kind $model]
    set height [expr {$w + $gate_margin($type) + $far_margin}]
    lassign $rings glc grc
    if {$edge eq "bottom"} {
        global nmos_bottom
        set y_low $nmos_bottom
        set contacts {topc 0 botc 1}
        set gate_y [expr {$y_low + $gate_pad($type)}]
        set strip_end [expr {$y_low + $gate_margin($type) + $w}]
        set channel upper
    } else {
        global pmos_top
        set y_low [expr {$pmos_top - $height}]
        set contacts {topc 1 botc 0}
        set gate_y [expr {$pmos_top - $gate_pad($type)}]
        set strip_end [expr {$pmos_top - $gate_margin($type) - $w}]
        set channel lower
    }
    box [grid [expr {$x - $half_x}]]um [grid $y_low]um [grid [expr {$x - $half_x}]]um [grid $y_low]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $length nf 1 m 1 \
        guard 1 glc $glc grc $grc {*}$contacts

    stub $channel $left [expr {$x - $strip_x}] $strip_end 0.23
    stub $channel $right [expr {$x + $strip_x}] $strip_end 0.23
    stub phase $gate $x $gate_y 0.26
    return [list $y_low [expr {$y_low + $height}]]
}

proc height {model w} {
    global gate_margin far_margin
    return [expr {$w + $gate_margin([kind $model]) + $far_margin}]
}

# MIM capacitor with its bottom edge at y_cap, origin at x, via3 strip towards the centre
proc mim {name w l x y_cap flip} {
    global plate_margin strip_margin
    set half_plate [expr {$w / 2.0 + ($plate_margin + $strip_margin) / 2.0}]
    box [grid [expr {$x - $half_plate}]]um [grid [expr {$y_cap - $plate_margin}]]um \
        [grid [expr {$x - $half_plate}]]um [grid [expr {$y_cap - $plate_margin}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

load $cell
drc off

# vertical plan, from the bottom rail up
set n_rows [llength $nmos_left]
set p_rows [llength $pmos_left]
set track(lower) [dict create outp 1.0 outn 1.0 vcmo 1.6 rtp 2.2 rtn 2.2]
set vdd_rail 0.25

set pmos_height [height nfet_01v8 $short_w]
foreach device $pmos_left {
    lassign $device name model w
    set pmos_height [expr {max($pmos_height, [height $model $w])}]
}
set pmos_top [expr {2.7 + $pmos_height}]

set phase_order {preset_b ph1_b ph2_b vss ph1 ph2 preset vcmo}
set track(phase) [dict create]
set y [expr {$pmos_top + 0.55}]
foreach net $phase_order {
    if {$net eq "vss"} {
        set y [expr {$y + 0.1}]
        dict set track(phase) vss $y
        set y [expr {$y + 0.7}]
    } else {
        dict set track(phase) $net $y
        set y [expr {$y + $track_pitch}]
    }
}
set nmos_bottom [expr {$y - 0.05}]

set nmos_height 0
foreach device [concat $nmos_left $nmos_centre] {
    lassign $device name model w
    set nmos_height [expr {max($nmos_height, [height $model $w])}]
}
set nmos_top [expr {$nmos_bottom + $nmos_height}]

set track(upper) [dict create]
set y [expr {$nmos_top + 0.5}]
foreach nets {vdd {outp outn} vcmo cmref {rtp rtn} {rbp rbn} cmc} {
    foreach net $nets {
        dict set track(upper) $net $y
    }
    set y [expr {$y + $track_pitch}]
}
set cmc_track [dict get $track(upper) cmc]
set cap_bottom [expr {$cmc_track + 1.2}]

# NMOS row
set n_edge [expr {($n_rows + 1) * $pitch + $half_x}]
set position -1
foreach device $nmos_centre {
    lassign $device name model w gate left right
    fet $name $model $w [expr {$position * $pitch}] bottom $gate $left $right {0 0}
    incr position
}
for {set index 0} {$index < $n_rows} {incr index} {
    lassign [lindex $nmos_left $index] name model w gate left right
    set x [expr {($index + 2) * $pitch}]
    set outer [expr {$index == $n_rows - 1}]
    fet $name $model $w -$x bottom $gate $left $right [list $outer 0]
    fet [mirror_name $name] $model $w $x bottom $gate [mirror $right] [mirror $left] [list 0 $outer]
}

# PMOS row, with the output short on the centre line
set mshd_half [expr {$half_x + 1.5}]
fet xmshd nfet_01v8 $short_w 0 top ph1 outp outn {1 1}
for {set index 0} {$index < $p_rows} {incr index} {
    lassign [lindex $pmos_left $index] name model w gate left right
    set x [expr {$mshd_half + $half_x + $index * $pitch}]
    set outer [expr {$index == $p_rows - 1}]
    lassign [fet $name $model $w -$x top $gate $left $right [list $outer 0]] p_low
    fet [mirror_name $name] $model $w $x top $gate [mirror $right] [mirror $left] [list 0 $outer]
}
set p_edge [expr {$x + $half_x}]

# substrate and well ties
set vss_rail [dict get $track(phase) vss]
foreach side {-1 1} {
    set x [expr {$side * $n_edge}]
    mcon $x [expr {$nmos_bottom + 0.4}]
    rect metal1 $x-0.115 $vss_rail $x+0.115 $nmos_bottom+0.4
    via1 $x $vss_rail
    reach phase vss $x 0.13

    set x [expr {$side * 0.6}]
    mcon $x $pmos_top
    rect metal1 $x-0.115 $pmos_top $x+0.115 $vss_rail
    via1 $x $vss_rail

    set x [expr {$side * $p_edge}]
    mcon $x [expr {$p_low + 0.4}]
    rect metal1 $x-0.115 $vdd_rail $x+0.115 $p_low+0.4
    via1 $x $vdd_rail
}

# capacitors: sense pair on the centre line, refresh pair outside
# The plates sit 1.2 um apart because a MIM wants 1.34 um to any unrelated met3 (capm.11).
set sense_half [expr {$sense_w / 2.0 + ($plate_margin + $strip_margin) / 2.0}]
set refresh_half [expr {$refresh_w / 2.0 + ($plate_margin + $strip_margin) / 2.0}]
set refresh_x [expr {2 * $sense_half + 1.2 + $refresh_half}]
mim xcsp $sense_w $sense_l -$sense_half $cap_bottom 0
mim xcsn $sense_w $sense_l $sense_half $cap_bottom 1
mim xcrp $refresh_w $refresh_l -$refresh_x $cap_bottom 0
mim xcrn $refresh_w $refresh_l $refresh_x $cap_bottom 1

# the two via3 strips of the cmc plates meet on the centre line
set strip_y [expr {$sense_l / 2.0 + 0.14}]
set sense_y [expr {$cap_bottom + $sense_l / 2.0}]
rect metal4 -0.5 $sense_y-$strip_y 0.5 $sense_y+$strip_y

# cmc from the plates straight down to its track
rect metal3 -0.3 $cmc_track 0.3 $cap_bottom+0.5
via2 0 $cmc_track
reach upper cmc 0 0.185

# outer verticals in met3, from the block edge inward
set vertical_x [expr {$n_edge + 0.95}]
foreach net {outp vcmo rtp vdd} {
    set column($net) $vertical_x
    set vertical_x [expr {$vertical_x + 0.8}]
}
set block_edge [expr {$vertical_x - 0.8 + $vertical_half + 0.2}]

proc vertical {x y1 y2} {
    rect metal3 $x-0.2 [expr {min($y1, $y2)}]-0.2 $x+0.2 [expr {max($y1, $y2)}]+0.2
}

# a top plate reached from below: met4 from the capacitor down to a via3 on a met3 riser
# The via3 lands 1.6 um below the capacitor, to keep the riser 1.2 um off the bottom plate (capm.2b).
proc top_plate {x_riser x_plate} {
    global cap_bottom
    set y [expr {$cap_bottom - 1.6}]
    via3 $x_riser $y
    rect metal4 [expr {min($x_riser, $x_plate)}]-0.17 $y-0.2 [expr {max($x_riser, $x_plate)}]+0.17 $y+0.2
    rect metal4 $x_plate-0.17 $y-0.2 $x_plate+0.17 $cap_bottom+0.4
    return $y
}

set refresh_capm_low [expr {$refresh_x + $refresh_half - $plate_margin - $refresh_w}]
foreach side {-1 1} {
    set outp [expr {$side < 0 ? "outp" : "outn"}]
    set rtp [expr {$side < 0 ? "rtp" : "rtn"}]
    set rbp [expr {$side < 0 ? "rbp" : "rbn"}]

    # output: upper and lower channels, and the sense capacitor top plate
    set x [expr {$side * $column(outp)}]
    vertical $x [dict get $track(upper) outp] [dict get $track(lower) outp]
    foreach channel {upper lower} {
        via2 $x [dict get $track($channel) outp]
        reach $channel $outp $x 0.185
    }
    set x [expr {$side * (2 * $sense_half - $plate_margin - 1.5)}]
    set y [top_plate $x $x]
    vertical $x $y [dict get $track(upper) outp]
    via2 $x [dict get $track(upper) outp]
    reach upper $outp $x 0.185

    # vcmo: upper channel, gate line of the clamp, lower channel
    set x [expr {$side * $column(vcmo)}]
    vertical $x [dict get $track(upper) vcmo] [dict get $track(lower) vcmo]
    foreach channel {upper phase lower} {
        via2 $x [dict get $track($channel) vcmo]
        reach $channel vcmo $x 0.185
    }

    # refresh top plate down to both channels
    set x [expr {$side * $column(rtp)}]
    set x_plate [expr {$side * max(abs($x), $refresh_capm_low + 0.6)}]
    set y [top_plate $x $x_plate]
    vertical $x $y [dict get $track(lower) rtp]
    foreach channel {upper lower} {
        via2 $x [dict get $track($channel) rtp]
        reach $channel $rtp $x 0.185
    }

    # refresh bottom plate from its track
    set x [expr {$side * ($refresh_x - $refresh_half + 0.8)}]
    rect metal3 $x-0.2 [dict get $track(upper) rbp]-0.2 $x+0.2 $cap_bottom+0.3
    via2 $x [dict get $track(upper) rbp]
    reach upper $rbp $x 0.185

    # vdd from the bottom rail to the clamp drain track
    set x [expr {$side * $column(vdd)}]
    vertical $x $vdd_rail [dict get $track(upper) vdd]
    via2 $x $vdd_rail
    via2 $x [dict get $track(upper) vdd]
    reach upper vdd $x 0.185
}

# ports reach past their last via, so that their labels sit on plain met2
foreach key {phase:ph1 phase:ph1_b phase:ph2 phase:ph2_b phase:preset phase:preset_b upper:outp upper:vcmo upper:cmref} {
    lassign $extent($key) low high
    set extent($key) [list [expr {$low - 0.5}] $high]
}
lassign $extent(upper:outn) low high
set extent(upper:outn) [list $low [expr {$high + 0.5}]]

# tracks, buses and rails in met2
foreach key [array names extent] {
    lassign [split $key :] channel net
    lassign $extent($key) low high
    set y [dict get $track($channel) $net]
    set half $track_half
    if {$net eq "vss"} {
        set half 0.25
    }
    rect metal2 $low $y-$half $high $y+$half
}
rect metal2 -$block_edge 0 $block_edge 0.5

# ports on metal
proc port_label {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

port_label vdd metal2 0 $vdd_rail
port_label vss metal2 0 $vss_rail
foreach net {ph1 ph1_b ph2 ph2_b preset preset_b} {
    port_label $net metal2 [lindex $extent(phase:$net) 0]+0.25 [dict get $track(phase) $net]
}
port_label outp metal2 [lindex $extent(upper:outp) 0]+0.25 [dict get $track(upper) outp]
port_label outn metal2 [lindex $extent(upper:outn) 1]-0.25 [dict get $track(upper) outn]
port_label vcmo metal2 [lindex $extent(upper:vcmo) 0]+0.25 [dict get $track(upper) vcmo]
port_label cmref metal2 [lindex $extent(upper:cmref) 0]+0.25 [dict get $track(upper) cmref]
port_label cmc metal3 0 $cap_bottom-0.5

select top cell
puts "haush_cmfb bbox [box values]"
file mkdir $out_dir
gds write $out_dir/$cell.gds
quit -noprompt
