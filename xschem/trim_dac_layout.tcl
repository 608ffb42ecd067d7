source [file join [file dirname [info script]] layout_common.tcl]
start_cell trim_dac

# DEVICES
set upper [make_device sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 1 botc 0]
set lower [make_device sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1]

# TRACKS
# X and DUMP run between the two rows, with the finger-side vias on a track of their own
# between them.
set rail(X) {1.27 0.91}
set rail(DUMP) {-0.91 -1.27}
proc rail_y {net} {
    lassign $::rail($net) a b
    return [expr {($a + $b) / 2.0}]
}
set finger_via 0.0
set upper_y 2.0
set lower_y -2.0
set gate_via 3.0
set vdda_top 3.6
set vdda_bottom -4.04

# SWITCH COLUMNS
# Column k holds MXk over MDk, both with their finger side on the left contact. The two
# finger-side contacts are joined on Metal1 across the rails and rise to the top edge on
# Metal3. Each gate runs on Metal2 to the nearer edge.
set pitch 1.2
set columns {}
for {set k 0} {$k < 31} {incr k} {
    lappend columns $k FD$k TN$k TP$k
}
lappend columns H FDH HN HP
set x 0.0
foreach {k finger up down} $columns {
    set x [expr {$x + $pitch}]
    place $upper MX$k $x $upper_y
    place $lower MD$k $x $lower_y
    set finger_x [contact_x $upper $x 0]
    set output_x [contact_x $upper $x 1]

    strap $finger_x [contact_bottom $upper $upper_y] [contact_top $lower $lower_y]
    via1 $finger_x $finger_via
    via2 $finger_x $finger_via
    rect m2 [expr {$finger_x - 0.25}] [expr {$finger_via - 0.15}] [expr {$finger_x + 0.25}] [expr {$finger_via + 0.15}]
    lappend finger_columns $finger $finger_x

    strap $output_x [contact_bottom $upper $upper_y] [expr {[rail_y X] - 0.15}]
    via1 $output_x [rail_y X]
    strap $output_x [contact_top $lower $lower_y] [expr {[rail_y DUMP] + 0.15}]
    via1 $output_x [rail_y DUMP]

    lassign [pad $upper $x $upper_y] px1 py1 px2 py2
    strap $x $py2 [expr {$gate_via + 0.15}]
    via1 $x $gate_via
    lappend gate_columns $up $x $gate_via
    lassign [pad $lower $x $lower_y] px1 py1 px2 py2
    strap $x $py1 [expr {-$gate_via - 0.15}]
    via1 $x [expr {-$gate_via}]
    lappend gate_columns $down $x [expr {-$gate_via}]
}
set last_x $x

# WELL AND TIES
set left -0.6
set right [expr {$last_x + 1.8}]
set cell_top [expr {$vdda_top + 1.7}]
set cell_bottom [expr {$vdda_bottom - 1.3}]
rect nwell [expr {$left - 0.3}] [expr {$vdda_bottom - 0.26}] [expr {$right + 0.3}] [expr {$vdda_top + 0.7}]
tie_ring nsd $left $vdda_bottom $right [expr {$vdda_top + 0.44}]
tie_ring psd [expr {$left - 1.3}] $cell_bottom [expr {$right + 1.3}] $cell_top

# RAILS AND PORTS
foreach net {X DUMP} {
    lassign $rail($net) a b
    rect m2 [expr {$left - 1.3}] $b [expr {$right + 1.3}] $a
    pin $net m2 [expr {$left - 1.3}] $b [expr {$left - 0.9}] $a
}
foreach {net x} $finger_columns {
    rect m3 [expr {$x - 0.15}] [expr {$finger_via - 0.15}] [expr {$x + 0.15}] $cell_top
    pin $net m3 [expr {$x - 0.15}] [expr {$cell_top - 0.4}] [expr {$x + 0.15}] $cell_top
}
foreach {net x y} $gate_columns {
    if {$y > 0} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $cell_top
        pin $net m2 [expr {$x - 0.15}] [expr {$cell_top - 0.4}] [expr {$x + 0.15}] $cell_top
    } else {
        rect m2 [expr {$x - 0.15}] $cell_bottom [expr {$x + 0.15}] [expr {$y + 0.15}]
        pin $net m2 [expr {$x - 0.15}] $cell_bottom [expr {$x + 0.15}] [expr {$cell_bottom + 0.4}]
    }
}
pin VDDA m1 [expr {$left + 0.07}] -0.5 [expr {$left + 0.37}] 0.5
pin VSSA m1 [expr {$left - 1.23}] -0.5 [expr {$left - 0.93}] 0.5

finish_cell $env(LAYOUT_DIR)
quit -noprompt
