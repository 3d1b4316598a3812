# Fine core layout

# Round to the 5 nm grid
proc layout_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, corners in um in any order
proc layout_rect {layer x1 y1 x2 y2} {
    set left [layout_snap [expr {min($x1, $x2)}]]
    set right [layout_snap [expr {max($x1, $x2)}]]
    set bottom [layout_snap [expr {min($y1, $y2)}]]
    set top [layout_snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Horizontal and vertical wires by their centre line
proc layout_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    layout_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc layout_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    layout_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via2 with its metal pads
proc layout_via2 {x y} {
    layout_rect metal2 [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    layout_rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    layout_rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Folders

# Vias and stacks
proc folder_via1 {x y} {
    layout_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    layout_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    layout_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc folder_mcon {x y} {
    layout_rect locali [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    layout_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    layout_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tie a guard ring or li point up to met2
proc folder_tap {x y} {
    folder_mcon $x $y
    folder_via1 $x $y
}

# Tie a guard ring up to a met3 strap
proc folder_stack {x y} {
    folder_mcon $x $y
    folder_via1 $x $y
    layout_via2 $x $y
}

# Outline half sizes of a generated MOSFET, from drawn cells of this PDK
proc folder_mos_size {device width length fingers bottom_contact} {
    # Short gates get alternate contacts on a wider pitch
    set alternate [expr {$fingers > 1 && $length < 0.5}]
    if {$alternate} {
        set pitch 0.48
        set bottom_contact 1
    } else {
        set pitch [expr {$length + 0.29}]
    }
    set half_x [expr {$fingers * $pitch / 2.0 + 0.57}]
    if {[string match *pfet* $device]} {
        set half_y [expr {$width / 2.0 + ($bottom_contact ? 0.83 : 0.655)}]
    } else {
        set half_y [expr {$width / 2.0 + ($bottom_contact ? 0.785 : 0.63)}]
    }
    return [list $half_x $half_y]
}

# Place one generated MOSFET centred at (cx, cy)
proc folder_mos {name device width length fingers cx cy {options {}}} {
    set alternate [expr {$fingers > 1 && $length < 0.5}]
    set bottom_contact [expr {$alternate || ![dict exists $options botc] || [dict get $options botc]}]
    set pitch [expr {$alternate ? 0.48 : $length + 0.29}]
    lassign [folder_mos_size $device $width $length $fingers $bottom_contact] half_x half_y

    # Without a bottom contact the generator shifts the fingers down
    if {[string match *pfet* $device]} {
        set pad_offset 0.32
        set core_shift [expr {$bottom_contact ? 0.0 : -0.18}]
    } else {
        set pad_offset 0.275
        set core_shift [expr {$bottom_contact ? 0.0 : -0.155}]
    }
    set cx [layout_snap $cx]
    set cy [layout_snap $cy]
    set left [layout_snap [expr {$cx - $half_x}]]
    set bottom [layout_snap [expr {$cy - $half_y}]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::$device $name w $width l $length nf $fingers guard 1 {*}$options
    lappend ::folder_instances $name

    # Check the centre against the formulas
    select cell $name
    set bounds [box values]
    set mid_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}]
    set mid_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]
    if {abs($mid_x - $cx) > 0.006 || abs($mid_y - $cy) > 0.006} {
        puts "folder: $name placed at ($mid_x, $mid_y), expected ($cx, $cy)"
    }
    select clear

    set core [expr {$cy + $core_shift}]
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
    }
    set top_pads {}
    set bottom_pads {}
    for {set j 0} {$j < $fingers} {incr j} {
        set x [expr {$cx + ($j - ($fingers - 1) / 2.0) * $pitch}]
        if {!$alternate || $j % 2 == 1} {lappend top_pads $x}
        if {$alternate && $j % 2 == 0} {lappend bottom_pads $x}
    }
    if {$alternate || $fingers == 1 && $length < 0.5} {
        set pad_half 0.145
    } else {
        set pad_half [expr {($length - 0.04) / 2.0}]
    }
    return [dict create name $name cx $cx cy $cy core $core width $width \
        half_x $half_x half_y $half_y stripes $stripes \
        top_pads $top_pads bottom_pads $bottom_pads pad_half $pad_half \
        top_y [expr {$core + $width / 2.0 + $pad_offset}] \
        bottom_y [expr {$core - $width / 2.0 - $pad_offset}]]
}

# Join the gate pads of one side with a met1 bar reaching x_tie
proc folder_gate_bar {device side x_tie} {
    set pads [dict get $device ${side}_pads]
    if {[llength $pads] == 0} {return}
    set half [dict get $device pad_half]
    set x1 [expr {min([tcl::mathfunc::min {*}$pads] - $half, $x_tie)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$pads] + $half, $x_tie)}]
    layout_hwire metal1 $x1 $x2 [dict get $device ${side}_y] 0.23
}

# Via1 on the chosen stripes at height y
proc folder_stripe_vias {device parity y} {
    set xs {}
    set i 0
    foreach x [dict get $device stripes] {
        if {$i % 2 == $parity} {
            folder_via1 $x $y
            lappend xs $x
        }
        incr i
    }
    return $xs
}

# Tie the chosen stripes to the bottom guard ring with li
proc folder_body_ties {device parity} {
    set ring [expr {[dict get $device cy] - [dict get $device half_y]}]
    set end [expr {[dict get $device core] - [dict get $device width] / 2.0 + 0.1}]
    set i 0
    foreach x [dict get $device stripes] {
        if {$i % 2 == $parity} {
            layout_rect locali [expr {$x - 0.085}] $ring [expr {$x + 0.085}] $end
        }
        incr i
    }
}

# Dummy with gate, source and drain tied to its own ring
proc folder_dummy {name device width cx cy} {
    set dummy [folder_mos $name $device $width 0.15 1 $cx $cy {viagate 0}]
    set half_x [dict get $dummy half_x]
    set half_y [dict get $dummy half_y]
    lassign [dict get $dummy stripes] left right
    layout_rect locali [expr {$cx - $half_x}] [expr {$cy - 0.25}] [expr {$left + 0.085}] [expr {$cy + 0.25}]
    layout_rect locali [expr {$right - 0.085}] [expr {$cy - 0.25}] [expr {$cx + $half_x}] [expr {$cy + 0.25}]
    layout_rect locali [expr {$cx - 0.085}] [dict get $dummy top_y] [expr {$cx + 0.085}] [expr {$cy + $half_y}]
    return $dummy
}

# Extend a met2 strap over [x1, x2] at y
proc folder_strap {x1 x2 y} {
    layout_hwire metal2 [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] $y 0.26
}

# Row of two split devices, dummy X Y Y X dummy
#
# Each of nets_x and nets_y is {gate drain source}. tracks maps every drain
# and source net to the height of its met2 strap, gate_lines maps every gate
# net except vss to the height of its met2 line below the row. Returns the
# row outline and the x span of each strap.
proc folder_pair_row {prefix device width length fingers cx cy nets_x nets_y tracks gate_lines {options {}}} {
    # Rings stay 0.3 um apart. Shared rings would stack the contact cuts of
    # two cells at different offsets, which fails the licon rules.
    set gap 0.47
    set half_x [lindex [folder_mos_size $device $width $length $fingers 1] 0]
    set dummy_half [lindex [folder_mos_size $device $width 0.15 1 1] 0]
    set total [expr {4 * $dummy_half + 8 * $half_x + 5 * $gap}]
    set left [expr {$cx - $total / 2.0}]

    # Place dummies and halves; a single finger has its gate contact on top alone, because
    # a lone bottom contact would leave a met1 pad under the minimum area
    set half_options $options
    if {$fingers == 1} {dict set half_options botc 0}
    set x [expr {$left + $dummy_half}]
    folder_dummy ${prefix}_dl $device $width $x $cy
    set x [expr {$x + $dummy_half + $gap + $half_x}]
    set halves {}
    foreach label {x1 y1 y2 x2} side {left left right right} {
        set nets [expr {[string index $label 0] eq "x" ? $nets_x : $nets_y}]
        set half [folder_mos ${prefix}_$label $device $width $length $fingers $x $cy $half_options]
        lappend halves [list $half $side $nets]
        set x [expr {$x + 2 * $half_x + $gap}]
    }
    set x [expr {$x - $half_x + $dummy_half}]
    folder_dummy ${prefix}_dr $device $width $x $cy

    # Join the rings in li, the substrate alone does not count for LVS
    set x $left
    foreach width_half [list $dummy_half $half_x $half_x $half_x $half_x $dummy_half] {
        set x [expr {$x + 2 * $width_half}]
        if {$x < $left + $total - 0.1} {
            layout_rect locali [expr {$x - 0.085}] [expr {$cy + 0.85}] [expr {$x + $gap + 0.085}] [expr {$cy + 1.15}]
        }
        set x [expr {$x + $gap}]
    }

    set spans [dict create]
    set ties [dict create]
    foreach entry $halves {
        lassign $entry half side nets
        lassign $nets gate drain source
        set hx [dict get $half cx]
        set tie [expr {$side eq "left" ? $hx - $half_x - $gap / 2.0 : $hx + $half_x + $gap / 2.0}]

        # Tie both gate bars at the gap
        folder_gate_bar $half top $tie
        folder_gate_bar $half bottom $tie
        set upper [expr {[dict get $half top_y] + 0.115}]
        set lower [expr {[dict get $half bottom_y] - 0.115}]
        if {$gate eq "vss"} {
            layout_vwire metal1 $tie $lower $upper 0.23
            set ring [expr {$side eq "left" ? $hx - $half_x : $hx + $half_x}]
            layout_hwire metal1 $tie $ring $cy 0.3
            folder_mcon $ring $cy
        } else {
            set line [dict get $gate_lines $gate]
            layout_vwire metal1 $tie [expr {$line - 0.16}] $upper 0.23
            folder_via1 $tie $line
            dict lappend ties $gate $tie
        }

        # Drains on odd stripes, sources on even
        foreach parity {1 0} net [list $drain $source] {
            set xs [folder_stripe_vias $half $parity [dict get $tracks $net]]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                lappend xs $low $high
            }
            dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    dict for {net span} $spans {
        folder_strap {*}$span [dict get $tracks $net]
    }
    return [dict create left $left right [expr {$left + $total}] \
        bottom [expr {$cy - $width / 2.0 - 0.785}] top [expr {$cy + $width / 2.0 + 0.785}] spans $spans ties $ties]
}

# Tail rows of one side, aligned to the centre line
#
# side is -1 (left) or 1 (right). A row carries one dummy finger at each end, or
# at its first end alone when its count is odd, so that no dummy meets a drain.
# Drains reach the vertical line at x_line, gates the vbt line at x = 0.
proc folder_tail_block {prefix side fingers row_fingers width length y0 x_line} {
    set gap 0.47
    set row 0
    set straps {}
    set rings {}
    while {$fingers > 0} {
        set count [expr {min($fingers, $row_fingers)}]
        set fingers [expr {$fingers - $count}]
        set odd [expr {$count % 2}]
        set total [expr {$count + 2 - $odd}]
        lassign [folder_mos_size sky130_fd_pr__nfet_01v8 $width $length $total 0] half_x half_y
        set cx [expr {$side * ($gap / 2.0 + $half_x)}]
        set cy [expr {$y0 + $half_y + $row * (2 * $half_y + $gap)}]
        set tail [folder_mos ${prefix}_$row sky130_fd_pr__nfet_01v8 $width $length $total $cx $cy {botc 0 viagate 0}]
        set pads [dict get $tail top_pads]
        set y_pad [dict get $tail top_y]
        set stripes [dict get $tail stripes]

        # Contact the active gates, bar to the centre line
        set gates [lrange $pads 1 [expr {$odd ? "end" : "end-1"}]]
        foreach x $gates {
            layout_rect viali [expr {$x - 0.085}] [expr {$y_pad - 0.085}] [expr {$x + 0.085}] [expr {$y_pad + 0.085}]
        }
        set active [dict replace $tail top_pads $gates]
        folder_gate_bar $active top 0.0

        # Tie the end fingers to the ring
        foreach x [lsort -unique [list [lindex $pads 0] [lindex $pads [expr {$odd ? 0 : "end"}]]]] {
            layout_rect locali [expr {$x - 0.085}] $y_pad [expr {$x + 0.085}] [expr {$cy + $half_y}]
        }

        # Drains on inner even stripes to the side line
        set y [dict get $tail core]
        set xs [list $x_line]
        set ring [expr {$cy - $half_y}]
        set end [expr {$y - $width / 2.0 + 0.1}]
        for {set i 0} {$i <= $total} {incr i} {
            set x [lindex $stripes $i]
            if {$i % 2 == 0 && $i > 0 && ($i < $total || $odd)} {
                folder_via1 $x $y
                lappend xs $x
            } else {
                layout_rect locali [expr {$x - 0.085}] $ring [expr {$x + 0.085}] $end
            }
        }
        folder_strap [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        folder_via1 $x_line $y
        lappend straps $y

        # Join the rings in li
        set inner [lindex $stripes [expr {$side < 0 ? $total - $odd : 0}]]
        if {$row > 0} {
            layout_rect locali [expr {$inner - 0.085}] [expr {$ring - $gap - 0.085}] \
                [expr {$inner + 0.085}] [expr {$ring + 0.085}]
        }
        lappend rings [list $cx $half_x $stripes]
        incr row
    }
    return [dict create straps $straps top [expr {$y0 + $row * (2 * $half_y + $gap) - $gap}] \
        first [lindex $rings 0] inner $inner]
}

# Via stack from a met1 bus to a met2 pin stub at the bottom edge
proc folder_pin_down {net x y_bus y_edge} {
    folder_via1 $x $y_bus
    layout_rect metal2 [expr {$x - 0.25}] $y_edge [expr {$x + 0.25}] [expr {$y_bus + 0.13}]
    folder_label $net metal2 $x [expr {$y_edge + 0.25}]
}

proc folder_label {net layer x y} {
    box [layout_snap $x]um [layout_snap $y]um [layout_snap $x]um [layout_snap $y]um
    label $net c $layer
}

# One quad with its tails
#
# Appends the height of every line that meets a bus to lines_out.
proc folder_slice {index y0 sizes gates drains tails x_side x_left x_right lines_out} {
    upvar $lines_out lines
    dict with sizes {}
    set gap 0.47
    set prefix q$index

    # Tail blocks on both sides
    lassign $tails fingers_p fingers_n
    set block_p [folder_tail_block ${prefix}_tp -1 $fingers_p $tail_row_fingers $tail_width $tail_length $y0 [expr {-$x_side}]]
    set block_n [folder_tail_block ${prefix}_tn 1 $fingers_n $tail_row_fingers $tail_width $tail_length $y0 $x_side]
    set tail_top [expr {max([dict get $block_p top], [dict get $block_n top])}]

    # Join the tail rings to each other and to the quad row
    set y_first [expr {$y0 + $tail_width / 2.0 + 0.63}]
    layout_rect locali -0.32 [expr {$y_first - 0.15}] 0.32 [expr {$y_first + 0.15}]
    set quad_bottom [expr {$tail_top + 0.9 + 2.1 + 0.9}]
    foreach block [list $block_p $block_n] {
        set x [dict get $block inner]
        layout_rect locali [expr {$x - 0.085}] [expr {[dict get $block top] - 0.085}] [expr {$x + 0.085}] [expr {$quad_bottom + 0.085}]
    }

    # Ground the tail blocks
    foreach block [list $block_p $block_n] {
        lassign [dict get $block first] cx half_x stripes
        foreach i {1 5 9 13} {
            if {$i < [llength $stripes]} {folder_stack [lindex $stripes $i] $y0}
        }
    }
    lappend lines(vss) $y0

    # Gate lines under the quad row
    set gate_lines [dict create]
    set y [expr {$tail_top + 0.9}]
    foreach net [lreverse $gates] {
        if {$net ne "vss" && ![dict exists $gate_lines $net]} {
            dict set gate_lines $net $y
            set y [expr {$y + 0.7}]
        }
    }
    set quad_half_y [expr {$quad_width / 2.0 + 0.785}]
    set yq [expr {$quad_bottom + $quad_half_y}]
    layout_rect locali -0.32 [expr {$yq + 0.85}] 0.32 [expr {$yq + 1.15}]

    # Quad row, pairs on tp and tn
    lassign $gates gate_a gate_b gate_c gate_d
    lassign $drains drain_a drain_b drain_c drain_d
    set tracks [dict create xp [expr {$yq + 1.4}] xn [expr {$yq + 0.0}] tp [expr {$yq - 1.4}] tn [expr {$yq - 1.4}]]
    set fingers [lindex $quad_fingers $index]
    set half_x [lindex [folder_mos_size sky130_fd_pr__nfet_01v8_lvt $quad_width $quad_length $fingers 1] 0]
    set dummy_half [lindex [folder_mos_size sky130_fd_pr__nfet_01v8_lvt $quad_width 0.15 1 1] 0]
    set half_width [expr {2 * $dummy_half + 4 * $half_x + 2.5 * $gap}]
    set row_p [folder_pair_row ${prefix}_p sky130_fd_pr__nfet_01v8_lvt $quad_width $quad_length $fingers \
        [expr {-$gap / 2.0 - $half_width}] $yq [list $gate_a $drain_a tp] [list $gate_b $drain_b tp] $tracks $gate_lines $quad_metal]
    set row_n [folder_pair_row ${prefix}_n sky130_fd_pr__nfet_01v8_lvt $quad_width $quad_length $fingers \
        [expr {$gap / 2.0 + $half_width}] $yq [list $gate_c $drain_c tn] [list $gate_d $drain_d tn] $tracks $gate_lines $quad_metal]

    # Tail nodes down the sides
    set low_p [tcl::mathfunc::min {*}[dict get $block_p straps]]
    set low_n [tcl::mathfunc::min {*}[dict get $block_n straps]]
    folder_strap [expr {-$x_side}] [lindex [dict get [dict get $row_p spans] tp] 0] [dict get $tracks tp]
    folder_via1 [expr {-$x_side}] [dict get $tracks tp]
    layout_vwire metal1 [expr {-$x_side}] [expr {$low_p - 0.16}] [expr {[dict get $tracks tp] + 0.16}] 0.26
    folder_strap [lindex [dict get [dict get $row_n spans] tn] 1] $x_side [dict get $tracks tn]
    folder_via1 $x_side [dict get $tracks tn]
    layout_vwire metal1 $x_side [expr {$low_n - 0.16}] [expr {[dict get $tracks tn] + 0.16}] 0.26
    folder_label tp$index metal1 [expr {-$x_side}] [dict get $tracks tp]
    folder_label tn$index metal1 $x_side [dict get $tracks tn]

    # Drain straps out to the right buses
    foreach net {xp xn} {
        set start [lindex [dict get [dict get $row_p spans] $net] 0]
        folder_strap $start [dict get $x_right $net] [dict get $tracks $net]
        folder_via1 [dict get $x_right $net] [dict get $tracks $net]
        lappend lines($net) [dict get $tracks $net]
    }

    # Gate lines out to the left buses
    dict for {net y} $gate_lines {
        set xs {}
        foreach row [list $row_p $row_n] {
            if {[dict exists $row ties $net]} {lappend xs {*}[dict get $row ties $net]}
        }
        set x_bus [dict get $x_left $net]
        folder_strap $x_bus [tcl::mathfunc::max {*}$xs] $y
        folder_via1 $x_bus $y
        lappend lines($net) $y
    }
    return [dict create top [expr {$yq + $quad_half_y}] tail_top $tail_top]
}

# Via1 and via2 on a met1 terminal
proc folder_stack_metal1 {x y} {
    folder_via1 $x $y
    layout_via2 $x $y
}

# Stacked rows of one device with its terminals brought to met1 stubs
#
# nets is {gate drain source}; a source named body goes to the guard ring.
# Returns the outline and a list of stubs {net x y}.
proc folder_block {name device width length fingers rows x_left y0 nets} {
    set gap 0.47
    lassign $nets gate drain source
    set stubs {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign [folder_mos_size $device $width $length $fingers 0] half_x half_y
        set cx [expr {$x_left + $half_x}]
        set cy [expr {$y0 + $half_y + $row * (2 * $half_y + $gap)}]
        set unit [folder_mos ${name}_$row $device $width $length $fingers $cx $cy {botc 0}]
        set x_gate [expr {$x_left - 0.45}]
        set x_drain [expr {$x_left + 2 * $half_x + 0.4}]
        set x_source [expr {$x_left + 2 * $half_x + 0.9}]
        set quarter [expr {$width / 4.0}]
        set core [dict get $unit core]

        # Gate bar to the left stub
        folder_gate_bar $unit top $x_gate
        if {$row == 0} {lappend stubs [list $gate $x_gate [dict get $unit top_y]]}

        # Drain on odd stripes
        set xs [folder_stripe_vias $unit 1 [expr {$core + $quarter}]]
        folder_strap [tcl::mathfunc::min {*}$xs] $x_drain [expr {$core + $quarter}]
        folder_via1 $x_drain [expr {$core + $quarter}]
        if {$row == 0} {lappend stubs [list $drain $x_drain [expr {$core + $quarter}]]}

        # Source on even stripes
        if {$source eq "body"} {
            folder_body_ties $unit 0
        } else {
            set xs [folder_stripe_vias $unit 0 [expr {$core - $quarter}]]
            folder_strap [tcl::mathfunc::min {*}$xs] $x_source [expr {$core - $quarter}]
            folder_via1 $x_source [expr {$core - $quarter}]
            if {$row == 0} {lappend stubs [list $source $x_source [expr {$core - $quarter}]]}
        }
        if {$row > 0} {
            set x [lindex [dict get $unit stripes] 0]
            layout_rect locali [expr {$x - 0.085}] [expr {$top - 0.085}] [expr {$x + 0.085}] [expr {$cy - $half_y + 0.085}]
        }
        set top [expr {$cy + $half_y}]
        set top_bar [dict get $unit top_y]
    }

    # Join the rows on their stubs
    if {$rows > 1} {
        foreach stub $stubs {
            lassign $stub net x y
            layout_vwire metal1 $x $y $top_bar 0.23
        }
    }
    return [dict create right [expr {$x_left + 2 * $half_x}] top $top \
        bottom $y0 ring [list [dict get $unit stripes] $y0] stubs $stubs]
}

# Channel of met2 tracks above a row of blocks
#
# Stubs rise in met1 to their track. reach maps a net to extra x points
# the track must cover. Returns the track heights.
proc folder_channel {y_bottom nets stubs reach} {
    set tracks [dict create]
    set y [expr {$y_bottom + 0.45}]
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.6}]
    }
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub net x y_start
        set y_track [dict get $tracks $net]
        layout_vwire metal1 $x [expr {min($y_start, $y_track) - 0.16}] [expr {$y_track + 0.16}] 0.23
        folder_via1 $x $y_track
        dict lappend spans $net $x
    }
    dict for {net xs} $reach {dict lappend spans $net {*}$xs}
    dict for {net xs} $spans {
        folder_strap [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $tracks $net]
    }
    return $tracks
}

