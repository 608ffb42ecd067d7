source [file join [file dirname [info script]] layout_common.tcl]
start_cell cascode

# DEVICES
set unit [make_device sg13_lv_pmos w 4 l 0.25 nf 2 topc 1 botc 0 conn_gates 1]
set wide_switch [make_device sg13_lv_pmos w 2 l 0.13 nf 1 topc 0 botc 1]
set narrow_switch [make_device sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1]
set nmos_switch [make_device sg13_lv_nmos w 2 l 0.13 nf 1 topc 0 botc 1]

# TRACKS
# Rails below the row, gate bars and switch tracks above it (Metal2, y ranges)
set rail(X) {-2.5 -2.86}
set rail(OUT) {-3.4 -3.76}
set rail(SUM) {-4.06 -4.42}
set rail(SN) {-2.5 -2.86}
set rail(SP) {-3.16 -3.52}
set rail(GO) {2.8 3.16}
set rail(GS) {3.46 3.82}
set rail(CG) {4.12 4.48}
proc rail_y {net} {
    lassign $::rail($net) a b
    return [expr {($a + $b) / 2.0}]
}
proc rail_edge {net} {
    lassign $::rail($net) a b
    return [expr {abs($a) > abs($b) ? $a : $b}]
}
set vdda_top 4.9
set vdda_bottom -5.34

# CASCODE ROW
# Sixteen units of two 4u fingers, M23O and M23S in ABBA order, so both share one centroid.
# The units at either end are dummies held off at VDDA.
set pitch 2.0
set units 18
for {set u 0} {$u < $units} {incr u} {
    set x [expr {$u * $pitch}]
    set j [expr {$u - 1}]
    if {$u == 0 || $u == $units - 1} {
        place $unit DUMMY$u $x 0
        lassign [pad $unit $x 0] px1 py1 px2 py2
        rect m1 [expr {[contact_x $unit $x 0] - 0.15}] [contact_top $unit 0] [expr {[contact_x $unit $x 2] + 0.15}] $py2
        for {set k 0} {$k <= 2} {incr k} {
            strap [contact_x $unit $x $k] [contact_top $unit 0] [expr {$vdda_bottom + 0.37}]
        }
        continue
    }
    if {$j % 4 == 0 || $j % 4 == 3} {
        set device M23O
        set drain OUT
        set gate GO
    } else {
        set device M23S
        set drain SUM
        set gate GS
    }
    place $unit ${device}_$u $x 0
    lassign [pad $unit $x 0] px1 py1 px2 py2
    strap $x $py1 [expr {[rail_y $gate] + 0.15}]
    via1 $x [rail_y $gate]
    foreach k {0 2} {
        set cx [contact_x $unit $x $k]
        strap $cx [contact_top $unit 0] [expr {[rail_y X] - 0.15}]
        via1 $cx [rail_y X]
    }
    strap $x [contact_top $unit 0] [expr {[rail_y $drain] - 0.15}]
    via1 $x [rail_y $drain]
}
set row_end [expr {($units - 1) * $pitch}]
foreach net {X OUT SUM} {
    lassign $rail($net) a b
    rect m2 [expr {$pitch - 0.78}] $a [expr {$row_end - $pitch + 0.78}] $b
}

# GATE STEERING
# PMOS switches inside the N-well, NMOS switches beyond it; sources and drains go up to the
# gate bars, gates go down to the SN and SP tracks.
set switches {
    MUO  narrow_switch 36.4 GO VDDA SN
    MGOP wide_switch   37.6 GO CG   SP
    MGSP wide_switch   38.8 GS CG   SN
    MUS  narrow_switch 40.0 GS VDDA SP
    MGON nmos_switch   42.5 GO CG   SN
    MGSN nmos_switch   43.7 GS CG   SP
}
foreach {name kind x drain source gate} $switches {
    set cell [set $kind]
    place $cell $name $x 0
    foreach {k net} [list 0 $drain 1 $source] {
        set cx [contact_x $cell $x $k]
        if {$net eq "VDDA"} {
            strap $cx [contact_bottom $cell 0] [expr {$vdda_top + 0.37}]
        } else {
            strap $cx [contact_bottom $cell 0] [expr {[rail_y $net] + 0.15}]
            via1 $cx [rail_y $net]
        }
    }
    lassign [pad $cell $x 0] px1 py1 px2 py2
    strap $x $py2 [expr {[rail_y $gate] - 0.15}]
    via1 $x [rail_y $gate]
}
foreach {net x1 x2} {GO 1.6 44.0 GS 3.6 44.0 CG 37.4 44.0 SN 36.0 44.0 SP 36.0 44.0} {
    lassign $rail($net) a b
    rect m2 $x1 $a $x2 $b
}

# WELL AND TIES
rect nwell -2.3 -5.6 41.6 5.6
tie_ring nsd -2.0 $vdda_bottom 41.34 [expr {$vdda_top + 0.44}]
tie_ring psd -3.3 -6.6 45.2 6.6

# PORTS
pin VDDA m1 -1.93 -1.0 -1.63 1.0
pin VSSA m1 -3.23 -1.0 -2.93 1.0
foreach net {X OUT SUM} {
    lassign $rail($net) a b
    pin $net m2 1.3 $a 1.7 $b
}
foreach net {CG SN SP} {
    lassign $rail($net) a b
    pin $net m2 43.6 $a 44.0 $b
}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
