# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ibias_core.tcl
# Devices are kit generator cells placed in rows. Every row has a routing channel above and
# below it: gate and upper resistor terminals rise into the channel above on metal2, source,
# drain and lower resistor terminals drop into the channel below, and each net runs along a
# metal3 track there. A net that spans channels is joined by a metal4 column on the right.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
set top ibias_core

# DESIGN RULE PITCHES (um)
set tile_gap 1.4       ;# between device tiles, above the n-well spacing
set track_pitch 0.8
set track_width 0.4
set channel_margin 0.9
set column_pitch 1.2
set column_width 0.4

# GEOMETRY OF THE KIT GENERATORS (um, from the device centre)
# offsets measured on the sky130A generator cells with guard 1, topc 1, botc 0, viagb 100
array set mos_geometry {
    n,strip_drop 0.155  n,gate_rise 0.12  n,ring 0.63  n,half_x 0.925 n,half_y 0.84
    p,strip_drop 0.18   p,gate_rise 0.14  p,ring 0.655 p,half_x 0.98  p,half_y 0.92
}

proc fmt {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc via {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
}

# NET BOOKKEEPING
# stubs(row,side) holds {net x y}; side "up" ends in the channel above the row, "down" below
set rows {}
set row_top {}
set row_base {}

proc stub {row side net x y} {
    global stubs
    lappend stubs($row,$side) [list $net $x $y]
}

# A net that only two facing strips of series neighbours use is joined by its jumper alone.
proc local_net {net} {
    global usage jumpered
    return [expr {[info exists jumpered($net)] && $usage($net) == 2}]
}

proc count_usage {rows} {
    global usage jumpered
    foreach spec $rows {
        if {[lindex $spec 0] eq "mos"} {
            set previous ""
            foreach device [lindex $spec 2] {
                lassign $device model w l left gate right
                foreach net [list $left $gate $right] { incr usage($net) }
                if {$previous eq $left} { set jumpered($left) 1 }
                set previous $right
            }
        }
    }
}

proc kind_of {model} {
    if {[string match *pfet* $model]} { return p }
    return n
}

# ROWS OF TRANSISTORS
# Each device is {model w l left gate right}; left and right are the nets of its two
# diffusion strips. Neighbours whose facing strips share a net are joined on metal1.
proc mos_row {row base x0 bulk devices} {
    global mos_geometry tile_gap
    set x $x0
    set previous ""
    set top_y $base
    set first_x ""
    foreach device $devices {
        lassign $device model w l left gate right
        set k [kind_of $model]
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 1 \
                      topc 1 botc 0 viagb 100]
        set half_x [expr {$l / 2.0 + $mos_geometry($k,half_x)}]
        set cx [expr {$x + $half_x}]
        set cy [expr {$base + $w / 2.0 + $mos_geometry($k,ring)}]
        place $cell $cx $cy
        if {$first_x eq ""} { set first_x $x }

        set strip_x [expr {$l / 2.0 + 0.145}]
        set strip_y [expr {$cy - $mos_geometry($k,strip_drop)}]
        set gate_y [expr {$cy + $w / 2.0 + $mos_geometry($k,gate_rise)}]
        set left_x [expr {$cx - $strip_x}]
        set right_x [expr {$cx + $strip_x}]

        # series neighbour on metal1, low on both strips
        if {$previous ne "" && [lindex $previous 0] eq $left} {
            set jumper_y [expr {$base + 0.59}]
            rect metal1 [expr {[lindex $previous 1] - 0.115}] [expr {$jumper_y - 0.115}] \
                [expr {$left_x + 0.115}] [expr {$jumper_y + 0.115}]
        }
        if {![local_net $left]} { stub $row down $left $left_x $strip_y }
        if {![local_net $right]} { stub $row down $right $right_x $strip_y }
        stub $row up $gate $cx $gate_y

        set previous [list $right $right_x]
        set tile_top [expr {$cy + $w / 2.0 + $mos_geometry($k,half_y)}]
        if {$tile_top > $top_y} { set top_y $tile_top }
        set x [expr {$x + 2 * $half_x + $tile_gap}]
    }

    # guard rings of the row joined along the baseline, tied down into the channel below
    rect metal1 [expr {$first_x - 0.9}] [expr {$base - 0.115}] [expr {$x - $tile_gap}] [expr {$base + 0.115}]
    stub $row down $bulk [expr {$first_x - 0.6}] $base
    return [list $top_y [expr {$x - $tile_gap}]]
}