# Place a generated res_high_po array centred at (cx, cy)
proc folder_resistor {name device width length count cx cy} {
    set pitch [expr {$width + 0.48}]
    set half_x [expr {$count * $pitch / 2.0 + 0.325}]
    set half_y [expr {$length / 2.0 + 2.645}]
    set left [layout_snap [expr {$cx - $half_x}]]
    set bottom [layout_snap [expr {$cy - $half_y}]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::$device $name w $width l $length nx $count guard 1
    lappend ::folder_instances $name
    set bodies {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bodies [expr {$cx + ($i - ($count - 1) / 2.0) * $pitch}]
    }
    set offset [expr {$half_y - 1.6475}]
    return [dict create bodies $bodies top_y [expr {$cy + $offset}] bottom_y [expr {$cy - $offset}] \
        half_x $half_x half_y $half_y]
}

# Bias resistor as three pieces in series
proc folder_series_resistor {name device width length x_left y0 nets} {
    lassign $nets first last
    set piece [expr {$length / 3.0}]
    set half_x [expr {3 * ($width + 0.48) / 2.0 + 0.325}]
    set half_y [expr {$piece / 2.0 + 2.645}]
    set array [folder_resistor $name $device $width $piece 3 [expr {$x_left + $half_x}] [expr {$y0 + $half_y}]]
    lassign [dict get $array bodies] one two three
    set top [dict get $array top_y]
    set bottom [dict get $array bottom_y]

    # Join the pieces
    layout_hwire metal1 $one $two $top 0.41
    layout_hwire metal1 $two $three $bottom 0.41

    # First end to a stub on the left, last end straight up
    set x_stub [expr {$x_left - 0.45}]
    layout_hwire metal1 $x_stub $one $bottom 0.3
    return [dict create right [expr {$x_left + 2 * $half_x}] top [expr {$y0 + 2 * $half_y}] \
        stubs [list [list $first $x_stub $bottom] [list $last $three $top]]]
}

proc folder_draw {cellname kind} {
    load $cellname -silent
    select top cell
    erase *
    select clear
    snap internal
    set ::folder_instances {}

    # Device sizes
    set quad_width 10.0         ;# 10 um fingers of the W=40 nf=4 quad devices
    set quad_length 0.15
    set quad_metal {viasrc 30 viadrn 30}   ;# met1 on the middle 30% of each stripe, just over the three tracks, to cut drain-source coupling
    set tail_width 4.0          ;# 4 um fingers at L=0.5, as the tail bias diode MBX
    set tail_length 0.5
    set tail_row_fingers 22     ;# 44 fingers fold into two rows under a quad
    set cg_width 5.0            ;# MCP/MCN W=40 nf=8
    set cg_fingers 4
    set source_width 8.0        ;# MSP/MSN, 8 um fingers
    set source_length 2.0
    set load_width 5.73
    set load_length 25.0
    set mirror_width 2.0        ;# MBN, MBT, MBM, 2 um fingers at L=1 as the bias diode
    set mirror_length 1.0
    set mirror_fingers {8 8 4}  ;# MBN and MBT nf=16 in two rows, MBM nf=4
    set mirror_rows {2 2 1}
    set reference_widths {8.0 4.0 4.0 3.9}   ;# MBP W=8 nf=1, MBD W=16 nf=4, MBC W=32 nf=8, MBB W=3.9 nf=1
    set reference_lengths {2.0 1.0 1.0 2.0}
    set reference_fingers {1 4 4 1}
    set reference_rows {1 1 2 1}             ;# MBC in two rows of four
    set reference_devices {pfet_01v8_lvt pfet_01v8 pfet_01v8 pfet_01v8_lvt}
    set follower_width 5.4      ;# MFP/MFN W=5.4 nf=1
    set replica_width 1.0       ;# MCR W=1 nf=1
    set drop_width 1.41         ;# RM, three pieces in series
    set drop_length 12.69

    # Quads and tails of each kind
    if {$kind eq "folder"} {
        set quads 7
        set quad_fingers {2 2 2 2 2 2 2}
        set tail_fingers {{44 44} {44 44} {44 44} {44 44} {44 44} {44 44} {44 46}}
        set dummy_quad 6
        set last_drains {xn xp xn xp}
        set source_fingers 12   ;# W=192 nf=24 in two halves
        set follower_gates {refp5 refn0}
    } else {
        set quads 8
        set quad_fingers {2 2 2 2 2 2 2 1}
        set tail_fingers {{44 44} {44 44} {44 44} {44 44} {44 44} {44 44} {44 44} {22 22}}
        set dummy_quad 7
        set last_drains {xn xp xp xn}
        set source_fingers 13   ;# W=208 nf=26 in two halves
        set follower_gates {refp6 refn0}
    }
    set sizes [dict create quad_width $quad_width quad_length $quad_length quad_fingers $quad_fingers quad_metal $quad_metal \
        tail_width $tail_width tail_length $tail_length tail_row_fingers $tail_row_fingers]

    # Bus positions
    set gap 0.47
    lassign [folder_mos_size sky130_fd_pr__nfet_01v8 $tail_width $tail_length [expr {$tail_row_fingers + 2}] 0] tail_half_x
    lassign [folder_mos_size sky130_fd_pr__nfet_01v8_lvt $quad_width $quad_length [lindex $quad_fingers 0] 1] quad_half_x
    set quad_row_half [expr {$gap / 2.0 + 4 * 0.79 + 8 * $quad_half_x + 5 * $gap}]
    # Width of the references, followers, tail bias diode and drop resistor in their row,
    # which must end short of the right buses
    set bias_width [expr {3 * ($drop_width + 0.48) + 0.65}]
    foreach width $reference_widths length $reference_lengths fingers $reference_fingers {
        set half [lindex [folder_mos_size sky130_fd_pr__pfet_01v8 $width $length $fingers 0] 0]
        set bias_width [expr {$bias_width + 2 * $half + 1.4}]
    }
    foreach width [list $follower_width $follower_width $replica_width] {
        set half [lindex [folder_mos_size sky130_fd_pr__nfet_01v8_lvt $width 0.15 1 0] 0]
        set bias_width [expr {$bias_width + 2 * $half + 1.8}]
    }
    set half [lindex [folder_mos_size sky130_fd_pr__nfet_01v8 $tail_width $tail_length 8 0] 0]
    set bias_width [expr {$bias_width + 2 * $half + 1.8}]
    set x_side [expr {max($quad_row_half, $gap / 2.0 + 2 * $tail_half_x, $bias_width / 2.0) + 0.5}]
    set x_start [expr {0.5 - $x_side}]
    set dummy_half [lindex [folder_mos_size sky130_fd_pr__nfet_01v8_lvt $quad_width 0.15 1 1] 0]
    set left_nets {vbn vinp vinn}
    for {set k 0} {$k < $quads} {incr k} {
        if {$k != $dummy_quad} {lappend left_nets refp$k refn$k}
    }
    lappend left_nets vcg
    set x_left [dict create]
    set i 0
    foreach net $left_nets {
        dict set x_left $net [expr {-$x_side - 0.8 - $i * 0.7}]
        incr i
    }
    set x_right [dict create xp [expr {$x_side + 0.8}] vbp [expr {$x_side + 2.0}] xn [expr {$x_side + 3.2}] \
        vdd [expr {$x_side + 4.0}] vss [expr {$x_side + 4.8}]]
    array set lines {}
    set y_edge 0.0

    # Bias mirrors
    set y_row [expr {$y_edge + 1.2}]
    set x $x_start
    set stubs {}
    set top $y_row
    foreach name {mbn mbt mbm} nets {{vbn vbp body} {vbn vf body} {vbn vbc body}} \
        fingers $mirror_fingers rows $mirror_rows {
        set block [folder_block $name sky130_fd_pr__nfet_01v8 $mirror_width $mirror_length $fingers $rows $x $y_row $nets]
        lappend stubs {*}[dict get $block stubs]
        lassign [dict get $block ring] stripes y_ring
        foreach i {2 6} {
            if {$i < [llength $stripes]} {folder_stack [lindex $stripes $i] $y_ring}
        }
        set x [expr {[dict get $block right] + 2.0}]
        set top [expr {max($top, [dict get $block top])}]
    }
    lappend lines(vss) $y_row
    set y_mirror $y_row
    set y_mirror_top $top
    set risers [dict create vf [dict get $x_right xp] vbc [dict get $x_right xn]]
    set tracks [folder_channel $top {vbn vbp vf vbc} $stubs [dict create \
        vbn [dict get $x_left vbn] vbp [dict get $x_right vbp] vf [dict get $risers vf] vbc [dict get $risers vbc]]]
    foreach net {vbn vbp} {
        lappend lines($net) [dict get $tracks $net]
        folder_via1 [dict get [expr {$net eq "vbn" ? $x_left : $x_right}] $net] [dict get $tracks $net]
    }
    set y_risers {}
    foreach net {vf vbc} {
        folder_via1 [dict get $risers $net] [dict get $tracks $net]
        lappend y_risers [dict get $tracks $net]
    }
    set y_row [expr {[dict get $tracks vbc] + 0.9}]

    # Bias references and followers
    set x $x_start
    set stubs {}
    set top $y_row
    foreach name {mbp mbd mbc mbb} nets {{vbp vbp body} {vbc vbc body} {vbc vcg body} {vbp vbt body}} \
        width $reference_widths length $reference_lengths fingers $reference_fingers rows $reference_rows \
        device $reference_devices {
        set block [folder_block $name sky130_fd_pr__$device $width $length $fingers $rows $x $y_row $nets]
        lappend stubs {*}[dict get $block stubs]
        lassign [dict get $block ring] stripes y_ring
        folder_stack [lindex $stripes 0] $y_ring
        set x [expr {[dict get $block right] + 1.4}]
        set top [expr {max($top, [dict get $block top])}]
    }
    set y_vdd_bias $y_row

    # Merge the wells of the references
    layout_rect nwell [expr {$x_start - 0.265}] [expr {$y_row - 0.265}] [expr {$x - 1.4 + 0.265}] [expr {$top + 0.265}]
    set x_follower $x
    foreach name {mfp mfn mcr} width [list $follower_width $follower_width $replica_width] \
        nets [list [list [lindex $follower_gates 0] vdd vf] [list [lindex $follower_gates 1] vdd vf] {vcg vcg vx}] {
        set block [folder_block $name sky130_fd_pr__nfet_01v8_lvt $width 0.15 1 1 $x $y_row $nets]
        lappend stubs {*}[dict get $block stubs]
        set x [expr {[dict get $block right] + 1.8}]
        set top [expr {max($top, [dict get $block top])}]
    }
    set block [folder_block mbx sky130_fd_pr__nfet_01v8 $tail_width $tail_length 4 1 $x $y_row {vbt vbt body}]
    lappend stubs {*}[dict get $block stubs]

    # Ground the tail bias diode's ring on the vss strap of the mirror row, which no stub crosses here
    set x_ground [lindex [lindex [dict get $block ring] 0] 2]
    folder_mcon $x_ground $y_row
    layout_vwire metal1 $x_ground [expr {$y_mirror - 0.16}] [expr {$y_row + 0.16}] 0.23
    folder_via1 $x_ground $y_mirror
    layout_via2 $x_ground $y_mirror
    set x [expr {[dict get $block right] + 1.8}]
    set top [expr {max($top, [dict get $block top])}]
    set drop [folder_series_resistor rm sky130_fd_pr__res_high_po_1p41 $drop_width $drop_length $x $y_row {vf vx}]

    # Join the follower rings in li and down to the mirrors
    layout_rect locali [expr {$x_follower - 0.085}] [expr {$y_row - 0.085}] [expr {$x + 0.085}] [expr {$y_row + 0.085}]
    layout_rect locali [expr {$x_follower + 0.6}] [expr {$y_mirror_top - 0.085}] [expr {$x_follower + 0.77}] [expr {$y_row + 0.085}]
    lappend stubs {*}[dict get $drop stubs]
    set top [expr {max($top, [dict get $drop top])}]
    set reach [dict create vbt 0.0 vbp [dict get $x_right vbp] vf [dict get $risers vf] \
        vbc [dict get $risers vbc] vcg [dict get $x_left vcg] vdd [dict get $x_right vdd] \
        [lindex $follower_gates 0] [dict get $x_left [lindex $follower_gates 0]] \
        [lindex $follower_gates 1] [dict get $x_left [lindex $follower_gates 1]]]
    # Keep vbt on top so that the centre line meets no stub
    set nets [list vbp vf vbc vcg vx vdd {*}$follower_gates vbt]
    set tracks [folder_channel $top $nets $stubs $reach]
    foreach net [list vcg {*}$follower_gates] {
        folder_via1 [dict get $x_left $net] [dict get $tracks $net]
        lappend lines($net) [dict get $tracks $net]
    }
    folder_via1 [dict get $x_right vbp] [dict get $tracks vbp]
    lappend lines(vbp) [dict get $tracks vbp]
    foreach net {vf vbc} y_low $y_risers {
        set x [dict get $risers $net]
        folder_via1 $x [dict get $tracks $net]
        layout_vwire metal1 $x [expr {$y_low - 0.16}] [expr {[dict get $tracks $net] + 0.16}] 0.23
    }
    set y_vdd_track [dict get $tracks vdd]
    set y_vbt_low [dict get $tracks vbt]
    set y_base [expr {[dict get $tracks [lindex $nets end]] + 0.9}]

    # Quad slices
    for {set k 0} {$k < $quads} {incr k} {
        if {$k == $dummy_quad} {
            set gates {vinp vss vinn vss}
        } else {
            set gates [list vinp refp$k vinn refn$k]
        }
        if {$k == $dummy_quad} {
            set drains $last_drains
        } elseif {$k % 2 == 0} {
            set drains {xp xn xn xp}
        } else {
            set drains {xn xp xp xn}
        }
        set slice [folder_slice $k $y_base $sizes $gates $drains [lindex $tail_fingers $k] \
            $x_side $x_left $x_right lines]
        set vbt_top [dict get $slice tail_top]
        set y_base [expr {[dict get $slice top] + $gap}]
    }

    # Tail bias line up the centre
    layout_vwire metal1 0.0 [expr {$y_vbt_low - 0.16}] $vbt_top 0.3
    folder_via1 0.0 $y_vbt_low
    folder_label vbt metal1 0.0 [expr {$y_vbt_low + 1.0}]

    # Off devices on xp and xn, folder only
    if {$kind eq "folder"} {
        set half_width [expr {($quad_row_half - $gap / 2.0) / 2.0}]
        set yc [expr {$y_base + $quad_width / 2.0 + 0.785}]
        set tracks [dict create xp [expr {$yc + 1.4}] xn [expr {$yc + 0.0}] vss [expr {$yc - 1.4}]]
        set row [folder_pair_row off sky130_fd_pr__nfet_01v8_lvt $quad_width $quad_length [lindex $quad_fingers 0] \
            [expr {-$gap / 2.0 - $half_width}] $yc {vss xp vss} {vss xn vss} $tracks {} $quad_metal]
        set x [expr {[dict get $row left] + $dummy_half}]
        layout_rect locali [expr {$x - 0.085}] [expr {$y_base - $gap - 0.085}] [expr {$x + 0.085}] [expr {$y_base + 0.085}]
        lassign [dict get [dict get $row spans] vss] low high
        folder_strap [dict get $row left] $low [dict get $tracks vss]
        folder_tap [dict get $row left] [dict get $tracks vss]
        foreach net {xp xn} {
            set start [lindex [dict get [dict get $row spans] $net] 0]
            folder_strap $start [dict get $x_right $net] [dict get $tracks $net]
            folder_via1 [dict get $x_right $net] [dict get $tracks $net]
            lappend lines($net) [dict get $tracks $net]
        }
        set y_base [expr {[dict get $row top] + $gap}]
    }

    # Common-gate pair
    set y_line [expr {$y_base + 0.3}]
    set cg_half_x [lindex [folder_mos_size sky130_fd_pr__nfet_01v8_lvt $cg_width 0.15 $cg_fingers 1] 0]
    set cg_half [expr {2 * $dummy_half + 4 * $cg_half_x + 2.5 * $gap}]
    set cg_x [expr {$gap / 2.0 + $cg_half}]
    set cg_y [expr {$y_base + 0.8 + $cg_width / 2.0 + 0.785}]
    set tracks [dict create outp [expr {$cg_y + 1.5}] outn [expr {$cg_y + 0.7}] \
        xp [expr {$cg_y - 0.7}] xn [expr {$cg_y - 1.5}]]
    set row [folder_pair_row cg sky130_fd_pr__nfet_01v8_lvt $cg_width 0.15 $cg_fingers $cg_x $cg_y \
        {vcg outp xp} {vcg outn xn} $tracks [dict create vcg $y_line]]
    set spans [dict get $row spans]
    folder_strap [dict get $x_left vcg] [tcl::mathfunc::max {*}[dict get [dict get $row ties] vcg]] $y_line
    folder_via1 [dict get $x_left vcg] $y_line
    lappend lines(vcg) $y_line
    foreach net {xp xn} {
        folder_strap [lindex [dict get $spans $net] 0] [dict get $x_right $net] [dict get $tracks $net]
        folder_via1 [dict get $x_right $net] [dict get $tracks $net]
        lappend lines($net) [dict get $tracks $net]
    }
    set cg_top [dict get $row top]

    # Ground the pair and the loads
    set y_ring [expr {$y_base + 0.8}]
    set x [dict get $row left]
    foreach width_half [list $dummy_half $cg_half_x $cg_half_x $cg_half_x $cg_half_x $dummy_half] {
        folder_stack [expr {$x + $width_half}] $y_ring
        set x [expr {$x + 2 * $width_half + $gap}]
    }
    lappend lines(vss) $y_ring

    # Current sources above the pair
    lassign [folder_mos_size sky130_fd_pr__pfet_01v8 $source_width $source_length $source_fingers 0] ms_half_x ms_half_y
    set ms_x [expr {$x_side - 0.5 - $ms_half_x}]
    set y [expr {$cg_top + 1.0}]
    set index 0
    set x_bridge [expr {$ms_x + (2 - $source_fingers / 2.0) * ($source_length + 0.29)}]
    foreach net {dummy xp xn xn xp dummy} {
        set cy [expr {$y + $ms_half_y}]
        if {$index > 0} {
            layout_rect locali [expr {$x_bridge - 0.085}] [expr {$y - $gap - 0.085}] [expr {$x_bridge + 0.085}] [expr {$y + 0.085}]
        }
        if {$net eq "dummy"} {
            set dummy [folder_mos ms$index sky130_fd_pr__pfet_01v8_lvt $source_width $source_length $source_fingers \
                $ms_x $cy {botc 0 viagate 0}]
            folder_body_ties $dummy 0
            folder_body_ties $dummy 1
            foreach x [dict get $dummy top_pads] {
                layout_rect locali [expr {$x - 0.085}] [dict get $dummy top_y] [expr {$x + 0.085}] [expr {$cy + $ms_half_y}]
            }
            set y [expr {$cy + $ms_half_y + $gap}]
            incr index
            continue
        }
        set source [folder_mos ms$index sky130_fd_pr__pfet_01v8_lvt $source_width $source_length $source_fingers \
            $ms_x $cy {botc 0}]
        set x_gate [expr {$ms_x + $ms_half_x + 0.45}]
        folder_gate_bar $source top $x_gate
        folder_via1 $x_gate [dict get $source top_y]
        folder_strap $x_gate [dict get $x_right vbp] [dict get $source top_y]
        folder_via1 [dict get $x_right vbp] [dict get $source top_y]
        lappend lines(vbp) [dict get $source top_y]
        set core [dict get $source core]
        set xs [folder_stripe_vias $source 1 $core]
        folder_strap [tcl::mathfunc::min {*}$xs] [dict get $x_right $net] $core
        folder_via1 [dict get $x_right $net] $core
        lappend lines($net) $core
        folder_body_ties $source 0
        set stripes [dict get $source stripes]
        foreach i [list 2 [expr {[llength $stripes] - 3}]] {
            folder_stack [lindex $stripes $i] $y
        }
        lappend lines(vdd) $y
        set y [expr {$cy + $ms_half_y + $gap}]
        incr index
    }
    set ms_top [expr {$y - $gap}]
    set ms_left [expr {$ms_x - $ms_half_x}]

    # Loads beside the current sources
    set load_half_x [expr {($load_width + 0.48) + 0.325}]
    set load_half_y [expr {$load_length / 2.0 + 2.645}]
    set load_x [expr {min($ms_left, [dict get $row left]) - 1.0 - $load_half_x}]
    set load_y [expr {$y_base + 0.8 + $load_half_y}]
    set load [folder_resistor rl sky130_fd_pr__res_high_po_5p73 $load_width $load_length 2 $load_x $load_y]
    lassign [dict get $load bodies] x_outn x_outp
    folder_stack $load_x [expr {$y_base + 0.8}]
    set y_vdd_load [dict get $load bottom_y]
    foreach x [list $x_outn $x_outp] {
        folder_stack_metal1 [expr {$x - 2.2}] $y_vdd_load
        folder_stack_metal1 [expr {$x + 2.2}] $y_vdd_load
    }
    lappend lines(vdd) $y_vdd_load
    set y_out_top [dict get $load top_y]
    foreach net {outp outn} x [list $x_outp $x_outn] {
        lassign [dict get $spans $net] low high
        folder_strap $x $low [dict get $tracks $net]
        folder_via1 $x $y_out_top
        set out_x($net) $x
        set out_y($net) [dict get $tracks $net]
    }

    # Right buses
    foreach net {xp xn vbp} {
        set x [dict get $x_right $net]
        set low [tcl::mathfunc::min {*}$lines($net)]
        layout_vwire metal1 $x [expr {$low - 0.16}] [expr {[tcl::mathfunc::max {*}$lines($net)] + 0.16}] 0.23
        folder_label $net metal1 $x $low
    }

    # Left buses and their pins
    foreach net $left_nets {
        if {![info exists lines($net)]} {continue}
        set x [dict get $x_left $net]
        set reach [expr {[tcl::mathfunc::max {*}$lines($net)] + 0.16}]
        if {$net eq "vcg"} {
            layout_vwire metal1 $x [expr {[tcl::mathfunc::min {*}$lines($net)] - 0.16}] $reach 0.23
            folder_label $net metal1 $x [tcl::mathfunc::min {*}$lines($net)]
        } else {
            layout_vwire metal1 $x [expr {$y_edge + 0.3}] $reach 0.23
            folder_pin_down $net $x [expr {$y_edge + 0.6}] $y_edge
        }
    }

    # Supply joins on the right
    set x_vdd [dict get $x_right vdd]
    set x_vss [dict get $x_right vss]
    lappend lines(vdd) $y_vdd_bias
    foreach y $lines(vss) {layout_via2 $x_vss $y}
    foreach y $lines(vdd) {layout_via2 $x_vdd $y}
    layout_vwire metal2 $x_vss [tcl::mathfunc::min {*}$lines(vss)] [tcl::mathfunc::max {*}$lines(vss)] 0.41
    layout_vwire metal2 $x_vdd [expr {min($y_vdd_track, [tcl::mathfunc::min {*}$lines(vdd)])}] \
        [tcl::mathfunc::max {*}$lines(vdd)] 0.41
    folder_strap [dict get $x_right vbp] $x_vdd $y_vdd_track

    # Output pins to the top edge
    select top cell
    lassign [box values] left bottom right top
    set y_top [expr {$top * 0.005 + 0.5}]
    foreach net {outp outn} {
        layout_vwire metal2 $out_x($net) $out_y($net) $y_top 0.5
        folder_label $net metal2 $out_x($net) [expr {$y_top - 0.25}]
    }

    # Power straps across the cell
    select top cell
    lassign [box values] left bottom right top
    set left [expr {$left * 0.005}]
    set right [expr {$right * 0.005}]
    foreach net {vss vdd} {
        foreach y $lines($net) {layout_hwire metal3 $left $right $y 1.0}
        folder_label $net metal3 [expr {$left + 0.5}] [lindex $lines($net) 0]
    }

    # Move the lower-left corner to the origin
    select top cell
    lassign [box values] left bottom right top
    set shift_y [expr {$bottom * 0.005}]
    select area
    foreach name $::folder_instances {select more cell $name}
    if {$left < 0} {move e [expr {-$left}]} elseif {$left > 0} {move w $left}
    if {$bottom < 0} {move n [expr {-$bottom}]} elseif {$bottom > 0} {move s $bottom}
    select clear
    select top cell
    lassign [box values] left bottom right top
    select clear
    set bounds [list [expr {$left * 0.005}] [expr {$bottom * 0.005}] [expr {$right * 0.005}] [expr {$top * 0.005}]]

    # Keep the strap heights for the supply stripes of the level above
    foreach net {vss vdd} {
        set ::folder_straps($cellname,$net) {}
        foreach y $lines($net) {
            lappend ::folder_straps($cellname,$net) [expr {$y - $shift_y}]
        }
    }
    puts "folder: $cellname drawn, bounding box $bounds um"
    return $bounds
}


# Interpolation ring

proc ring_um {value} {
    return [format "%.3fum" [layout_snap $value]]
}

proc ring_hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    layout_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc ring_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    layout_rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via1 array of the given size, centred at (x, y)
proc ring_via1 {x y {width 0.58} {height 0.58}} {
    set x [layout_snap $x]
    set y [layout_snap $y]
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    set metal_x [expr {$half_x + 0.12}]
    set metal_y [expr {$half_y + 0.12}]
    layout_rect metal1 [expr {$x - $metal_x}] [expr {$y - $metal_y}] [expr {$x + $metal_x}] [expr {$y + $metal_y}]
    layout_rect metal2 [expr {$x - $metal_x}] [expr {$y - $metal_y}] [expr {$x + $metal_x}] [expr {$y + $metal_y}]
    layout_rect via1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc ring_via2 {x y} {
    set x [layout_snap $x]
    set y [layout_snap $y]
    layout_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    layout_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    layout_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ring_label {name layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box [ring_um $left] [ring_um $bottom] [ring_um $right] [ring_um $top]
    label $name c $layer
    port make
}

# Place a generated resistor with its centre at (x, y)
# The generator puts the lower left corner of the new cell at the box, so the cell is moved afterwards by the
# centre of its own bounding box, which is symmetric about the resistors.
proc ring_resistor {name x y width length count guard} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name \
        w $width l $length nx $count guard $guard
    select cell $name
    set bounds [box values]
    set scale 0.005
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) * $scale / 2.0}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) * $scale / 2.0}]
    set shift_x [expr {$x - $centre_x}]
    set shift_y [expr {$y - $centre_y}]
    if {$shift_x >= 0} {move e [ring_um $shift_x]} else {move w [ring_um [expr {-$shift_x}]]}
    if {$shift_y >= 0} {move n [ring_um $shift_y]} else {move s [ring_um [expr {-$shift_y}]]}
    select clear
}

