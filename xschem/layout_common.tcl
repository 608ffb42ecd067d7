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
