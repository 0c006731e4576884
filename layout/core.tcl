# warbl core layout: preamplifier and integrator, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
file delete -force $out
file mkdir $out
cd $out
snap internal

# Internal units are 5 nm.
proc u {microns} { return [expr {int(round($microns * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vias with 60 nm of metal around the cut on every side
proc via1 {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal1 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal3 [expr {$x - 44}] [expr {$y - 44}] [expr {$x + 44}] [expr {$y + 44}]
    rect metal4 [expr {$x - 44}] [expr {$y - 44}] [expr {$x + 44}] [expr {$y + 44}]
}

# Wires are centred on their path; width in internal units.
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Rectangles of one layer in a generated cell, in the cell's own coordinates.
# Magic saves a cell on a 10 nm grid when every coordinate allows it, and says so by leaving
# out its magscale line.
proc layer_rects {cell layer} {
    set found {}
    set current ""
    set scale 2
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale 1 2} $line]} {
            set scale 1
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set current $name
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $found
}

# The generator's cell for one device, made once for each set of parameters and saved so that
# its shapes can be read back. The probe instance that the generator places is removed.
array set generated_cells {}
proc generated {top name model args} {
    global generated_cells
    set key [concat $model $args]
    if {[info exists generated_cells($key)]} { return $generated_cells($key) }
    set before [cellname list children $top]
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set child ""
    foreach cell [cellname list children $top] {
        if {[lsearch $before $cell] < 0} { set child $cell }
    }
    if {$child eq ""} { error "no new cell from the generator for $model $args" }
    select cell $name
    delete
    load $child
    if {[string match *cap_mim* $model]} { strip_bottom_contact }
    save $child
    load $top
    set generated_cells($key) $child
    return $child
}

# Exit points of every net, filled as devices and taps are drawn: net -> {x y} list.
array set exits {}
proc add_exit {net x y} {
    global exits
    lappend exits($net) [list $x $y]
}

# One transistor from the kit's generator, its body tap at the cursor x and its channel's lower
# edge at y. Strips alternate source and drain from the left. Source and drain are gathered on
# metal2 bars that leave the device on the left and right, and the gates on a metal1 bar above
# with a via up. Returns the right end of what was drawn and the top of the gate via.
proc mos {top name model w l nf x y drain gate source bulk} {
    set child [generated $top $name $model w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]

    # device outline and strips
    set channel {}
    foreach layer {nmos pmos nmoslvt pmoslvt} { set channel [concat $channel [layer_rects $child $layer]] }
    set left 1e9; set right -1e9; set bottom 1e9; set top_edge -1e9
    foreach r $channel {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]; set right [expr {max($right, $x2)}]
        set bottom [expr {min($bottom, $y1)}]; set top_edge [expr {max($top_edge, $y2)}]
    }
    set x [expr {$x + [u 2.6] - $left}]
    set y [expr {$y - $bottom}]
    getcell $child child 0 0 parent $x $y
    set strips {}
    foreach r [layer_rects $child viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 <= $top_edge} { lappend strips [expr {($x1 + $x2) / 2}] }
    }
    set strips [lsort -integer $strips]
    set gate_x1 1e9; set gate_x2 -1e9; set gate_y1 1e9; set gate_y2 -1e9
    foreach r [layer_rects $child metal1] {
        lassign $r x1 y1 x2 y2
        if {$y1 > $top_edge} {
            set gate_x1 [expr {min($gate_x1, $x1)}]; set gate_x2 [expr {max($gate_x2, $x2)}]
            set gate_y1 [expr {min($gate_y1, $y1)}]; set gate_y2 [expr {max($gate_y2, $y2)}]
        }
    }
    set pitch [expr {[llength $strips] > 1 ? [lindex $strips 1] - [lindex $strips 0] : 0}]
    set diff_bottom [expr {$y + $bottom + 12}]
    set diff_top [expr {$y + $top_edge - 12}]

    # gate bar and via
    rect metal1 [expr {$x + $gate_x1}] [expr {$y + $gate_y1}] [expr {$x + $gate_x2}] [expr {$y + $gate_y2}]
    set gx [expr {$x + ($gate_x1 + $gate_x2) / 2}]
    set gy [expr {$y + $gate_y2 + 40}]
    vwire metal1 $gx [expr {$y + $gate_y2 - 10}] $gy 76
    via1 $gx $gy
    add_exit $gate $gx $gy

    set source_x [expr {$x + $left - [u 1.2]}]
    set drain_x [expr {$x + $right + [u 1.2]}]
    if {$pitch >= 110} {
        # wide pitch: pads on the strips, drains at the top and sources at the bottom
        set dy [expr {$diff_top - 38}]
        set sy [expr {$diff_bottom + 38}]
        set first_drain ""; set last_source ""
        set index 0
        foreach strip $strips {
            set sx [expr {$x + $strip}]
            if {$index % 2} {
                via1 $sx $dy
                if {$first_drain eq ""} { set first_drain $sx }
            } else {
                via1 $sx $sy
                set last_source $sx
            }
            incr index
        }
        hwire metal2 $dy $first_drain $drain_x 76
        hwire metal2 $sy $source_x $last_source 76
        add_exit $drain $drain_x $dy
        add_exit $source $source_x $sy
    } else {
        # narrow pitch, one finger: both strips run down and turn away from each other
        set sx [expr {$x + [lindex $strips 0]}]
        set dx [expr {$x + [lindex $strips 1]}]
        set jog [expr {$diff_bottom - [u 0.5]}]
        vwire metal1 $sx $diff_bottom $jog 46
        vwire metal1 $dx $diff_bottom $jog 46
        hwire metal1 $jog [expr {$sx - [u 0.5]}] $sx 46
        hwire metal1 $jog $dx [expr {$dx + [u 0.5]}] 46
        via1 [expr {$sx - [u 0.5]}] $jog
        via1 [expr {$dx + [u 0.5]}] $jog
        hwire metal2 $jog $source_x [expr {$sx - [u 0.5]}] 76
        hwire metal2 $jog [expr {$dx + [u 0.5]}] $drain_x 76
        add_exit $drain $drain_x $jog
        add_exit $source $source_x $jog
    }

    # Body taps: strips under the device and over its gate via, joined on local interconnect
    # left of the source riser, keep every diffusion within the latch-up distance of a tap.
    set tap_x [expr {$source_x - [u 1.0]}]
    set low [expr {$diff_bottom - [u 1.3]}]
    set high [expr {$gy + [u 0.9]}]
    set strip_end [expr {$drain_x - [u 0.6]}]
    set kind [expr {[string match *pfet* $model] ? "n" : "p"}]
    tap_strip $kind $tap_x $strip_end $low
    tap_strip $kind $tap_x $strip_end $high
    vwire locali $tap_x $low $high 70
    if {$kind eq "n"} {
        rect nwell [expr {$tap_x - 100}] [expr {$low - 100}] [expr {$strip_end + 100}] [expr {$high + 100}]
    }
    tap $kind $tap_x [expr {$low + [u 0.8]}] $bulk
    return [list [expr {$drain_x + [u 1.6]}] $high]
}

# Substrate (p) or well (n) tap with its exit on metal2 above it
proc tap {kind x y net} {
    if {$kind eq "p"} { set diff psubdiff; set contact psubdiffcont } else { set diff nsubdiff; set contact nsubdiffcont }
    rect $diff [expr {$x - 60}] [expr {$y - 60}] [expr {$x + 60}] [expr {$y + 60}]
    rect $contact [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect locali [expr {$x - 35}] [expr {$y - 35}] [expr {$x + 35}] [expr {$y + 35}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect metal1 [expr {$x - 35}] [expr {$y - 35}] [expr {$x + 35}] [expr {$y + 35}]
    if {$kind eq "n"} { rect nwell [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}] }
    vwire metal1 $x $y [expr {$y + 120}] 70
    via1 $x [expr {$y + 120}]
    add_exit $net $x [expr {$y + 120}]
}

# A row of tap contacts on local interconnect
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set contact psubdiffcont } else { set diff nsubdiff; set contact nsubdiffcont }
    rect $diff [expr {$x1 - 42}] [expr {$y - 42}] [expr {$x2 + 42}] [expr {$y + 42}]
    rect locali [expr {$x1 - 35}] [expr {$y - 35}] [expr {$x2 + 35}] [expr {$y + 35}]
    for {set x $x1} {$x <= $x2} {incr x 400} {
        rect $contact [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
}

# Tracks of one row: every exit drawn since the last call rises on metal2 to its net's metal3
# track above the row, and each track runs right to its net's metal4 spine.
set spine_x0 0
set spine_order {}
array set spine_span {}
proc route_row {track_y0} {
    global exits spine_x0 spine_order spine_span
    set nets [lsort [array names exits]]
    set k 0
    foreach net $nets {
        set ty [expr {$track_y0 + $k * [u 0.8]}]
        set xs {}
        foreach exit $exits($net) {
            lassign $exit x y
            if {$x > $spine_x0 - [u 1.0]} { error "exit of $net at x = [expr {$x / 200.0}] um reaches the spines" }
            vwire metal2 $x $y $ty 60
            via2 $x $ty
            lappend xs $x
        }
        if {[lsearch $spine_order $net] < 0} { lappend spine_order $net }
        set sx [expr {$spine_x0 + [lsearch $spine_order $net] * [u 2.0]}]
        hwire metal3 $ty [expr {[tcl::mathfunc::min {*}$xs] - [u 0.6]}] $sx 80
        via3 $sx $ty
        lappend spine_span($net) $ty
        incr k
    }
    array unset exits
    array set exits {}
    return [expr {$track_y0 + $k * [u 0.8]}]
}

# Spines on metal4, labelled as the cell's ports
proc draw_spines {ports {inner {}}} {
    global spine_x0 spine_order spine_span
    foreach net $spine_order {
        set sx [expr {$spine_x0 + [lsearch $spine_order $net] * [u 2.0]}]
        set ys $spine_span($net)
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        vwire metal4 $sx $y1 [expr {$y2 + [u 1.0]}] 80
        box [expr {$sx - 40}] [expr {$y2 + [u 0.5]}] [expr {$sx + 40}] [expr {$y2 + [u 0.9]}]
        if {[lsearch $ports $net] >= 0} {
            label $net c metal4
            port make [expr {[lsearch $ports $net] + 1}]
        } elseif {[lsearch $inner $net] >= 0} {
            # inner nets keep their schematic names in the extracted netlist, for probes
            label $net c metal4
        }
    }
}

proc reset_routing {x0} {
    global spine_x0 spine_order exits
    array unset ::spine_span
    array set ::spine_span {}
    array unset exits
    array set exits {}
    set spine_x0 $x0
    set spine_order {}
}

proc via4 {x y} {
    rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
    rect metal4 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    rect metal5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}

# A high-sheet poly resistor from the generator, snaked in segments, its lower left at the
# cursor x and its lower edge at y. Both ends leave on metal2 vias above their contacts.
proc res {top name width l segments x y first second} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]

    # Extraction takes about 2.6 widths off a snake's drawn length at each bend. This was matched
    # for five segments, the count that every snake here uses.
    set segment [format %.2f [expr {($l + ($segments - 1) * 2.6 * $width) / $segments}]]
    set child [generated $top $name $model w $width l $segment nx $segments snake [expr {$segments > 1}] guard 0]
    set contacts [lsort -integer -index 1 [layer_rects $child xpolycontact]]
    set left 1e9; set bottom 1e9; set right -1e9
    foreach r [concat [layer_rects $child ppolyres] $contacts] {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]; set bottom [expr {min($bottom, $y1)}]; set right [expr {max($right, $x2)}]
    }
    set x [expr {$x + [u 2.0] - $left}]
    set y [expr {$y - $bottom}]
    getcell $child child 0 0 parent $x $y
    set highest $y
    set shift [u 1.4]
    foreach contact $contacts net [list $first $second] {
        lassign $contact x1 y1 x2 y2
        set cx [expr {$x + ($x1 + $x2) / 2}]
        set cy [expr {$y + ($y1 + $y2) / 2}]
        if {![llength [layer_rects $child viali]]} {
            # a snaked resistor comes without its contacts' metal
            rect locali [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            rect viali [expr {$cx - 17}] [expr {$y + $y1 + 40}] [expr {$cx + 17}] [expr {$y + $y2 - 40}]
            rect metal1 [expr {$cx - 38}] [expr {$y + $y1 + 20}] [expr {$cx + 38}] [expr {$y + $y2 - 20}]
        }
        via1 $cx $cy
        hwire metal2 $cy [expr {$cx - $shift}] $cx 76
        add_exit $net [expr {$cx - $shift}] $cy
        set highest [expr {max($highest, $cy + 38)}]
        set shift 0
    }
    return [list [expr {$x + $right + [u 1.6]}] $highest]
}