# Draw a p+ tap guard ring inside the given li outline
proc ring_guard {left bottom right top} {
    set strip 0.17
    set corner 0.48             ;# contacts stop short of the corners, as in the generator's ring
    set margin 0.18
    layout_rect pwell [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]
    foreach layer {psubdiff locali} {
        layout_rect $layer $left $bottom $right [expr {$bottom + $strip}]
        layout_rect $layer $left [expr {$top - $strip}] $right $top
        layout_rect $layer $left $bottom [expr {$left + $strip}] $top
        layout_rect $layer [expr {$right - $strip}] $bottom $right $top
    }
    layout_rect psubdiffcont [expr {$left + $corner}] $bottom [expr {$right - $corner}] [expr {$bottom + $strip}]
    layout_rect psubdiffcont [expr {$left + $corner}] [expr {$top - $strip}] [expr {$right - $corner}] $top
    layout_rect psubdiffcont $left [expr {$bottom + $corner}] [expr {$left + $strip}] [expr {$top - $corner}]
    layout_rect psubdiffcont [expr {$right - $strip}] [expr {$bottom + $corner}] $right [expr {$top - $corner}]
}

# Met2 riser from a segment pad to its node track
proc ring_riser {x pad level wire} {
    ring_via1 $x $pad
    ring_vwire metal2 $x $pad $level $wire
    ring_via1 $x $level
}

