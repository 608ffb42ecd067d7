source [file join [file dirname [info script]] layout_common.tcl]
start_cell trim_dac

# DEVICES
# The half-step finger's gate contact sits 0.03 um further out than the generator's default,
# because at 0.17 um the default leaves its Metal1 under the spacing rule.
set finger [make_device sg13_lv_pmos w 0.33 l 0.6 nf 1 topc 1 botc 0]
set half_finger [make_device sg13_lv_pmos w 0.17 l 0.6 nf 1 topc 1 botc 0 gate_to_polycont 0.25]
foreach k {0 1 2 3 4} {
    set switch($k) [make_device sg13_lv_pmos w 0.5 l 0.13 nf [expr {1 << $k}] topc 0 botc 1 conn_gates 1]
}
set switch(H) $switch(0)

# TRACKS
# Metal2 rails from the finger row down to the switches: finger drains, sources, then the
# steering targets
set y -0.7
foreach net {FD4 FD3 FD2 FD1 FD0 FDH VDDA X DUMP} {
    set width [expr {$net eq "VDDA" ? 0.6 : 0.36}]
    set rail($net) [list $y [expr {$y - $width}]]
    set y [expr {$y - $width - 0.3}]
}
proc rail_y {net} {
    lassign $::rail($net) a b
    return [expr {($a + $b) / 2.0}]
}
set gate_bar {0.3 0.6}
set switch_y -8.3
set lower_via [expr {$switch_y + 0.85}]
set upper_via [expr {$switch_y + 1.3}]
set pin_via [expr {$switch_y - 1.0}]
set vdda_top 1.0
set vdda_bottom -10.84

# FINGER ROW
# Bit 0 sits at the centre and every other bit takes places in pairs symmetric about it, so
# all five bits share one centroid. The half-step finger closes the row before the dummy.
set pitch 1.6
set places 31
set centre 15
set bit_of($centre) 0
for {set d 1} {$d <= $centre} {incr d} {
    set bit 4
    set step $d
    while {$step % 2 == 0} {
        set step [expr {$step / 2}]
        incr bit -1
    }
    set bit_of([expr {$centre - $d}]) $bit
    set bit_of([expr {$centre + $d}]) $bit
}
set count(0) 0
foreach k {1 2 3 4 H} {
    set count($k) 0
}
for {set p -1} {$p <= $places + 1} {incr p} {
    set x [expr {($p + 1) * $pitch}]
    if {$p < 0 || $p == $places + 1} {
        place $finger DUMMY[expr {$p + 1}] $x 0
        lassign [pad $finger $x 0] px1 py1 px2 py2
        set drain [contact_x $finger $x 0]
        set source [contact_x $finger $x 1]
        rect m1 [expr {$drain - 0.15}] [contact_top $finger 0] [expr {$source + 0.15}] $py2
        foreach contact [list $drain $source] {
            strap $contact [contact_top $finger 0] [rail_y VDDA]
            via1 $contact [rail_y VDDA]
        }
        continue
    }
    if {$p == $places} {
        set cell $half_finger
        set bit H
        set y -0.03
    } else {
        set cell $finger
        set bit $bit_of($p)
        set y 0
    }
    place $cell MT${bit}_$count($bit) $x $y
    incr count($bit)
    set drain [contact_x $cell $x 0]
    set source [contact_x $cell $x 1]
    strap $drain [contact_top $cell $y] [expr {[rail_y FD$bit] - 0.15}]
    via1 $drain [rail_y FD$bit]
    strap $source [contact_top $cell $y] [rail_y VDDA]
    via1 $source [rail_y VDDA]
}
set first [expr {$pitch - 0.28}]
set last [expr {($places + 1) * $pitch + 0.28}]
rect m1 $first [lindex $gate_bar 0] $last [lindex $gate_bar 1]
set row_left [expr {$pitch - 0.64}]
set row_right [expr {($places + 2) * $pitch + 0.64}]