# A row of transistors left to right from x, each {name model w l nf drain gate source bulk}.
# Returns the right end of the row and the top of its highest gate via.
proc row {top x y devices} {
    set highest $y
    foreach device $devices {
        if {[lindex $device 1] eq "res"} {
            lassign $device name kind width l segments first second
            lassign [res $top $name $width $l $segments $x $y $first $second] x top_via
        } else {
            lassign $device name model w l nf drain gate source bulk
            lassign [mos $top $name sky130_fd_pr__$model $w $l $nf $x $y $drain $gate $source $bulk] x top_via
        }
        set highest [expr {max($highest, $top_via)}]
    }
    return [list $x $highest]
}

# Integrator routing. Columns stand in three groups: the switch phases on the left of the rows
# (L), the amplifier's inner nets and AZ just right of the amplifier (M), and the rest on the
# right (R). No phase track then runs beside or across a column of SUM, AZ or CDS, and the
# amplifier's nodes keep short tracks. "-" in a group leaves a column's place empty.
set left_x0 0
set left_order {}
set mid_x0 0
set mid_order {}

proc column_xs {net} {
    global spine_x0 spine_order left_x0 left_order mid_x0 mid_order
    set xs {}
    foreach k [lsearch -all -exact $left_order $net] { lappend xs [expr {$left_x0 - $k * [u 2.0]}] }
    foreach k [lsearch -all -exact $mid_order $net] { lappend xs [expr {$mid_x0 + $k * [u 2.0]}] }
    foreach k [lsearch -all -exact $spine_order $net] { lappend xs [expr {$spine_x0 + $k * [u 2.0]}] }
    return $xs
}

