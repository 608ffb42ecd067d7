source [file join [file dirname [info script]] layout_common.tcl]
start_cell mirror

# DEVICES
set finger [make_device sg13_lv_pmos w 6 l 0.6 nf 1 topc 1 botc 0]
set unit [make_device sg13_lv_pmos w 0.33 l 0.6 nf 1 topc 0 botc 1]

# The half-step finger's gate contact sits 0.06 um further out than the generator's default,
# because at 0.17 um the default leaves its contact Metal1 under the spacing rule from the bar.
set half_unit [make_device sg13_lv_pmos w 0.17 l 0.6 nf 1 topc 0 botc 1 gate_to_polycont 0.28]

# TRACKS
set rail(X) {-3.6 -3.96}
set rail(VIN) {-4.36 -4.72}
set rail(VDDA) {-5.2 -6.7}
proc rail_y {net} {
    lassign $::rail($net) a b
    return [expr {($a + $b) / 2.0}]
}
set gate_bar {3.14 3.44}
set trim_bar {3.62 3.92}
set drain_via 4.7
set vdda_top 5.0
set vdda_bottom -7.3

# MIRROR ROW
# Nineteen 6u fingers in one row, all drawn the same way round; M20 takes four places
# symmetric about the centre, so M20 and M21 share one centroid. A dummy closes each end.
set pitch 1.6
set fingers 19
set input_places {2 7 11 16}
for {set i -1} {$i <= $fingers} {incr i} {
    set x [expr {($i + 1) * $pitch}]
    set drain [contact_x $finger $x 0]
    set source [contact_x $finger $x 1]
    if {$i < 0 || $i == $fingers} {
        place $finger DUMMY[expr {$i + 1}] $x 0
        lassign [pad $finger $x 0] px1 py1 px2 py2
        rect m1 [expr {$drain - 0.15}] [contact_top $finger 0] [expr {$source + 0.15}] $py2
        foreach contact [list $drain $source] {
            strap $contact [contact_top $finger 0] [rail_y VDDA]
            via1 $contact [rail_y VDDA]
        }
        continue
    }
    if {$i in $input_places} {
        set name M20_$i
        set net VIN
    } else {
        set name M21_$i
        set net X
    }
    place $finger $name $x 0
    strap $drain [contact_top $finger 0] [expr {[rail_y $net] - 0.15}]
    via1 $drain [rail_y $net]
    strap $source [contact_top $finger 0] [rail_y VDDA]
    via1 $source [rail_y VDDA]
}
set first [expr {$pitch - 0.28}]
set last [expr {$fingers * $pitch + 0.28}]
rect m1 $first [lindex $gate_bar 0] $last [lindex $gate_bar 1]
foreach net {X VIN} {
    lassign $rail($net) a b
    rect m2 [expr {$pitch - 0.64}] $a [expr {$fingers * $pitch + 0.64}] $b
}

# TRIM ROW
# The unit fingers stand over the mirror row with their gate contacts turned down onto a
# second PG bar. Unit 0 takes the centre place and the units after it alternate about it in
# the order the code adds them, so every second step brings the group back to the centroid.
# The half-step finger closes the right end and a dummy balances it on the left.
set centre_x [expr {(($fingers - 1) / 2 + 1) * $pitch}]
set trim_places 17
set trim_net(0) FD0
for {set d 1} {$d <= 15} {incr d} {
    set trim_net($d) FD[expr {2 * $d - 1}]
    set trim_net(-$d) FD[expr {2 * $d}]
}
set trim_net(16) FDH
for {set p -$trim_places} {$p <= $trim_places} {incr p} {
    set x [expr {$centre_x + $p * $pitch}]
    set cell [expr {$p == 16 ? $half_unit : $unit}]
    set y [expr {[lindex $trim_bar 1] - [lindex [relative $cell pad] 3]}]
    set drain [contact_x $cell $x 0]
    set source [contact_x $cell $x 1]
    set contact_y [contact_top $cell $y]
    if {![info exists trim_net($p)]} {
        place $cell TRIM_DUMMY[expr {$p + $trim_places}] $x $y
        lassign [pad $cell $x $y] px1 py1 px2 py2
        rect m1 [expr {$drain - 0.15}] $py1 [expr {$source + 0.15}] [contact_bottom $cell $y]
        foreach contact [list $drain $source] {
            strap $contact $contact_y [expr {$vdda_top + 0.22}]
        }
        continue
    }
    set net $trim_net($p)
    place $cell MT[string range $net 2 end] $x $y
    strap $drain $contact_y [expr {$drain_via + 0.15}]
    via1 $drain $drain_via
    lappend trim_drains $net $drain
    strap $source $contact_y [expr {$vdda_top + 0.22}]
}
set trim_first [expr {$centre_x - 15 * $pitch - 0.28}]
set trim_last [expr {$centre_x + 16 * $pitch + 0.28}]
rect m1 $trim_first [lindex $trim_bar 0] $trim_last [lindex $trim_bar 1]

# PG stubs between the two bars
foreach place {0 4 9 14 18} {
    set x [expr {($place + 1) * $pitch}]
    rect m1 [expr {$x - 0.15}] [lindex $gate_bar 1] [expr {$x + 0.15}] [lindex $trim_bar 0]
}

# WELL AND TIES
# The VDDA rail is wide and joins the well ring at both ends, so the source drop stays
# symmetric about the centroid.
set left [expr {$centre_x - ($trim_places + 1) * $pitch}]
set right [expr {$centre_x + ($trim_places + 1) * $pitch}]
set cell_top [expr {$vdda_top + 1.7}]
rect nwell [expr {$left - 0.3}] [expr {$vdda_bottom - 0.26}] [expr {$right + 0.3}] [expr {$vdda_top + 0.7}]
tie_ring nsd $left $vdda_bottom $right [expr {$vdda_top + 0.44}]
lassign $rail(VDDA) a b
rect m2 $left $a $right $b
foreach x [list [expr {$left + 0.22}] [expr {$right - 0.22}]] {
    foreach y {-5.75 -6.55} {
        via1 $x $y
    }
}
tie_ring psd [expr {$left - 1.3}] [expr {$vdda_bottom - 1.3}] [expr {$right + 1.3}] $cell_top

# PORTS
pin VDDA m1 [expr {$left + 0.07}] -1.0 [expr {$left + 0.37}] 1.0
pin VSSA m1 [expr {$left - 1.23}] -1.0 [expr {$left - 0.93}] 1.0
pin PG m1 $first [lindex $gate_bar 0] [expr {$first + 0.4}] [lindex $gate_bar 1]
foreach net {X VIN} {
    lassign $rail($net) a b
    pin $net m2 [expr {$pitch - 0.64}] $a [expr {$pitch - 0.24}] $b
}
foreach {net x} $trim_drains {
    rect m2 [expr {$x - 0.15}] [expr {$drain_via - 0.15}] [expr {$x + 0.15}] $cell_top
    pin $net m2 [expr {$x - 0.15}] [expr {$cell_top - 0.4}] [expr {$x + 0.15}] $cell_top
}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