# DRAIN SWITCHES
# Each finger group's drain goes to X (MX) or to DUMP (MD). The even contacts of a switch
# are its finger side, so X and DUMP get the fewer junctions. Finger-side contacts rise on
# Metal3, since the finger drains already fill the Metal1 columns over the rails.
set x 1.4
foreach k {4 3 2 1 0 H} {
    set cell $switch($k)
    set fingers [expr {$k eq "H" ? 1 : 1 << $k}]
    set finger_sides {}
    foreach {side target gate} [list X X [expr {$k eq "H" ? "HN" : "TN$k"}] D DUMP [expr {$k eq "H" ? "HP" : "TP$k"}]] {
        set half [half_width $cell]
        set x [expr {$x + $half}]
        place $cell M${side}$k $x $switch_y
        for {set c 0} {$c <= $fingers} {incr c} {
            set cx [contact_x $cell $x $c]
            if {$c % 2 == 0} {
                strap $cx [contact_bottom $cell $switch_y] [expr {$lower_via + 0.15}]
                via1 $cx $lower_via
                lappend finger_sides $cx
            } else {
                strap $cx [contact_bottom $cell $switch_y] [expr {[rail_y $target] - 0.15}]
                via1 $cx [rail_y $target]
            }
        }
        lassign [pad $cell $x $switch_y] px1 py1 px2 py2
        strap $x $py1 [expr {$pin_via - 0.15}]
        via1 $x $pin_via
        rect m2 [expr {$x - 0.15}] [expr {$pin_via - 0.5}] [expr {$x + 0.15}] [expr {$pin_via + 0.15}]
        pin $gate m2 [expr {$x - 0.15}] [expr {$pin_via - 0.5}] [expr {$x + 0.15}] [expr {$pin_via + 0.15}]
        set x [expr {$x + $half + 0.8}]
    }
    set finger_side [lindex $finger_sides end]
    rect m2 [expr {[lindex $finger_sides 0] - 0.15}] [expr {$lower_via - 0.15}] [expr {$finger_side + 0.15}] [expr {$lower_via + 0.15}]
    rect m2 [expr {$finger_side - 0.15}] [expr {$lower_via - 0.15}] [expr {$finger_side + 0.15}] [expr {$upper_via + 0.15}]
    via2 $finger_side $upper_via
    rect m3 [expr {$finger_side - 0.15}] $upper_via [expr {$finger_side + 0.15}] [rail_y FD$k]
    via2 $finger_side [rail_y FD$k]
}
set switch_right [expr {$x - 0.8}]
foreach net {FD4 FD3 FD2 FD1 FD0 FDH X DUMP} {
    lassign $rail($net) a b
    rect m2 [expr {min($row_left, 1.4)}] $a [expr {max($row_right, $switch_right)}] $b
}

# WELL AND TIES
set right [expr {max($row_right, $switch_right) + 1.0}]
rect nwell -1.9 [expr {$vdda_bottom - 0.26}] [expr {$right + 0.3}] [expr {$vdda_top + 0.7}]
tie_ring nsd -1.6 $vdda_bottom $right [expr {$vdda_top + 0.44}]
lassign $rail(VDDA) a b
rect m2 -1.6 $a $right $b
foreach x [list -1.38 [expr {$right - 0.22}]] {
    via1 $x [rail_y VDDA]
}
tie_ring psd -2.9 [expr {$vdda_bottom - 1.3}] [expr {$right + 1.3}] [expr {$vdda_top + 1.7}]

# PORTS
pin VDDA m1 -1.53 -2.0 -1.23 0.0
pin VSSA m1 -2.83 -2.0 -2.53 0.0
pin PG m1 $first [lindex $gate_bar 0] [expr {$first + 0.4}] [lindex $gate_bar 1]
foreach net {X DUMP} {
    lassign $rail($net) a b
    pin $net m2 1.5 $a 1.9 $b
}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