# Tracks of one row in the order given, lowest first ("-" leaves a track empty). Each track runs
# over the row's exits and its net's columns. A net left out of the order is put above the others,
# and one with no column gets a track over its own exits only; LVS then has to find the slip.
proc route_tracks {track_y0 order} {
    global exits spine_span
    foreach net [lsort [array names exits]] {
        if {[lsearch -exact $order $net] < 0} {
            puts stderr "layout: net $net has no place in the track order"
            lappend order $net
        }
    }
    set k 0
    foreach net $order {
        set ty [expr {$track_y0 + $k * [u 0.8]}]
        incr k
        if {$net eq "-"} continue
        if {![info exists exits($net)]} { error "track for $net, which has no exit in this row" }
        set columns [column_xs $net]
        set xs {}
        foreach exit $exits($net) {
            lassign $exit x y
            foreach cx $columns {
                if {abs($x - $cx) < [u 1.0]} { error "exit of $net at x = [expr {$x / 200.0}] um meets its column" }
            }
            vwire metal2 $x $y $ty 60
            via2 $x $ty
            lappend xs $x
        }
        set x1 [tcl::mathfunc::min {*}$xs {*}$columns]
        set x2 [tcl::mathfunc::max {*}$xs {*}$columns]
        if {$x1 == [tcl::mathfunc::min {*}$xs]} { set x1 [expr {$x1 - [u 0.6]}] }
        if {$x2 == [tcl::mathfunc::max {*}$xs]} { set x2 [expr {$x2 + [u 0.6]}] }
        hwire metal3 $ty $x1 $x2 80
        foreach cx $columns { via3 $cx $ty }
        if {[llength $columns]} { lappend spine_span($net) $ty }
    }
    array unset exits
    array set exits {}
    return [expr {$track_y0 + $k * [u 0.8]}]
}

