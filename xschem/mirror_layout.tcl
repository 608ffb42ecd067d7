source [file join [file dirname [info script]] layout_common.tcl]
start_cell mirror

# DEVICES
set finger [make_device sg13_lv_pmos w 6 l 0.6 nf 1 topc 1 botc 0]

# TRACKS
set rail(X) {-3.6 -3.96}
set rail(VIN) {-4.36 -4.72}
set rail(VDDA) {-5.2 -6.7}
proc rail_y {net} {
    lassign $::rail($net) a b
    return [expr {($a + $b) / 2.0}]
}
set gate_bar {3.14 3.44}
set vdda_top 3.8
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

# WELL AND TIES
# The VDDA rail is wide and joins the well ring at both ends, so the source drop stays
# symmetric about the centroid.
set right [expr {($fingers + 1) * $pitch + 1.6}]
rect nwell -1.9 [expr {$vdda_bottom - 0.26}] [expr {$right + 0.3}] [expr {$vdda_top + 0.7}]
tie_ring nsd -1.6 [expr {$vdda_bottom - 0.0}] $right [expr {$vdda_top + 0.44}]
lassign $rail(VDDA) a b
rect m2 -1.6 $a $right $b
foreach x [list -1.38 [expr {$right - 0.22}]] {
    foreach y {-5.75 -6.55} {
        via1 $x $y
    }
}
tie_ring psd -2.9 [expr {$vdda_bottom - 1.3}] [expr {$right + 1.3}] [expr {$vdda_top + 1.7}]

# PORTS
pin VDDA m1 -1.53 -1.0 -1.23 1.0
pin VSSA m1 -2.83 -1.0 -2.53 1.0
pin PG m1 $first [lindex $gate_bar 0] [expr {$first + 0.4}] [lindex $gate_bar 1]
foreach net {X VIN} {
    lassign $rail($net) a b
    pin $net m2 [expr {$pitch - 0.64}] $a [expr {$pitch - 0.24}] $b
}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
