proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc start_cell {name} {
    set ::top $name
    set ::vias {}
    load $name
}

# DEVICES
# Every device is placed by the centre of its diffusion, which the generator does not put at its
# origin when a gate contact is drawn on one side only.
proc make_device {type args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args guard 0 viasrc 0 viadrn 0 viagate 0]
    load $cell
    set kind [expr {[string match *pmos $type] ? "p" : "n"}]
    lassign [bbox_of ${kind}diff,${kind}dc,${kind}fet] x1 y1 x2 y2
    lassign [bbox_of pc] px1 py1 px2 py2
    lassign [bbox_of ${kind}dc] cx1 cy1 cx2 cy2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set fingers [dict get $args nf]
    set ::device_info($cell) [dict create \
        cx $cx cy $cy half_width [expr {($x2 - $x1) / 2.0}] \
        pad [list [expr {$px1 - $cx}] [expr {$py1 - $cy}] [expr {$px2 - $cx}] [expr {$py2 - $cy}]] \
        contact_left [expr {$cx1 + 0.08 - $cx}] \
        contact_pitch [expr {($cx2 - $cx1 - 0.16) / $fingers}] \
        contact_bottom [expr {$cy1 - $cy}] contact_top [expr {$cy2 - $cy}]]
    load $::top
    return $cell
}

proc place {cell name x y} {
    set info $::device_info($cell)
    set ox [expr {$x - [dict get $info cx]}]
    set oy [expr {$y - [dict get $info cy]}]
    getcell $cell child 0 0 parent [um $ox] [um $oy]
    identify $name
    select clear
}

proc bbox_of {types} {
    select clear
    box values -200um -200um 200um 200um
    select area $types
    set bbox [select bbox]
    select clear
    return $bbox
}

# Source and drain contact k of a device placed at (x, y), counted from the left
proc contact_x {cell x k} {
    set info $::device_info($cell)
    return [expr {$x + [dict get $info contact_left] + $k * [dict get $info contact_pitch]}]
}

proc contact_top {cell y} {
    return [expr {$y + [dict get $::device_info($cell) contact_top]}]
}

proc contact_bottom {cell y} {
    return [expr {$y + [dict get $::device_info($cell) contact_bottom]}]
}

proc half_width {cell} {
    return [dict get $::device_info($cell) half_width]
}