# ROWS OF POLY RESISTORS
# Each resistor is {model l segments top bottom}; a long one is folded into segments in
# series, joined alternately at their lower and upper ends.
proc res_row {row base x0 resistors} {
    global tile_gap
    set x $x0
    set top_y $base
    foreach resistor $resistors {
        lassign $resistor model length segments upper lower
        set piece [expr {double($length) / $segments}]
        set cell [magic::gencell_makecell sky130::$model w 0.35 l [fmt $piece] m 1 nx 1 \
                      guard 1 viagb 100]
        set half_x 0.95
        set half_y [expr {$piece / 2.0 + 2.855}]
        set end_y [expr {$piece / 2.0 + 1.0}]
        set cy [expr {$base + $piece / 2.0 + 2.645}]
        set ends {}
        for {set s 0} {$s < $segments} {incr s} {
            set cx [expr {$x + $half_x}]
            place $cell $cx $cy
            lappend ends $cx
            set x [expr {$x + 2 * $half_x + $tile_gap}]
        }
        for {set s 1} {$s < $segments} {incr s} {
            set a [lindex $ends [expr {$s - 1}]]
            set b [lindex $ends $s]
            set y [expr {$s % 2 ? $cy - $end_y : $cy + $end_y}]
            rect metal1 [expr {$a - 0.125}] [expr {$y - 0.2}] [expr {$b + 0.125}] [expr {$y + 0.2}]
        }
        stub $row up $upper [lindex $ends 0] [expr {$cy + $end_y}]
        set last [lindex $ends end]
        if {$segments % 2} {
            stub $row down $lower $last [expr {$cy - $end_y}]
        } else {
            stub $row up $lower $last [expr {$cy + $end_y}]
        }
        set tile_top [expr {$cy + $half_y}]
        if {$tile_top > $top_y} { set top_y $tile_top }
    }
    rect metal1 [expr {$x0 - 0.9}] [expr {$base - 0.115}] [expr {$x - $tile_gap}] [expr {$base + 0.115}]
    stub $row down VSS [expr {$x0 - 0.6}] $base
    return [list $top_y [expr {$x - $tile_gap}]]
}

# ROWS OF CLAMP DIODES
# Each entry is the cathode net of a diode_pw2nd, whose anode is the substrate (VSS).
proc diode_row {row base x0 cathodes} {
    global tile_gap
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 w 0.45 l 0.45 nx 1 ny 1]
    set x $x0
    foreach net $cathodes {
        set cx [expr {$x + 0.86}]
        set cy [expr {$base + 0.86}]
        place $cell $cx $cy
        stub $row up $net $cx $cy
        set x [expr {$x + 1.72 + $tile_gap}]
    }
    return [list [expr {$base + 1.72}] [expr {$x - $tile_gap}]]
}