# Columns on metal4, each net's first one labelled as a port or an inner net
proc draw_columns {ports inner} {
    global spine_order left_order mid_order spine_span
    set labelled {}
    foreach net [concat $left_order $mid_order $spine_order] {
        if {$net eq "-" || [lsearch $labelled $net] >= 0} continue
        lappend labelled $net
        if {![info exists spine_span($net)]} { error "column of $net has nothing to join" }
        set y1 [tcl::mathfunc::min {*}$spine_span($net)]
        set y2 [tcl::mathfunc::max {*}$spine_span($net)]
        set first 1
        foreach sx [column_xs $net] {
            vwire metal4 $sx $y1 [expr {$y2 + [u 1.0]}] 80
            if {!$first} continue
            set first 0
            box [expr {$sx - 40}] [expr {$y2 + [u 0.5]}] [expr {$sx + 40}] [expr {$y2 + [u 0.9]}]
            if {[lsearch $ports $net] >= 0} {
                label $net c metal4
                port make [expr {[lsearch $ports $net] + 1}]
            } elseif {[lsearch $inner $net] >= 0} {
                label $net c metal4
            }
        }
    }
}

# Unit MIM capacitors in a grid, one letter a unit (rows listed bottom first), each letter mapped
# to its top and bottom net. Top plates reach metal5 straps over their row through via4 in the gap
# on their left. Bottom plates reach metal2 tracks under their row through a metal3 tab and via2
# in the gap on their right. Plate B of a packet capacitor and SUM are top plates, so over the
# array only they and VSS run on metal5, and under it only the driven plates run on metal2.
proc cap_block {top x0 y0 w l rows nets} {
    set child [generated $top cap_probe sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set plate {1e9 1e9 -1e9 -1e9}
    foreach r [layer_rects $child metal3] {
        lassign $r x1 y1 x2 y2
        lassign $plate px1 py1 px2 py2
        set plate [list [expr {min($px1, $x1)}] [expr {min($py1, $y1)}] [expr {max($px2, $x2)}] [expr {max($py2, $y2)}]]
    }
    lassign $plate px1 py1 px2 py2
    set plate_left [lindex [lsort -integer -index 0 [layer_rects $child metal4]] 0 0]
    set pitch_x [expr {$px2 - $px1 + [u 4.0]}]
    set pitch_y [expr {$py2 - $py1 + [u 2.6]}]

    set links {}
    set row_index 0
    foreach row $rows {
        set cy [expr {$y0 + $row_index * $pitch_y}]
        set tops {}
        set bottoms {}
        foreach letter $row {
            lassign [dict get $nets $letter] top_net bottom_net
            if {[lsearch $tops $top_net] < 0} { lappend tops $top_net }
            if {[lsearch $bottoms $bottom_net] < 0} { lappend bottoms $bottom_net }
        }
        array unset strap_y
        array unset track_y
        set k 0
        foreach net $tops { set strap_y($net) [expr {$cy + $py1 + [u 7.0] + $k * [u 3.2]}]; incr k }
        set k 0
        foreach net $bottoms { set track_y($net) [expr {$cy + $py1 + [u 1.0] + $k * [u 0.8]}]; incr k }
        set column 0
        foreach letter $row {
            set cx [expr {$x0 + $column * $pitch_x}]
            getcell $child child 0 0 parent $cx $cy
            lassign [dict get $nets $letter] top_net bottom_net
            set tx [expr {$cx + $px1 - 200}]
            rect metal4 [expr {$tx - 150}] [expr {$strap_y($top_net) - 150}] [expr {$cx + $plate_left + 100}] [expr {$strap_y($top_net) + 150}]
            via4 $tx $strap_y($top_net)
            set bx [expr {$cx + $px2 + [u 0.9]}]
            rect metal3 [expr {$cx + $px2 - 40}] [expr {$track_y($bottom_net) - 60}] [expr {$bx + 60}] [expr {$track_y($bottom_net) + 60}]
            via2 $bx $track_y($bottom_net)
            incr column
        }
        set right [expr {$x0 + ($column - 1) * $pitch_x + $px2 + [u 2.0]}]
        foreach net $tops { lappend links [list $net metal5 $strap_y($net) [expr {$x0 + $px1 - [u 2.0]}] $right] }
        foreach net $bottoms { lappend links [list $net metal2 $track_y($net) [expr {$x0 + $px1}] $right] }
        incr row_index
    }
    return $links
}

# The generator joins a MIM's bottom plate to a metal4 strip along the cell's right edge, which
# every metal5 strap over a row of units would cross. The strip and its via3 are taken out of the
# loaded cell, and the plate is reached on metal3 instead.
proc strip_bottom_contact {} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    select area via3
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    box [expr {$cx1 - 16}] $y1 [expr {$cx2 + 16}] $y2
    erase via3
    erase metal4
    paint metal3
}