# Name the ring node at an index along one half
proc ring_node {half index} {
    if {$index == 0 || $index == 16} {
        if {($half eq "p") == ($index == 0)} {return fap} else {return fan}
    }
    if {$index % 4 == 0} {
        return "f[lindex {a b c d} [expr {$index / 4}]]$half"
    }
    if {$index % 2 == 1} {return "t$index$half"}
    return "s$index$half"
}

# Tie a dummy's pads to the side strip of its guard ring
proc ring_tie_side {pad_edge strip_inner strip_outer pad_bottom pad_top} {
    if {$strip_outer < $strip_inner} {set sign -1} else {set sign 1}
    layout_rect metal1 $pad_edge $pad_bottom [expr {$strip_outer + $sign * 0.06}] $pad_top
    layout_rect viali $strip_inner [expr {$pad_bottom + 0.1}] $strip_outer [expr {$pad_top - 0.1}]
}

proc ring_draw {cellname} {
    # Resistor sizes
    set width 5.73              ;# widest res_high_po, for matching
    set segment_length 3.32     ;# 260 ohm ring segment
    set folder_length 8.27      ;# 540 ohm series resistor on a folder node
    set quarter_length 1.2      ;# 140 ohm series resistor on a quarter tap

    # Grid and wiring
    set pitch [expr {$width + 0.48}]    ;# the generator's own array pitch
    set columns 34              ;# 32 segments and one dummy at each end
    set lane 1.8                ;# through wires clear of the stubs at column centre
    set track_pitch 1.1
    set leg_pitch 0.8
    set wire 0.5
    set drop_offset 1.65        ;# folder drops sit left of the stubs, clear of the vss stacks
    set drop_wire 1.9           ;# about 1 ohm from a top pad to the rails
    set rail_wire 1.5           ;# about 16 ohm for the folder A closure across the array
    set rail_gap 1.5
    set pin_wire 0.5            ;# every output wire is pin width end to end
    set meander_reach 5.0       ;# keeps a meander leg clear of the next column

    # Generator geometry
    set body_trim 0.16          ;# drawn body is this much shorter than l
    set contact_length 2.16
    set pad_offset 1.0775       ;# pad centre beyond the body end
    set pad_half_height 1.0225
    set pad_half_width [expr {$width / 2.0 - 0.02}]
    set end_gap 0.65            ;# xpolycontact to the outer edge of the guard li
    set strip_gap 0.48          ;# xpolycontact to the inner edge of the guard li
    set strip 0.17
    set well_margin 0.18        ;# pwell beyond the guard li
    set clearance 0.61          ;# guard li to the first track

    # Start from an empty cell
    load $cellname -silent
    select top cell
    select area
    delete
    box 0 0 0 0

    # Place the columns
    set ring_half_width [expr {($columns - 1) * $pitch / 2.0 + $width / 2.0 + $end_gap + $well_margin}]
    set ring_x $ring_half_width
    set cell_width [expr {2.0 * $ring_half_width}]
    for {set column 0} {$column < $columns} {incr column} {
        set centre($column) [expr {$ring_x + ($column - ($columns - 1) / 2.0) * $pitch}]
    }

    # Stack the folder rails
    set rail_nets {vss fdn fdp fcn fcp fbn fbp fan fap vss}
    set rail_levels {}
    set level [expr {$wire / 2.0 + 0.3}]
    set previous_half 0
    foreach net $rail_nets {
        set half [expr {$net eq "vss" ? $wire / 2.0 : $rail_wire / 2.0}]
        if {$previous_half > 0} {
            set level [expr {$level + $previous_half + $rail_gap + $half}]
        }
        lappend rail_levels $level
        set rail($net) $level
        set previous_half $half
    }

    # Stack the ring and its tracks
    set segment_body [expr {($segment_length - $body_trim) / 2.0}]
    set track(tn) [expr {[lindex $rail_levels end] + 1.2}]
    set track(tp) [expr {$track(tn) + $track_pitch}]
    set ring_guard_bottom [expr {$track(tp) + $clearance}]
    set ring_y [expr {$ring_guard_bottom + $end_gap + $contact_length + $segment_body}]
    set ring_top_pad [expr {$ring_y + $segment_body + $pad_offset}]
    set ring_bottom_pad [expr {$ring_y - $segment_body - $pad_offset}]
    set ring_guard_top [expr {$ring_y + $segment_body + $contact_length + $end_gap}]
    set track(p) [expr {$ring_guard_top + $clearance}]
    set track(n) [expr {$track(p) + $track_pitch}]

    # Stack the series row and the meanders
    set folder_height [expr {$folder_length - $body_trim + 2.0 * $contact_length}]
    set quarter_height [expr {$quarter_length - $body_trim + 2.0 * $contact_length}]
    set series_guard_bottom [expr {$track(n) + 0.5}]
    set series_top [expr {$series_guard_bottom + $end_gap + $folder_height}]
    set series_guard_top [expr {$series_top + $end_gap}]
    set series_top_pad [expr {$series_top - $pad_offset}]
    set folder_bottom_pad [expr {$series_top - $folder_height + $pad_offset}]
    set quarter_bottom_pad [expr {$series_top - $quarter_height + $pad_offset}]
    set meander_base [expr {$series_guard_top + $well_margin + 0.8}]

    # Draw the ring array
    ring_resistor ring $ring_x $ring_y $width $segment_length $columns 1

    # Sort segment ends onto ring nodes
    for {set k 0} {$k < 16} {incr k} {
        foreach half {p n} offset {1 2} {
            set column [expr {2 * $k + $offset}]
            set even [expr {$k % 2 == 0 ? $k : $k + 1}]
            set odd [expr {$k % 2 == 0 ? $k + 1 : $k}]
            lappend top_columns([ring_node $half $even]) $column
            lappend bottom_columns([ring_node $half $odd]) $column
        }
    }

    # Draw the series array, top ends aligned
    for {set column 0} {$column < $columns} {incr column} {
        set tap [expr {($column - 1) / 2}]
        set half [expr {$column % 2 == 1 ? "p" : "n"}]
        if {$column == 0} {
            set kind dummy_long
        } elseif {$column == $columns - 1} {
            set kind dummy_short
        } elseif {$tap % 4 == 0} {
            set kind folder
        } elseif {$tap % 2 == 1} {
            set kind quarter
        } else {
            set kind dummy_short
        }
        set series_kind($column) $kind
        set series_tap($column) $tap
        set series_half($column) $half
        if {$kind eq "folder" || $kind eq "dummy_long"} {
            set length $folder_length
            set height $folder_height
        } else {
            set length $quarter_length
            set height $quarter_height
        }
        ring_resistor series_$column $centre($column) [expr {$series_top - $height / 2.0}] $width $length 1 0
    }
    ring_guard [expr {$ring_x - $ring_half_width + $well_margin}] $series_guard_bottom \
        [expr {$ring_x + $ring_half_width - $well_margin}] $series_guard_top

    # Join segment ends into ring nodes
    set node_level(fap) $ring_top_pad
    set node_level(fan) $ring_top_pad
    foreach net [array names top_columns] {
        if {$net eq "fap" || $net eq "fan"} continue
        set level $track([string index $net end])
        set node_level($net) $level
        set reach($net) {}
        foreach column $top_columns($net) {
            ring_riser $centre($column) $ring_top_pad $level $wire
            lappend reach($net) $centre($column)
        }
    }
    foreach net [array names bottom_columns] {
        set level $track(t[string index $net end])
        set node_level($net) $level
        set reach($net) {}
        foreach column $bottom_columns($net) {
            ring_riser $centre($column) $ring_bottom_pad $level $wire
            lappend reach($net) $centre($column)
        }
    }

    # Feed the series resistors
    set input_pins {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set tap $series_tap($column)
        set half $series_half($column)
        set x [expr {$centre($column) + $lane}]
        switch $series_kind($column) {
            folder {
                set net [ring_node $half $tap]
                ring_via1 $x $node_level($net)
                ring_vwire metal2 $x $node_level($net) $folder_bottom_pad $wire
                ring_via1 $x $folder_bottom_pad
                lappend reach($net) $x
            }
            quarter {
                set net "t$tap$half"
                ring_via1 $x $node_level($net)
                ring_vwire metal2 $x $node_level($net) $quarter_bottom_pad $wire
                ring_via1 $x $quarter_bottom_pad
                lappend reach($net) $x
            }
        }
    }

    # Bring folder nodes down to their rails and pins
    foreach net {fap fan fbp fbn fcp fcn fdp fdn} {
        set drops [lsort -integer $top_columns($net)]
        if {$net ne "fap" && $net ne "fan"} {
            set drops [lrange $drops 0 0]
        }
        set via_width [expr {$drop_wire - 0.24}]
        foreach column $drops {
            set x [expr {$centre($column) - $drop_offset}]
            if {$net eq "fap" || $net eq "fan"} {
                ring_via1 $x $node_level($net) $via_width 1.6
            } else {
                ring_via1 $x $node_level($net) $via_width 0.58
            }
            ring_via1 $x $rail($net) $via_width [expr {$rail_wire - 0.24}]
            if {$column == [lindex $drops 0]} {
                layout_rect metal2 [expr {$x - $drop_wire / 2.0}] 0 [expr {$x + $drop_wire / 2.0}] $node_level($net)
                lappend input_pins [list $net $x]
            } else {
                layout_rect metal2 [expr {$x - $drop_wire / 2.0}] $rail($net) [expr {$x + $drop_wire / 2.0}] $node_level($net)
            }
            lappend reach($net) $x
        }
    }

    # Draw the node tracks
    foreach net [array names reach] {
        if {$net eq "fap" || $net eq "fan"} continue
        set xs [lsort -real $reach($net)]
        ring_hwire metal1 $node_level($net) [lindex $xs 0] [lindex $xs end] 0.5
    }

    # Draw equal rails for all folder nodes
    # Folder A closes the ring across the full width, so B, C and D get rails of the same length to load
    # every folder output alike. The vss rails at both ends give the outer rails the same neighbours.
    set rail_left [expr {$centre(1) - $drop_offset}]
    set rail_right [expr {$centre([expr {$columns - 2}]) - $drop_offset}]
    set vss_drop [expr {$centre(0) + $pitch / 2.0}]
    foreach net $rail_nets level $rail_levels {
        if {$net eq "vss"} {
            ring_hwire metal1 $level $vss_drop $rail_right $wire
            ring_via1 $vss_drop $level 0.26 0.26
        } else {
            ring_hwire metal1 $level $rail_left $rail_right $rail_wire
        }
    }

    # Route the outputs, meandering the short ones
    set meander_count [expr {int(ceil(($series_top_pad - $track(p)) / (2.0 * $meander_reach)))}]
    set cell_top [expr {$meander_base + (2 * $meander_count - 1) * $leg_pitch + 1.0}]
    set longest [expr {$cell_top - $track(p)}]
    set output_pins {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set tap $series_tap($column)
        set half $series_half($column)
        set x $centre($column)
        if {$series_kind($column) eq "dummy_short"} {
            set start $node_level(s$tap$half)
        } else {
            set start $series_top_pad
            ring_via1 $x $start
        }
        set extra [expr {$longest - ($cell_top - $start)}]
        set path [list $x $start]
        if {$extra > 0.001} {
            set loops [expr {int(ceil($extra / (2.0 * $meander_reach)))}]
            set reach_x [expr {$extra / (2.0 * $loops)}]
            for {set loop 0} {$loop < $loops} {incr loop} {
                set low [expr {$meander_base + 2 * $loop * $leg_pitch}]
                set high [expr {$low + $leg_pitch}]
                lappend path $x $low [expr {$x + $reach_x}] $low [expr {$x + $reach_x}] $high $x $high
            }
        }
        lappend path $x [expr {$cell_top - $pin_wire / 2.0}]
        set length [expr {$pin_wire / 2.0}]
        foreach {x1 y1} [lrange $path 0 end-2] {x2 y2} [lrange $path 2 end] {
            if {$x1 == $x2} {
                ring_vwire metal2 $x1 $y1 $y2 $pin_wire
            } else {
                ring_hwire metal2 $y1 $x1 $x2 $pin_wire
            }
            set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
        }
        lappend output_pins [list "s$tap$half" $x $length]
    }

    # Tie the ring dummies to the guard ring
    set last [expr {$columns - 1}]
    set strip_left [expr {$centre(0) - $width / 2.0 - $strip_gap}]
    set strip_right [expr {$centre($last) + $width / 2.0 + $strip_gap}]
    foreach pad [list $ring_top_pad $ring_bottom_pad] {
        set pad_bottom [expr {$pad - $pad_half_height}]
        set pad_top [expr {$pad + $pad_half_height}]
        ring_tie_side [expr {$centre(0) - $pad_half_width}] $strip_left \
            [expr {$strip_left - $strip}] $pad_bottom $pad_top
        ring_tie_side [expr {$centre($last) + $pad_half_width}] $strip_right \
            [expr {$strip_right + $strip}] $pad_bottom $pad_top
    }

    # Tie the series dummies
    foreach pad [list $series_top_pad $folder_bottom_pad] {
        ring_tie_side [expr {$centre(0) - $pad_half_width}] $strip_left \
            [expr {$strip_left - $strip}] [expr {$pad - $pad_half_height}] [expr {$pad + $pad_half_height}]
    }
    foreach pad [list $series_top_pad $quarter_bottom_pad] {
        ring_tie_side [expr {$centre($last) + $pad_half_width}] $strip_right \
            [expr {$strip_right + $strip}] [expr {$pad - $pad_half_height}] [expr {$pad + $pad_half_height}]
    }
    set strip_low [expr {$series_guard_top - $strip}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {$series_kind($column) ne "dummy_short"} continue
        set left [expr {$centre($column) - $pad_half_width}]
        layout_rect metal1 $left [expr {$quarter_bottom_pad - $pad_half_height}] [expr {$left + 0.5}] [expr {$series_top_pad + $pad_half_height}]
        layout_rect metal1 $left [expr {$series_top_pad}] [expr {$left + 1.2}] [expr {$series_guard_top + 0.06}]
        layout_rect viali [expr {$left + 0.1}] $strip_low [expr {$left + 1.1}] $series_guard_top
    }

    # Join the guard rings at both sides
    foreach left [list $well_margin [expr {$cell_width - $well_margin - $strip}]] {
        layout_rect locali $left [expr {$ring_guard_top - $strip}] [expr {$left + $strip}] [expr {$series_guard_bottom + $strip}]
    }

    # Strap the ring guard to vss on met3
    set strap_y [expr {$ring_guard_bottom + $strip / 2.0}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {$centre($column) + $pitch / 2.0}]
        layout_rect viali [expr {$x - 0.085}] [expr {$strap_y - 0.085}] [expr {$x + 0.085}] [expr {$strap_y + 0.085}]
        ring_via1 $x $strap_y 0.26 0.26
        ring_via2 $x $strap_y
    }
    layout_rect metal3 0 [expr {$strap_y - 0.5}] $cell_width [expr {$strap_y + 0.5}]
    ring_vwire metal2 $vss_drop $strap_y [lindex $rail_levels 0] 0.3

    # Label the ports
    ring_label vss metal3 0 [expr {$strap_y - 0.5}] $cell_width [expr {$strap_y + 0.5}]
    foreach pin $input_pins {
        lassign $pin net x
        ring_label $net metal2 [expr {$x - $drop_wire / 2.0}] 0 [expr {$x + $drop_wire / 2.0}] $pin_wire
    }
    foreach pin $output_pins {
        lassign $pin net x length
        ring_label $net metal2 [expr {$x - $pin_wire / 2.0}] [expr {$cell_top - $pin_wire}] \
            [expr {$x + $pin_wire / 2.0}] $cell_top
        puts [format "ring_draw: %-5s x %8.3f um, wire %6.3f um" $net $x $length]
    }

    select top cell
    set bounds [box values]
    select clear
    return [lmap value $bounds {format %.3f [expr {$value * 0.005}]}]
}