# CHANNELS AND COLUMNS
# Channel c lies below row c. Its lower tracks take the rising stubs of row c - 1 and its
# upper tracks the falling stubs of row c, so stubs from the two sides never meet.
proc channel_nets {row side} {
    global stubs
    set nets {}
    if {[info exists stubs($row,$side)]} {
        foreach item $stubs($row,$side) {
            set net [lindex $item 0]
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

proc channel_height {lower upper} {
    global track_pitch channel_margin
    return [expr {2 * $channel_margin + ([llength $lower] + [llength $upper]) * $track_pitch}]
}

# Tracks are recorded as {net channel_y x_min x_max}; draw_routes ends them at the columns.
set tracks {}

proc route_stubs {row side bottom lower upper} {
    global stubs tracks track_pitch channel_margin
    if {![info exists stubs($row,$side)]} { return }
    set nets [expr {$side eq "up" ? $lower : $upper}]
    set offset [expr {$side eq "up" ? 0 : [llength $lower]}]
    foreach item $stubs($row,$side) {
        lassign $item net x y
        set index [expr {$offset + [lsearch -exact $nets $net]}]
        set ty [expr {$bottom + $channel_margin + ($index + 0.5) * $track_pitch}]
        via via1 $x $y 0.16
        if {$ty > $y} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        } else {
            rect metal2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
        }
        via via2 $x $ty 0.2
        lappend xs($net) $x
        set track_y($net) $ty
    }
    foreach net [array names xs] {
        set ordered [lsort -real $xs($net)]
        lappend tracks [list $net $track_y($net) [lindex $ordered 0] [lindex $ordered end]]
    }
}

proc draw_routes {right ports labels} {
    global tracks column_pitch column_width track_width
    # a net needs a column when it has more than one track, or carries a port or a label
    foreach track $tracks {
        set net [lindex $track 0]
        if {![info exists count($net)]} { set count($net) 0 }
        incr count($net)
    }
    set x [expr {$right + 3.0}]
    foreach net [lsort [array names count]] {
        if {$count($net) > 1 || [lsearch -exact $ports $net] >= 0 || [lsearch -exact $labels $net] >= 0} {
            set column($net) $x
            set x [expr {$x + $column_pitch}]
        }
    }
    set half [expr {$track_width / 2.0}]
    foreach track $tracks {
        lassign $track net y x1 x2
        if {[info exists column($net)]} {
            set x2 $column($net)
            via via3 $x2 $y 0.2
            lappend column_y($net) $y
        }
        rect metal3 [expr {$x1 - 0.2}] [expr {$y - $half}] [expr {$x2 + 0.2}] [expr {$y + $half}]
    }
    set half [expr {$column_width / 2.0}]
    set port_index 0
    foreach net [array names column] {
        set ys [lsort -real $column_y($net)]
        set x $column($net)
        set y1 [expr {[lindex $ys 0] - 0.2}]
        set y2 [expr {[lindex $ys end] + 0.2}]
        if {$y2 - $y1 < 2.0} { set y2 [expr {$y1 + 2.0}] }
        rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {[lsearch -exact $ports $net] >= 0 || [lsearch -exact $labels $net] >= 0} {
            box [fmt [expr {$x - $half}]]um [fmt $y1]um [fmt [expr {$x + $half}]]um [fmt [expr {$y1 + 0.4}]]um
            label $net c metal4
            set port($net) 1
        }
    }
    foreach net $ports {
        if {![info exists column($net)]} { error "port $net has no column" }
        incr port_index
        select clear
        findlabel $net
        port make $port_index
    }
}

# PLACEMENT OF THE ROWS
# Each row is {mos bulk devices} or {res resistors}, stacked upward from y = 0.
proc row_sides {spec} {
    set up {}
    set down {}
    if {[lindex $spec 0] eq "mos"} {
        foreach device [lindex $spec 2] {
            lassign $device model w l left gate right
            lappend up $gate
            foreach net [list $left $right] {
                if {![local_net $net]} { lappend down $net }
            }
        }
        lappend down [lindex $spec 1]
    } elseif {[lindex $spec 0] eq "diode"} {
        set up [lindex $spec 1]
    } else {
        foreach resistor [lindex $spec 1] {
            lassign $resistor model length segments upper lower
            lappend up $upper
            if {$segments % 2} { lappend down $lower } else { lappend up $lower }
        }
        lappend down VSS
    }
    return [list [unique $up] [unique $down]]
}

proc unique {items} {
    set out {}
    foreach item $items {
        if {[lsearch -exact $out $item] < 0} { lappend out $item }
    }
    return $out
}

proc build {rows ports labels} {
    count_usage $rows
    set count [llength $rows]
    set y 0.0
    set right 0.0
    set lower {}
    for {set r 0} {$r < $count} {incr r} {
        set spec [lindex $rows $r]
        lassign [row_sides $spec] up down
        set channel($r) [list $y $lower $down]
        set base [expr {$y + [channel_height $lower $down] + 0.3}]
        if {[lindex $spec 0] eq "mos"} {
            set result [mos_row $r $base 0.0 [lindex $spec 1] [lindex $spec 2]]
        } elseif {[lindex $spec 0] eq "diode"} {
            set result [diode_row $r $base 0.0 [lindex $spec 1]]
        } else {
            set result [res_row $r $base 0.0 [lindex $spec 1]]
        }
        lassign $result top_y row_right
        if {$row_right > $right} { set right $row_right }
        set y [expr {$top_y + 0.3}]
        set lower $up
    }
    set channel($count) [list $y $lower {}]

    for {set r 0} {$r < $count} {incr r} {
        lassign $channel($r) bottom below above
        route_stubs $r down $bottom $below $above
        lassign $channel([expr {$r + 1}]) bottom below above
        route_stubs $r up $bottom $below $above
    }
    draw_routes $right $ports $labels
}

# TRIM MIRROR
# Units of four W = 3, L = 20 pfets in series with a cascode, two to a row, placed as
# mirror-image pairs about the array centre so that every group shares one centroid.
proc trim_unit {group index gate out} {
    set p sky130_fd_pr__pfet_01v8
    set n1 ${group}_1_$index
    set n2 ${group}_2_$index
    set n3 ${group}_3_$index
    set nc ${group}_cas_$index
    return [list [list $p 3 20 VDD $gate $n1] [list $p 3 20 $n1 $gate $n2] \
                [list $p 3 20 $n2 $gate $n3] [list $p 3 20 $n3 $gate $nc] \
                [list $p 4 0.5 $nc pgate $out]]
}

proc trim_rows {} {
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set rows {}

    # input and mirror cascode pairs, the 39 mirror pairs spread evenly among the 68 input pairs
    set pairs {}
    set mirror 0
    for {set i 0} {$i < 68} {incr i} {
        lappend pairs [list [list $n 6 4 ngate ISUM input_cas_$i] [list $n 2 8 input_cas_$i ngate VSS]]
        if {($i + 1) * 39 / 68 > $mirror} {
            lappend pairs [list [list $n 6 4 pgate ISUM mirror_cas_$mirror] [list $n 2 8 mirror_cas_$mirror ngate VSS]]
            incr mirror
        }
    }
    for {set start 0} {$start < [llength $pairs]} {incr start 9} {
        set devices {}
        foreach pair [lrange $pairs $start [expr {$start + 8}]] { set devices [concat $devices $pair] }
        lappend rows [list mos VSS $devices]
    }
    lappend rows [list res [list [list sky130_fd_pr__res_high_po_0p35 50 1 ngate ISUM]]]

    # bit switches
    set pass {}
    set off {}
    foreach k {4 3 2 1 0} {
        lappend pass [list $n 0.5 0.5 pgate T$k bit${k}_gate]
        lappend off [list $p 0.5 0.5 bit${k}_gate T$k VDD]
    }
    lappend rows [list mos VSS $pass] [list mos VDD $off]

    # unit groups, handed out over mirror-image pairs of places from the centre outward
    set groups {diode 9 pgate pgate fixed 26 pgate IREF bit4 8 bit4_gate IREF bit3 4 bit3_gate IREF
                bit2 2 bit2_gate IREF bit1 1 bit1_gate IREF}
    set order {}
    set total 0
    foreach {group pairs_of gate out} $groups { incr total $pairs_of }
    foreach {group pairs_of gate out} $groups {
        for {set k 0} {$k < $pairs_of} {incr k} {
            lappend order [list [expr {($k + 0.5) / $pairs_of}] $group $gate $out]
        }
    }
    set order [lsort -real -index 0 $order]

    # the single bit-0 unit and the odd fixed unit share the centre row
    set places [list [list bit0 0 bit0_gate IREF] [list fixed 52 pgate IREF]]
    set used [dict create]
    foreach item $order {
        lassign $item rank group gate out
        dict incr used $group
        set i [expr {2 * ([dict get $used $group] - 1)}]
        lappend places [list $group $i $gate $out] [list $group [expr {$i + 1}] $gate $out]
    }

    # Pair j sits (j + 1)/2 rows either side of the centre row, odd pairs on the left and even
    # pairs on the right. The rows fill only if the pair count is odd.
    set count [llength $places]
    set height [expr {$count / 2}]
    if {$height % 2 == 0} { error "the trim array needs an odd number of unit pairs, not $height" }
    set centre [expr {$height / 2}]
    for {set row 0} {$row < $height} {incr row} { set grid($row) {} }
    for {set k 0} {$k < $count} {incr k 2} {
        set pair [expr {$k / 2}]
        set distance [expr {($pair + 1) / 2}]
        if {$pair % 2} {
            set upper [expr {$centre + $distance}]
            set lower [expr {$centre - $distance}]
        } else {
            set upper [expr {$centre - $distance}]
            set lower [expr {$centre + $distance}]
        }
        lappend grid($upper) [lindex $places $k]
        lappend grid($lower) [lindex $places [expr {$k + 1}]]
    }
    for {set row 0} {$row < $height} {incr row} {
        set devices {}
        foreach place $grid($row) {
            lassign $place group index gate out
            set devices [concat $devices [trim_unit $group $index $gate $out]]
        }
        lappend rows [list mos VDD $devices]
    }
    return $rows
}

proc repeat {count device} {
    set out {}
    for {set k 0} {$k < $count} {incr k} { lappend out $device }
    return $out
}

proc dummy {model w l} { return [list $model $w $l VSS VSS VSS] }

# PTAT GENERATOR
# The 1:8 pair and the follower's copy of its K side as one row, about the diode, with dummies
# at both ends. Each mirror is a self-cascode: long units in one row, low-Vt cascodes in the next.
proc ptat_rows {} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set unit [list $n 8 8 ptat_x3 SP ptat_s2]
    set copy [list $n 8 8 ptat_x5 SP ptat_s3]
    set half [concat [repeat 2 $copy] [repeat 4 $unit] [repeat 2 $copy]]
    set pair [concat [list [dummy $n 8 8]] $half [list [list $n 8 8 SP SP VSS]] $half [list [dummy $n 8 8]]]
    set cascode [list $nl 8 4 KP SP ptat_x3]
    set copy_cascode [list $nl 8 4 ptat_f SP ptat_x5]
    set half [concat [repeat 2 $copy_cascode] [repeat 4 $cascode] [repeat 2 $copy_cascode]]
    set cascodes [concat [list [dummy $nl 8 4]] $half $half [list [dummy $nl 8 4]]]
    set mirror [list [list $p 8 8 VDD ptat_f ptat_xfo] [list $p 8 8 VDD KP ptat_x1] \
                    [list $p 8 8 VDD KP ptat_x6] [list $p 8 8 VDD KP ptat_x2] \
                    [list $p 8 8 VDD KP ptat_xo] [list $p 8 8 VDD ptat_f ptat_xf]]
    set upper [list [list $pl 8 4 ptat_xfo ptat_f ISUM] [list $pl 8 4 ptat_x1 KP SP] \
                   [list $pl 8 4 ptat_x6 KP ptat_f] [list $pl 8 4 ptat_x2 KP KP] \
                   [list $pl 8 4 ptat_xo KP ISUM] [list $pl 8 4 ptat_xf ptat_f ptat_s3]]
    set compensation [repeat 4 [list $p 8 16 VDD ptat_f VDD]]
    return [list [list mos VSS $pair] [list mos VSS $cascodes] [list mos VDD $mirror] \
                [list mos VDD $upper] [list mos VDD $compensation] [list diode [list ptat_s2 ptat_s3]] \
                [list res [list [list sky130_fd_pr__res_xhigh_po_0p35 76.7 1 ptat_s2 VSS] \
                               [list sky130_fd_pr__res_high_po_0p35 77.2 2 ptat_s3 VSS]]]]
}

# LINEAR CTAT GENERATOR
proc ctat_lin_rows {} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set unit [list $n 4 4 lin_xw SL lin_ws]
    set pair [concat [list [dummy $n 4 4]] [repeat 4 $unit] [list [list $n 4 4 SL SL VSS]] \
                  [repeat 4 $unit] [list [dummy $n 4 4]]]
    set b [list $n 8 8 lin_xa SL VSS]
    set q [list $n 8 8 lin_xq SL VSS]
    set sinks [list [dummy $n 8 8] $b $q $b $q $q $b $q $b [dummy $n 8 8]]
    set cascodes [concat [list [dummy $nl 4 2]] [repeat 8 [list $nl 4 2 KL SL lin_xw]] [list [dummy $nl 4 2]]]
    set cb [list $nl 8 4 lin_a SL lin_xa]
    set cq [list $nl 8 4 QL SL lin_xq]
    set sink_cascodes [list [dummy $nl 8 4] $cb $cq $cb $cq $cq $cb $cq $cb [dummy $nl 8 4]]
    set loop [list [list $p 4 4 VDD KL lin_x1] [list $p 4 4 VDD KL lin_x2]]
    set loop_cascodes [list [list $pl 4 2 lin_x1 KL SL] [list $pl 4 2 lin_x2 KL KL]]
    set d [list $p 16 4 VDD lin_a lin_a]
    set c [list $p 16 4 VDD lin_a QL]
    set diode [list $d $c $d $c $d $c $d $c $d $c]
    set mq [list $p 8 8 VDD QL lin_xp]
    set mo [list $p 8 8 VDD QL lin_xo]
    set copy [list $mq $mo $mq $mo $mo $mq $mo $mq]
    set cmq [list $pl 8 4 lin_xp QL QL]
    set cmo [list $pl 8 4 lin_xo QL ISUM]
    set copy_cascodes [list $cmq $cmo $cmq $cmo $cmo $cmq $cmo $cmq]
    set resistors [list [list sky130_fd_pr__res_high_po_0p35 236.5 4 VSS lin_ws] \
                       [list sky130_fd_pr__res_high_po_0p35 1366 16 VDD lin_a]]
    return [list [list mos VSS $pair] [list mos VSS $cascodes] [list mos VSS $sinks] \
                [list mos VSS $sink_cascodes] [list mos VDD $loop] [list mos VDD $loop_cascodes] \
                [list mos VDD $diode] [list mos VDD $copy] [list mos VDD $copy_cascodes] \
                [list res $resistors]]
}