# Straps and tracks of the capacitor blocks run right to their nets' columns
proc connect_links {links} {
    global spine_span
    foreach link $links {
        lassign $link net layer y x1 x2
        set columns [column_xs $net]
        if {![llength $columns]} { error "net $net has no column" }
        if {$layer eq "metal5"} {
            hwire metal5 $y $x1 [tcl::mathfunc::max {*}$columns] 320
            foreach cx $columns { via4 $cx $y }
        } else {
            hwire metal2 $y $x1 [expr {[tcl::mathfunc::max {*}$columns] - [u 1.0]}] 60
            foreach cx $columns {
                via2 [expr {$cx - [u 1.0]}] $y
                hwire metal3 $y [expr {$cx - [u 1.0]}] $cx 80
                via3 $cx $y
            }
        }
        lappend spine_span($net) $y
    }
}

# Integrator
proc draw_integrator {} {
    global left_x0 left_order mid_x0 mid_order spine_order
    load integrator -force
    reset_routing [u 222]
    set left_x0 [u -3]
    set mid_x0 [u 150]

    # Right columns, left to right. SUM and CDS sit between static neighbours.
    set spine_order {VSS SUM VREF XB YB ZB IOUT CDS VDD OUT XT YT ZT VPRE}

    # Middle columns: AZ well apart from its neighbours, node A between empty places
    set mid_order {AZ - VREF_AMP NB VC TAIL P1 P2 DA - A - CZ IB}

    # Left columns, right to left: every switch phase and its local driver's outputs
    set left_order {RST RST_B CLAMP CLAMP_B}
    foreach c {X Y Z} { lappend left_order BS_$c BS_${c}_B BR_$c BR_${c}_B }
    foreach c {X Y Z} { lappend left_order TP_$c TP_${c}_B TP_${c}_D TR_$c TR_${c}_B TR_${c}_D }

    # Cint (A), the packet capacitors X, Y and Z, and SUM's capacitor to VSS (E), each unit
    # paired with one mirrored through the centre, inside a ring of dummies
    set rows {
        {D D D D D D D}
        {D X Z A E Y D}
        {D E X A Y Z D}
        {D Z Y A X E D}
        {D Y E A Z X D}
        {D D D D D D D}
    }
    set nets {A {SUM OUT} X {XB XT} Y {YB YT} Z {ZB ZT} E {SUM VSS} D {VSS VSS}}
    connect_links [cap_block integrator [u 12] [u 14] 22.5 22.5 $rows $nets]
    set y [u 170]

    # B and SUM switches. SUM is every switch's right terminal, so no phase track passes its exits.
    set nmos {}
    set pmos {}
    foreach c {X Y Z} {
        lappend nmos [list n_${c}br nfet_01v8_lvt 1 0.15 1 VREF BR_$c ${c}B VSS]
        lappend pmos [list p_${c}br pfet_01v8_lvt 2 0.35 1 VREF BR_${c}_B ${c}B VDD]
    }
    lappend nmos {n_rst nfet_01v8_lvt 1 0.15 1 SUM RST VREF VSS} {n_sum nfet_01v8_lvt 1 0.15 1 SUM CLAMP_B IOUT VSS}
    lappend pmos {p_rst pfet_01v8_lvt 2 0.35 1 SUM RST_B VREF VDD} {p_sum pfet_01v8_lvt 2 0.35 1 SUM CLAMP IOUT VDD}
    foreach c {X Y Z} {
        lappend nmos [list n_${c}bs nfet_01v8_lvt 1 0.15 1 SUM BS_$c ${c}B VSS]
        lappend pmos [list p_${c}bs pfet_01v8_lvt 2 0.35 1 SUM BS_${c}_B ${c}B VDD]
    }
    lassign [row integrator 0 $y $nmos] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] \
        {SUM VREF XB YB ZB IOUT VSS RST CLAMP_B BR_X BR_Y BR_Z BS_X BS_Y BS_Z}] + [u 2.0]}]
    lassign [row integrator 0 $y $pmos] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] \
        {SUM VREF XB YB ZB IOUT VDD RST_B CLAMP BR_X_B BR_Y_B BR_Z_B BS_X_B BS_Y_B BS_Z_B}] + [u 2.0]}]

    # T switches, the input dump and the CDS clamp, CDS the rightmost exit
    set nmos {}
    set pmos {}
    foreach c {X Y Z} {
        lappend nmos [list n_${c}tp nfet_01v8_lvt 2 0.15 1 VPRE TP_${c}_D ${c}T VSS] [list n_${c}tr nfet_01v8_lvt 2 0.15 1 VREF TR_${c}_D ${c}T VSS]
        lappend pmos [list p_${c}tp pfet_01v8_lvt 4 0.35 1 VPRE TP_${c}_B ${c}T VDD] [list p_${c}tr pfet_01v8_lvt 4 0.35 1 VREF TR_${c}_B ${c}T VDD]
    }
    lappend nmos {n_dump nfet_01v8_lvt 1 0.15 1 VREF CLAMP IOUT VSS} {n_clamp nfet_01v8_lvt 1 0.15 1 CDS CLAMP VREF VSS}
    lappend pmos {p_dump pfet_01v8_lvt 2 0.35 1 VREF CLAMP_B IOUT VDD} {p_clamp pfet_01v8_lvt 2 0.35 1 CDS CLAMP_B VREF VDD}
    lassign [row integrator 0 $y $nmos] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] \
        {CDS VREF XT YT ZT VPRE IOUT VSS TP_X_D TR_X_D TP_Y_D TR_Y_D TP_Z_D TR_Z_D CLAMP}] + [u 2.0]}]
    lassign [row integrator 0 $y $pmos] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] \
        {CDS VREF XT YT ZT VPRE IOUT VDD TP_X_B TR_X_B TP_Y_B TR_Y_B TP_Z_B TR_Z_B CLAMP_B}] + [u 2.0]}]

    # switch drivers, the T side through a long-channel lag stage
    set nmos {}
    set pmos {}
    set phases {}
    foreach input {RST CLAMP BS_X BR_X BS_Y BR_Y BS_Z BR_Z} {
        lappend nmos [list n_d_$input nfet_01v8 0.65 0.15 1 ${input}_B $input VSS VSS]
        lappend pmos [list p_d_$input pfet_01v8 1.3 0.15 1 ${input}_B $input VDD VDD]
        lappend phases $input ${input}_B
    }
    foreach c {X Y Z} {
        foreach k {TP TR} {
            set input ${k}_$c
            lappend nmos [list n_l_$input nfet_01v8 0.42 1 1 ${input}_B $input VSS VSS] [list n_d_$input nfet_01v8 0.65 0.15 1 ${input}_D ${input}_B VSS VSS]
            lappend pmos [list p_l_$input pfet_01v8 0.84 1 1 ${input}_B $input VDD VDD] [list p_d_$input pfet_01v8 1.3 0.15 1 ${input}_D ${input}_B VDD VDD]
            lappend phases $input ${input}_B ${input}_D
        }
    }
    lassign [row integrator 0 $y $nmos] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] [concat VSS $phases]] + [u 2.0]}]
    lassign [row integrator 0 $y $pmos] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] [concat VDD $phases]] + [u 2.0]}]

    # amplifier NMOS: references, tail, second-stage sink, and the auto-zero switch with its dummy
    lassign [row integrator 0 $y {
        {a_mb2 nfet_01v8 2 4 1 NB NB VSS VSS}
        {a_mt nfet_01v8 5 4 4 TAIL NB VSS VSS}
        {a_m7 nfet_01v8 5 4 4 OUT NB VSS VSS}
        {a_mb4 nfet_01v8 1 2 1 VC VC TAIL VSS}
        {n_az nfet_01v8_lvt 0.84 0.15 1 AZ RST OUT VSS}
        {n_daz nfet_01v8_lvt 0.46 0.15 1 AZ RST_B AZ VSS}
    }] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] {AZ VSS OUT - NB TAIL VC - RST RST_B}] + [u 2.0]}]

    # input pair, a common centroid between dummies
    lassign [row integrator 0 $y {
        {a_dl nfet_01v8_lvt 8 1 1 TAIL TAIL TAIL VSS}
        {a_m1a nfet_01v8_lvt 8 1 1 P1 VREF_AMP TAIL VSS}
        {a_m2a nfet_01v8_lvt 8 1 1 P2 AZ TAIL VSS}
        {a_m2b nfet_01v8_lvt 8 1 1 P2 AZ TAIL VSS}
        {a_m1b nfet_01v8_lvt 8 1 1 P1 VREF_AMP TAIL VSS}
        {a_dr nfet_01v8_lvt 8 1 1 TAIL TAIL TAIL VSS}
    }] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] {AZ VSS VREF_AMP TAIL P1 P2}] + [u 2.0]}]

    # cascodes and the shunt resistor
    lassign [row integrator 0 $y {
        {a_mc1 nfet_01v8_lvt 8 1 1 A VC P1 VSS}
        {a_mc2 nfet_01v8_lvt 8 1 1 DA VC P2 VSS}
        {a_rz res 0.35 27 5 A CZ}
    }] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] {VSS P1 P2 VC DA - A - CZ}] + [u 2.0]}]

    # amplifier PMOS and the auto-zero switch's PMOS with its dummy
    lassign [row integrator 0 $y {
        {a_mb0 pfet_01v8_lvt 8 2 1 IB IB VDD VDD}
        {a_mb1 pfet_01v8_lvt 2 2 1 NB IB VDD VDD}
        {a_mb3 pfet_01v8_lvt 2 2 1 VC IB VDD VDD}
        {a_mp2 pfet_01v8_lvt 5 2 1 DA DA VDD VDD}
        {a_mp1 pfet_01v8_lvt 5 2 1 A DA VDD VDD}
        {a_m6 pfet_01v8_lvt 4 1 2 OUT A VDD VDD}
        {p_az pfet_01v8_lvt 0.84 0.35 1 AZ RST_B OUT VDD}
        {p_daz pfet_01v8_lvt 0.42 0.35 1 AZ RST AZ VDD}
    }] right top_via
    set y [expr {[route_tracks [expr {$top_via + [u 0.8]}] {AZ VDD OUT - IB NB VC DA - A - RST_B RST}] + [u 3.0]}]

    # Caz, the shunt capacitor and the CDS capacitor
    set y [expr {$y + [u 14]}]
    connect_links [cap_block integrator [u 12] $y 22.5 22.5 {{Q Q Q}} {Q {AZ SUM}}]
    connect_links [cap_block integrator [u 12] [expr {$y + [u 27]}] 22.5 22.5 {{S S}} {S {CZ VDD}}]
    connect_links [cap_block integrator [u 12] [expr {$y + [u 54]}] 22 22 {{C}} {C {CDS OUT}}]

    draw_columns {VDD VSS IB IOUT VREF VREF_AMP VPRE RST CLAMP BS_X BR_X TP_X TR_X BS_Y BR_Y TP_Y TR_Y BS_Z BR_Z TP_Z TR_Z OUT CDS} \
        {SUM AZ XB YB ZB XT YT ZT}
    save integrator
    gds write integrator.gds
}