# Top level

proc core_via3 {x y} {
    layout_rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    layout_rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    layout_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Label a net in the top cell on a drawn rectangle
proc core_label {name layer x1 y1 x2 y2} {
    layout_rect $layer $x1 $y1 $x2 $y2
    box [layout_snap $x1]um [layout_snap $y1]um [layout_snap $x2]um [layout_snap $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Rectangle of a child cell's label, in um of the child
proc core_pin {cell name} {
    load $cell -silent
    box 0 0 0 0
    findlabel $name
    set values [box values]
    set result {}
    foreach value $values {
        lappend result [expr {$value / 200.0}]
    }
    return $result
}

# Place a child with its lower-left corner at (x, y)
proc core_place {cell instance x y} {
    box [layout_snap $x]um [layout_snap $y]um [layout_snap $x]um [layout_snap $y]um
    getcell $cell
    identify $instance
}

# Bring one child pin down to its bus track
proc core_bus_drop {x pin_bottom track_y} {
    layout_vwire metal2 $x [expr {$track_y - 0.25}] $pin_bottom 0.5
    layout_via2 $x $track_y
}

proc core_draw {cellname} {
    set gap 2.0           ;# between folders, clear of each other's guard rings
    set track_pitch 1.2   ;# bus tracks, met3 0.5 um wide
    set channel 20.0      ;# folder outputs to the ring inputs
    set stripe 3.0        ;# supply stripes on met4
    set rail 4.0          ;# supply rails on met3

    # Draw the children
    set box_a [folder_draw folder_a folder_a]
    set box_f [folder_draw folder folder]
    set box_r [ring_draw interp_ladder]
    set width_a [lindex $box_a 2]
    set width_f [lindex $box_f 2]
    set height_a [lindex $box_a 3]
    set height_f [lindex $box_f 3]
    set width_r [lindex $box_r 2]
    set height_r [lindex $box_r 3]

    # Map folder pins to the fine core's nets
    set nets(xfa) [list vinp vinp vinn vinn vbn vbn \
        refp0 r0 refp1 r4 refp2 r8 refp3 r12 refp4 r16 refp5 r20 refp6 r24 \
        refn0 r24 refn1 r20 refn2 r16 refn3 r12 refn4 r8 refn5 r4 refn6 r0]
    set nets(xfb) [list vinp vinp vinn vinn vbn vbn \
        refp0 r1 refp1 r5 refp2 r9 refp3 r13 refp4 r17 refp5 r21 \
        refn0 r23 refn1 r19 refn2 r15 refn3 r11 refn4 r7 refn5 r3]
    set nets(xfc) [list vinp vinp vinn vinn vbn vbn \
        refp0 r2 refp1 r6 refp2 r10 refp3 r14 refp4 r18 refp5 r22 \
        refn0 r22 refn1 r18 refn2 r14 refn3 r10 refn4 r6 refn5 r2]
    set nets(xfd) [list vinp vinp vinn vinn vbn vbn \
        refp0 r3 refp1 r7 refp2 r11 refp3 r15 refp4 r19 refp5 r23 \
        refn0 r21 refn1 r17 refn2 r13 refn3 r9 refn4 r5 refn5 r1]
    set outputs(xfa) {fap fan}
    set outputs(xfb) {fbp fbn}
    set outputs(xfc) {fcp fcn}
    set outputs(xfd) {fdp fdn}

    # Read the children's pins
    foreach cell {folder_a folder interp_ladder} {
        load $cell -silent
    }
    set bus_nets [list vinp vinn vbn]
    for {set k 0} {$k <= 24} {incr k} {
        lappend bus_nets r$k
    }
    foreach cell {folder_a folder} {
        foreach pin {vinp vinn vbn outp outn vdd vss} {
            set pins($cell,$pin) [core_pin $cell $pin]
        }
        for {set k 0} {$k < 7} {incr k} {
            foreach side {p n} {
                if {$cell eq "folder" && $k == 6} continue
                set pins($cell,ref$side$k) [core_pin $cell ref$side$k]
            }
        }
    }
    foreach pin {fap fan fbp fbn fcp fcn fdp fdn vss} {
        set pins(ring,$pin) [core_pin interp_ladder $pin]
    }
    for {set k 0} {$k < 16} {incr k} {
        foreach side {p n} {
            set pins(ring,s$k$side) [core_pin interp_ladder s$k$side]
        }
    }

    load $cellname -silent

    # Floorplan: supply rails, bus tracks, folders, channel, ring
    set rail_vss 2.0
    set rail_vdd 7.0
    set track0 11.0
    set tracks [llength $bus_nets]
    set folder_y [expr {$track0 + $tracks * $track_pitch + 4.0}]
    set x 0.0
    foreach instance {xfa xfb xfc xfd} {
        set cell [expr {$instance eq "xfa" ? "folder_a" : "folder"}]
        set origin($instance) [list $x $folder_y]
        set cellof($instance) $cell
        core_place $cell $instance $x $folder_y
        set x [expr {$x + ($cell eq "folder_a" ? $width_a : $width_f) + $gap}]
    }
    set total_width [expr {$x - $gap}]
    set folder_top [expr {$folder_y + max($height_a, $height_f)}]
    set ring_x [expr {($total_width - $width_r) / 2.0}]
    set ring_y [expr {$folder_top + $channel}]
    core_place interp_ladder xring $ring_x $ring_y

    # Draw the bus tracks and label their ports at the left edge
    set index 0
    foreach net $bus_nets {
        set track_y($net) [expr {$track0 + $index * $track_pitch}]
        layout_hwire metal3 0 $total_width $track_y($net) 0.5
        core_label $net metal3 0 [expr {$track_y($net) - 0.25}] 0.5 [expr {$track_y($net) + 0.25}]
        incr index
    }

    # Drop every folder input to its track
    foreach instance {xfa xfb xfc xfd} {
        set cell $cellof($instance)
        lassign $origin($instance) ox oy
        foreach {pin net} $nets($instance) {
            lassign $pins($cell,$pin) x1 y1 x2 y2
            core_bus_drop [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y1 + 0.3}] $track_y($net)
        }
    }

    # Wire the folder outputs to the ring inputs through the channel
    set index 0
    foreach instance {xfa xfb xfc xfd} {
        set cell $cellof($instance)
        lassign $origin($instance) ox oy
        foreach pin {outp outn} net $outputs($instance) {
            lassign $pins($cell,$pin) x1 y1 x2 y2
            set xs [expr {$ox + ($x1 + $x2) / 2.0}]
            set ys [expr {$oy + $y2 - 0.3}]
            lassign $pins(ring,$net) r1 s1 r2 s2
            set xd [expr {$ring_x + ($r1 + $r2) / 2.0}]
            set yd [expr {$ring_y + $s1 + 0.3}]
            set yt [expr {$folder_top + 2.0 + $index * 2.0}]
            layout_vwire metal2 $xs $ys [expr {$yt + 0.25}] 0.5
            layout_via2 $xs $yt
            layout_hwire metal3 $xs $xd $yt 0.5
            layout_via2 $xd $yt
            layout_vwire metal2 $xd [expr {$yt - 0.25}] $yd 0.5
            core_label $net metal3 [expr {min($xs, $xd)}] [expr {$yt - 0.25}] [expr {min($xs, $xd) + 0.5}] [expr {$yt + 0.25}]
            incr index
        }
    }

    # Label the ring outputs as ports
    for {set k 0} {$k < 16} {incr k} {
        foreach side {p n} {
            lassign $pins(ring,s$k$side) x1 y1 x2 y2
            core_label s$k$side metal2 [expr {$ring_x + $x1}] [expr {$ring_y + $y1}] [expr {$ring_x + $x2}] [expr {$ring_y + $y2}]
        }
    }

    # Supply rails at the bottom, two stripes of each supply up every folder with a
    # via at each of its straps, one vss stripe down from the ring
    layout_hwire metal3 0 $total_width $rail_vss $rail
    layout_hwire metal3 0 $total_width $rail_vdd $rail
    core_label vss metal3 0 [expr {$rail_vss - $rail / 2.0}] 2.0 [expr {$rail_vss + $rail / 2.0}]
    core_label vdd metal3 0 [expr {$rail_vdd - $rail / 2.0}] 2.0 [expr {$rail_vdd + $rail / 2.0}]
    foreach instance {xfa xfb xfc xfd} {
        set cell $cellof($instance)
        lassign $origin($instance) ox oy
        set width [expr {$cell eq "folder_a" ? $width_a : $width_f}]
        foreach net {vss vss vdd vdd} rail_y [list $rail_vss $rail_vss $rail_vdd $rail_vdd] place {0.3 0.5 0.7 0.9} {
            set xs [layout_snap [expr {$ox + $width * $place}]]   ;# on the grid, so that each via keeps its full size
            set straps $::folder_straps($cell,$net)
            set top [expr {$oy + [tcl::mathfunc::max {*}$straps]}]
            layout_vwire metal4 $xs [expr {$rail_y - $rail / 2.0}] [expr {$top + 0.5}] $stripe
            foreach y [concat [list [expr {$rail_y - $oy}]] $straps] {
                foreach dx {-0.9 0 0.9} {
                    core_via3 [expr {$xs + $dx}] [expr {$oy + $y}]
                }
            }
        }
    }
    lassign $pins(ring,vss) x1 y1 x2 y2
    set xs [layout_snap [expr {$ring_x + $width_r / 2.0}]]
    layout_vwire metal4 $xs [expr {$rail_vss - $rail / 2.0}] [expr {$ring_y + $y2 + 0.5}] $stripe
    foreach dx {-0.9 0 0.9} {
        core_via3 [expr {$xs + $dx}] $rail_vss
        core_via3 [expr {$xs + $dx}] [expr {$ring_y + ($y1 + $y2) / 2.0}]
    }
    return [list 0 0 $total_width [expr {$ring_y + $height_r}]]
}

# Draw the fine core and write its GDS beside the run folder
core_draw fine_core
load fine_core
gds write ../gds/fine_core.gds
quit -noprompt