# NONLINEAR CTAT GENERATOR
proc ctat_nl_rows {} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set unit [list $n 16 16 nl_xb SN nl_nbs]
    set pair [concat [list [dummy $n 16 16]] [repeat 4 $unit] [list [list $n 16 16 SN SN VSS]] \
                  [repeat 4 $unit] [list [dummy $n 16 16]]]
    set a [list $n 16 16 nl_x18 nl_na VSS]
    set b [list $n 16 16 nl_x19 SN VSS]
    set quad [list [dummy $n 16 16] $a $b $a $b $a $b $a $b $a [dummy $n 16 16]]
    set cascodes [concat [list [dummy $nl 8 4]] [repeat 8 [list $nl 8 4 KN SN nl_xb]] [list [dummy $nl 8 4]]]
    set ca [list $nl 8 4 nl_y nl_na nl_x18]
    set cb [list $nl 8 4 nl_d19 SN nl_x19]
    set quad_cascodes [list [dummy $nl 8 4] $ca $cb $ca $cb $ca $cb $ca $cb $ca [dummy $nl 8 4]]
    set m1 [list $p 16 16 VDD KN nl_x1]
    set m2 [list $p 16 16 VDD KN nl_x2]
    set loop [list $m1 $m2 $m2 $m1]
    set c1 [list $pl 16 4 nl_x1 KN nl_na]
    set c2 [list $pl 16 4 nl_x2 KN KN]
    set loop_cascodes [list $c1 $c2 $c2 $c1]
    set e [list $p 8 8 VDD nl_d19 nl_d19]
    set f [list $p 8 8 VDD nl_d19 nl_y]
    set fold [list $e $f $e $f $f $e $f $e]
    set y [list $p 8 8 VDD nl_y nl_xy]
    set o [list $p 8 8 VDD nl_y nl_xo]
    set i [list $p 8 8 VDD QL nl_xi]
    set copy [list $i $y $y $o $y $y]
    set cy [list $pl 8 4 nl_xy nl_y nl_y]
    set co [list $pl 8 4 nl_xo nl_y ISUM]
    set ci [list $pl 8 4 nl_xi QL nl_na]
    set copy_cascodes [list $ci $cy $cy $co $cy $cy]
    set resistors [list [list sky130_fd_pr__res_high_po_0p35 60 1 SN nl_na] \
                       [list sky130_fd_pr__res_high_po_0p35 588.6 8 VSS nl_nbs]]
    return [list [list mos VSS $pair] [list mos VSS $cascodes] [list mos VSS $quad] \
                [list mos VSS $quad_cascodes] [list mos VDD $loop] [list mos VDD $loop_cascodes] \
                [list mos VDD $fold] [list mos VDD $copy] [list mos VDD $copy_cascodes] \
                [list mos VDD [list [list $p 0.42 0.5 VDD VDD SN]]] [list diode [list nl_na]] \
                [list res $resistors]]
}