# Gate pad of a device placed at (x, y), as {x1 y1 x2 y2}
proc pad {cell x y} {
    lassign [dict get $::device_info($cell) pad] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# WIRES
# A vertical Metal1 strap 0.3 um wide from y1 to y2 at x
proc strap {x y1 y2} {
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Vias are painted last, because paint over a contact can replace it.
proc via1 {x y} {
    lappend ::vias [list via1 m1 m2 $x $y]
}

proc via2 {x y} {
    lappend ::vias [list via2 m2 m3 $x $y]
}

proc paint_vias {} {
    foreach via $::vias {
        lassign $via cut lower upper x y
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    foreach via $::vias {
        lassign $via cut lower upper x y
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set ::vias {}
}

# TIES
# A tie strip of diffusion (psd for the substrate, nsd in an N-well) 0.44 um wide, with a
# contact strip and Metal1 along its whole length.
proc tie {kind x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect $contact [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
}

# A closed ring of tie strips whose outer edge is the box x1 y1 x2 y2
proc tie_ring {kind x1 y1 x2 y2} {
    set width 0.44
    tie $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tie $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tie $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# SPINE
# Every net that leaves a row runs on its own vertical Metal3 trunk at the right edge of the
# cell. A cell script sets spine_nets, spine_left, spine_pitch and ring_left and ring_right,
# and may give a net a trunk of its own elsewhere in local_trunk.
proc trunk_x {net} {
    if {[info exists ::local_trunk($net)]} {
        return $::local_trunk($net)
    }
    set index [lsearch -exact $::spine_nets $net]
    if {$index < 0} {
        return {}
    }
    return [expr {$::spine_left + $index * $::spine_pitch}]
}
proc drop {net y} {
    via2 [trunk_x $net] $y
    lappend ::drops($net) $y
}

# A Metal1 tie onto its trunk, with the Metal2 between the vias stretched to its minimum area
proc tie_drop {net y} {
    set x [trunk_x $net]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    drop $net $y
}

proc via3 {x y} {
    lappend ::vias [list via3 m3 m4 $x $y]
}

proc via4 {x y} {
    lappend ::vias [list via4 m4 m5 $x $y]
}

proc relative {cell key} {
    return [dict get $::device_info($cell) $key]
}

# A tie strip of VSSA across the whole cell, joined to its trunk
proc substrate_strip {bottom} {
    tie psd $::ring_left $bottom $::ring_right [expr {$bottom + 0.44}]
    tie_drop VSSA [expr {$bottom + 0.22}]
    return [expr {$bottom + 0.44}]
}

# ROWS
# A row is a tie strip, the source and drain rails, the devices and the gate rails, from the
# bottom up. Each entry is {name cell x gate {net of contact 0, net of contact 1, ...}}, and
# pitch is the spacing of the rails.
# Contacts on the tie's own net go straight down to the strip, and dummies are tied off to it
# by gate, source and drain. A contact on the net "-" gets only a strap of minimum area, as between two fingers in series.
proc row {bottom entries below above tie_kind tie_net tie_x1 tie_x2 {pitch 0.66}} {
    set contact_low 0
    set pad_high 0
    foreach entry $entries {
        set cell [lindex $entry 1]
        set contact_low [expr {min($contact_low, [relative $cell contact_bottom])}]
        set pad_high [expr {max($pad_high, [lindex [relative $cell pad] 3])}]
    }

    tie $tie_kind $tie_x1 $bottom $tie_x2 [expr {$bottom + 0.44}]
    set tie_y [expr {$bottom + 0.22}]
    if {[trunk_x $tie_net] ne {}} {
        set x [trunk_x $tie_net]
        if {$x > $tie_x2} {
            rect m1 [expr {$tie_x2 - 0.2}] [expr {$tie_y - 0.15}] [expr {$x + 0.15}] [expr {$tie_y + 0.15}]
        }
        tie_drop $tie_net $tie_y
    }

    set count [llength $below]
    set lowest [expr {$bottom + 0.97}]
    foreach net $below {
        incr count -1
        set rail_y($net) [expr {$lowest + $count * $pitch}]
    }
    set y [expr {$lowest + ([llength $below] - 1) * $pitch + 0.55 - $contact_low}]
    set count 0
    foreach net $above {
        set gate_y($net) [expr {$y + $pad_high + 0.6 + $count * $pitch}]
        incr count
    }

    foreach entry $entries {
        lassign $entry name cell x gate nets
        place $cell $name $x $y
        set top [contact_top $cell $y]
        lassign [pad $cell $x $y] px1 py1 px2 py2
        if {[string match DUMMY* $name]} {
            rect m1 [expr {[contact_x $cell $x 0] - 0.15}] $top [expr {[contact_x $cell $x 1] + 0.15}] $py2
            foreach k {0 1} {
                strap [contact_x $cell $x $k] $top $tie_y
            }
            continue
        }
        set k 0
        foreach net $nets {
            set cx [contact_x $cell $x $k]
            incr k
            if {$net eq "-"} {
                strap $cx $top [expr {[contact_bottom $cell $y] - 0.2}]
                continue
            }
            if {$net eq $tie_net} {
                strap $cx $top $tie_y
                continue
            }
            strap $cx $top [expr {$rail_y($net) - 0.15}]
            via1 $cx $rail_y($net)
            lappend reach($net) $cx
        }
        strap $x $py1 [expr {$gate_y($gate) + 0.15}]
        via1 $x $gate_y($gate)
        lappend gate_reach($gate) $x
    }

    foreach {side lines} [list rail_y reach gate_y gate_reach] {
        foreach {net line_y} [array get $side] {
            set xs [lsort -real [set ${lines}($net)]]
            set x1 [expr {[lindex $xs 0] - 0.3}]
            set x2 [expr {[lindex $xs end] + 0.3}]
            if {[trunk_x $net] ne {}} {
                set x1 [expr {min($x1, [trunk_x $net] - 0.18)}]
                set x2 [expr {max($x2, [trunk_x $net] + 0.18)}]
                drop $net $line_y
            }
            rect m2 $x1 [expr {$line_y - 0.18}] $x2 [expr {$line_y + 0.18}]
        }
    }

    set ::row_y $y
    if {[llength $above] == 0} {
        return [expr {$y + 1.5}]
    }
    return [expr {$y + $pad_high + 0.78 + ([llength $above] - 1) * $pitch}]
}

# RESISTOR CHAINS
# Segments of one rppd cell side by side at a 1.5 um pitch, joined in series at alternate ends.
# Returns the height of the lower ends, where both outer terminals land for an even count.
proc chain {cell name x0 count centre} {
    lassign [bbox_of_cell $cell m1] x1 y1 x2 y2
    set head $y2
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + 1.5 * $k}]
        getcell $cell child 0 0 parent [um $x] [um $centre]
        identify ${name}_$k
        select clear
        if {$k == 0} {
            continue
        }
        set end [expr {$k % 2 ? $head : -$head}]
        set y [expr {$centre + $end}]
        rect m1 [expr {$x - 1.73}] [expr {$y - 0.3 * ($end > 0)}] [expr {$x + 0.23}] [expr {$y + 0.3 * ($end < 0)}]
    }
    return [expr {$centre - $head}]
}
# Each terminal (net, x, end of its chain) drops onto its own Metal2 rail, one pitch above the last,
# and the rail runs right to the net's trunk.
proc chain_terminals {terminals rails_bottom} {
    set count 0
    foreach {net x end} $terminals {
        set y [expr {$rails_bottom + $count * 0.66}]
        strap $x [expr {$end + 0.3}] [expr {$y - 0.15}]
        via1 $x $y
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.18}] [expr {[trunk_x $net] + 0.18}] [expr {$y + 0.18}]
        drop $net $y
        incr count
    }
}
proc bbox_of_cell {cell types} {
    load $cell
    set box [bbox_of $types]
    load $::top
    return $box
}

# TRUNKS
proc draw_trunks {} {
    set nets $::spine_nets
    if {[array exists ::local_trunk]} {
        set nets [concat $nets [array names ::local_trunk]]
    }
    foreach net $nets {
        set ys [lsort -real $::drops($net)]
        set x [trunk_x $net]
        rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.6}]
    }
}

# A port label on Metal3 just above the top drop of each trunk
proc spine_pins {nets} {
    foreach net $nets {
        set x [trunk_x $net]
        set y [lindex [lsort -real $::drops($net)] end]
        pin $net m3 [expr {$x - 0.15}] [expr {$y + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.6}]
    }
}

# PORTS AND OUTPUT
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc finish_cell {folder} {
    paint_vias
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$::top: $errors Magic DRC errors"
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "  $rule: [llength $boxes] at [lrange $boxes 0 2]"
        }
    }
    set here [pwd]
    file mkdir [file join $folder $::top]
    cd [file join $folder $::top]
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd $here
    gds write [file join $folder $::top.gds]
    lassign [box values] x1 y1 x2 y2
    puts "$::top: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}