# Preamplifier
proc draw_preamp {} {
    load preamp -force
    reset_routing [u 195]
    set y [u 2]

    # NMOS loads, each beside the mirror device it drives
    foreach pair {{{n_mn1 nfet_01v8 25 10 8 D1 D1 VSS VSS} {n_mn3 nfet_01v8 25 10 8 S3 D1 VSS VSS}}
                  {{n_mn2 nfet_01v8 25 10 8 D2 D2 VSS VSS} {n_mn4 nfet_01v8 25 10 8 S4 D2 VSS VSS}}} {
        lassign [row preamp 0 $y $pair] right top_via
        set y [expr {[route_row [expr {$top_via + [u 0.8]}]] + [u 2.0]}]
    }

    # output cascodes, their bias, and the tail shaping stack
    lassign [row preamp 0 $y {
        {n_mnc3 nfet_01v8 10 1 4 Y3 VCN S3 VSS}
        {n_mnc4 nfet_01v8 10 1 4 IOUT VCN S4 VSS}
        {n_mnb nfet_01v8 3.33 1 1 VCN VCN RB VSS}
        {r_rb res 0.35 108 5 RB VSS}
        {n_ns1 nfet_01v8_lvt 10 2 1 G G M VSS}
        {n_ns2 nfet_01v8_lvt 10 2 1 M M VSS VSS}
        {n_na nfet_01v8_lvt 5 2 2 IB G SA VSS}
        {r_ra res 0.35 105 5 SA VSS}
    }] right top_via
    set y [expr {[route_row [expr {$top_via + [u 0.8]}]] + [u 2.0]}]

    # input pair: a common-centroid quad of three-finger halves between dummies
    foreach order {{n_a1 D1 INP n_b1 D2 INN} {n_b2 D2 INN n_a2 D1 INP}} {
        lassign $order first first_drain first_gate second second_drain second_gate
        lassign [row preamp 0 $y [list \
            [list p_dummy_l$first pfet_01v8_lvt 25 2 2 TAIL TAIL TAIL TAIL] \
            [list p_$first pfet_01v8_lvt 25 2 24 $first_drain $first_gate TAIL TAIL] \
            [list p_$second pfet_01v8_lvt 25 2 24 $second_drain $second_gate TAIL TAIL] \
            [list p_dummy_r$first pfet_01v8_lvt 25 2 2 TAIL TAIL TAIL TAIL]]] right top_via
        set y [expr {[route_row [expr {$top_via + [u 0.8]}]] + [u 2.0]}]
    }

    # tail, its reference and the bias copies
    lassign [row preamp 0 $y {
        {p_mb pfet_01v8_lvt 8 4 4 IB IB VDD VDD}
        {p_mt pfet_01v8_lvt 16 4 8 TAIL IB VDD VDD}
        {p_ms pfet_01v8_lvt 5.33 4 1 G IB VDD VDD}
        {p_mbc pfet_01v8_lvt 5.33 4 1 VCN IB VDD VDD}
    }] right top_via
    set y [expr {[route_row [expr {$top_via + [u 0.8]}]] + [u 2.0]}]

    # output mirror with its self-biased cascode
    lassign [row preamp 0 $y {
        {p_mp3 pfet_01v8_lvt 12.5 4 4 Z3 X3 VDD VDD}
        {p_mp4 pfet_01v8_lvt 12.5 4 4 Z4 X3 VDD VDD}
        {p_mpc3 pfet_01v8_lvt 25 1 24 X3 Y3 Z3 VDD}
        {p_mpc4 pfet_01v8_lvt 25 1 24 IOUT Y3 Z4 VDD}
        {r_r3 res 0.69 8.5 1 X3 Y3}
    }] right top_via
    route_row [expr {$top_via + [u 0.8]}]

    draw_spines {VDD VSS INP INN IB IOUT} {TAIL D1 D2 S3 S4 Y3 X3 Z3 Z4 VCN G M SA RB}
    save preamp
    gds write preamp.gds
}

if {[catch {draw_preamp; draw_integrator} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