# START-UP
# For each loop (p, l, n) a copy of its degenerated branch (eight units on the same resistor)
# is weighed against two plain units, all gated from the loop's sense node; the twelve diode
# units and the comparator pair share that row so that the release ratio is held by matching.
proc startup_rows {} {
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set rows {}
    foreach loop {p l n} size {8 4 16} resistor {
        {sky130_fd_pr__res_xhigh_po_0p35 76.7 1} {sky130_fd_pr__res_high_po_0p35 236.5 4}
        {sky130_fd_pr__res_high_po_0p35 588.6 8}} {
        set LOOP [string toupper $loop]
        set sense S$LOOP
        set gate GK$LOOP
        set m start_m$loop
        set d start_d$loop
        set r start_r$loop
        set diode [repeat 6 [list $n $size $size $d $sense VSS]]
        set copy [repeat 4 [list $n $size $size $m $sense $r]]
        set pair [list [list $n $size $size $gate $sense VSS]]
        lappend rows [list mos VSS [concat [list [dummy $n $size $size]] $diode $copy $pair $pair \
                                        $copy $diode [list [dummy $n $size $size]]]]
        set b [list $p 4 4 VDD $m $gate]
        set a [list $p 4 4 VDD $m $m]
        lappend rows [list mos VDD [list $b $a $b $a $b]]
        lappend rows [list mos VDD [list [list $p 0.42 20 VDD VSS start_u$loop] \
                                         [list $p 0.42 20 start_u$loop VSS $d]]]
        lappend rows [list mos VSS [list [list $n 1 1 VDD $d $gate] [list $n 1 4 K$LOOP $gate VSS]]]
        lappend rows [list res [list [concat $resistor [list VSS $r]]]]
    }
    return $rows
}

# CORE
load $top
set rows [concat [ptat_rows] [ctat_lin_rows] [ctat_nl_rows] [startup_rows] [trim_rows]]
build $rows {VDD VSS IREF T4 T3 T2 T1 T0} {ISUM KP KL KN SP SL SN GKP GKL GKN nl_na}

# the GDS is written before any full DRC, which would drop the high-resistance poly layer
select top cell
gds write $out/$top.gds
quit -noprompt
