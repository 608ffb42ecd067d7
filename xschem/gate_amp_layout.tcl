source [file join [file dirname [info script]] layout_common.tcl]
start_cell gate_amp

# DEVICES
set unit [make_device sg13_lv_nmos w 1 l 4 nf 1 topc 1 botc 0]
set pair [make_device sg13_lv_nmos w 1 l 1 nf 1 topc 1 botc 0]
set switch [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0]
set load [make_device sg13_lv_pmos w 2 l 0.3 nf 1 topc 1 botc 0]
set pullup [make_device sg13_lv_pmos w 2 l 1 nf 1 topc 1 botc 0]
set boost [make_device sg13_lv_pmos w 0.5 l 1 nf 1 topc 1 botc 0]
set replica [make_device sg13_lv_pmos w 1.5 l 0.6 nf 1 topc 1 botc 0]
set replica_load [make_device sg13_lv_nmos w 0.5 l 1 nf 1 topc 1 botc 0]
set follower [make_device sg13_lv_pmos w 10 l 0.13 nf 4 topc 1 botc 0 conn_gates 1]
set segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 37.875 nx 1 m 1 guard 0 vias 0 bar 0]
set short_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 38 nx 1 m 1 guard 0 vias 0 bar 0]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 20 l 25]
load $::top

# SPINE
# Every net that leaves a row runs on its own vertical Metal3 trunk at the right edge. Rows
# bring their rails across on Metal2 and drop onto the trunk with a via.
# D1, VI, VS and TAIL carry the loop's low-current poles, and each femtofarad on D1 costs about
# a degree of phase margin at code 255. Their trunks are nearest the devices, and the rows
# that carry them space their rails wider than the bank does. D1 runs on a trunk of its own
# just left of the pair.
set spine_left 72.0
set spine_pitch 1.0
set spine_nets {VI VS PG VC VIN TAIL VREF IB PBG T1 T2 T3 NB3 RD BP0 BP1 VDDA VSSA}
set local_trunk(D1) 61.6
set ring_left -8.0
set ring_right [expr {$spine_left + [llength $spine_nets] * $spine_pitch + 1.0}]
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
# by gate, source and drain.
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

# CURRENT SOURCES
# Every 1u/4u device on IB or NB3 is one unit, in rows that end at the same place on the right
# with a dummy at each end. Four bias rows of eight hold MB, MR and MPS, each symmetric about the
# row centre. Five tail rows hold MT3, with MD3 in the middle of the two lowest and MT0, MT1 and
# MT2 at the right-hand end of the top rows, next to the switches. MNB has two rows of its own
# below the follower.
set drain_of {MB IB MR VREF MNB VS MPS PBG MT0 TAIL MT1 T1 MT2 T2 MT3 T3 MD3 NB3}
set gate_of {MT3 NB3 MD3 NB3}
proc bank_row {bottom name order {pitch 0.66} {extra {}}} {
    set first [expr {13 - [llength $order]}]
    set entries [concat $extra [list [list DUMMY_${name}_0 $::unit [expr {2.5 + 5.0 * ($first - 1)}] {} {}]]]
    set place $first
    foreach device $order {
        set gate IB
        if {[dict exists $::gate_of $device]} {
            set gate [dict get $::gate_of $device]
        }
        lappend entries [list ${device}_${name}_$place $::unit [expr {2.5 + 5.0 * $place}] $gate [list [dict get $::drain_of $device] VSSA]]
        incr place
    }
    lappend entries [list DUMMY_${name}_1 $::unit 67.5 {} {}]

    set nets {}
    set gates {}
    foreach entry $entries {
        lassign $entry name cell x gate contacts
        if {$gate ne {} && $gate ni $gates} {
            lappend gates $gate
        }
        foreach net $contacts {
            if {$net ne "VSSA" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [expr {[row $bottom $entries $nets $gates psd VSSA $::ring_left $::ring_right $pitch] + 0.5}]
}

# The replica diode MRD and its copy MRS stand left of the top bias row, between dummies of
# their own, so RD and NB3 meet the tail rows without crossing the loop's rows.
set replica_entries [list \
    [list DUMMY_REPLICA_0 $replica_load 12.5 {} {}] \
    [list MRD $replica_load 14.5 RD {RD VSSA}] \
    [list MRS $replica_load 16.5 RD {NB3 VSSA}] \
    [list DUMMY_REPLICA_1 $replica_load 18.5 {} {}]]
set bias_order {MB MR MPS MB MB MPS MR MB}
set tail_rows {
    {MT3 MT3 MT3 MT3 MT3 MT3 MD3 MT3 MT3 MT3 MT3 MT3 MT3}
    {MT3 MT3 MT3 MT3 MT3 MT3 MD3 MT3 MT3 MT3 MT3 MT3 MT3}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT2 MT2}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT2 MT2}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT2 MT2 MT2 MT1 MT0}
}
set bottom 0.0
foreach row_index {0 1 2} {
    set bottom [bank_row $bottom $row_index $bias_order]
}
set bottom [bank_row $bottom 3 $bias_order 0.66 $replica_entries]
set row_index 4
foreach order $tail_rows {
    set bottom [bank_row $bottom $row_index $order]
    incr row_index
}

# BETA SWITCHES
set entries [list \
    [list MS1A $switch 64.6 BP0 {TAIL T1}] \
    [list MS1B $switch 65.8 BP1 {TAIL T1}] \
    [list MS2 $switch 67.0 BP1 {TAIL T2}] \
    [list MS3A $switch 68.2 BP1 {TAIL S3}] \
    [list MS3B $switch 69.4 BP0 {S3 T3}]]
set bottom [expr {[row $bottom $entries {TAIL T1 T2 S3 T3} {BP0 BP1} psd VSSA $ring_left $ring_right 1.2] + 0.5}]

# INPUT PAIR AND LEVEL SHIFT
# M1 and M2 sit side by side between two dummies, both drawn the same way round.
set entries [list \
    [list DUMMY_PAIR_0 $pair 61.0 {} {}] \
    [list M1 $pair 63.0 VIN {D1 TAIL}] \
    [list M2 $pair 65.0 VREF {VI TAIL}] \
    [list DUMMY_PAIR_1 $pair 67.0 {} {}] \
    [list MNF $pair 69.0 VI {VDDA VS}]]
set bottom [row $bottom $entries {D1 VI TAIL VS VDDA} {VIN VREF VI} psd VSSA $ring_left $ring_right 1.2]

# PMOS LOADS AND PULL-UP
# MPD in the middle of the twelve MPB fingers, then M3 and M4 between two dummies nearest the
# spine, all in one N-well on VDDA. MBP and the M20 replica MRP close the row on the left, so
# MRP's gate joins PG in the row that already carries it.
set well_bottom [expr {$bottom + 1.5}]
set bottom [expr {$well_bottom + 0.5}]
set entries [list \
    [list MRP $replica 25.3 PG {RD VDDA}] \
    [list MBP $boost 27.6 PBG {NB3 VDDA}] \
    [list DUMMY_PULLUP_0 $pullup 30.0 {} {}]]
for {set place 1} {$place <= 13} {incr place} {
    set x [expr {30.0 + 2.2 * $place}]
    if {$place == 7} {
        lappend entries [list MPD $pullup $x PBG {PBG VDDA}]
    } else {
        lappend entries [list MPB_$place $pullup $x PBG {PG VDDA}]
    }
}
lappend entries \
    [list DUMMY_PULLUP_1 $pullup [expr {30.0 + 2.2 * 14}] {} {}] \
    [list DUMMY_LOAD_0 $load 63.2 {} {}] \
    [list M3 $load 64.8 D1 {D1 VDDA}] \
    [list M4 $load 66.4 D1 {VI VDDA}] \
    [list DUMMY_LOAD_1 $load 68.0 {} {}]
set band_top [row $bottom $entries {D1 VI PG PBG NB3 RD} {D1 PBG PG} nsd VDDA 24.0 69.2 1.2]
set well_top [expr {$row_y + 2.0}]
rect nwell 23.5 $well_bottom 69.7 $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.2}]

# FOLLOWER BIAS
set mnb_order [lrepeat 8 MNB]
foreach name {F0 F1} {
    set bottom [bank_row $bottom $name $mnb_order 1.6]
}

# PG FOLLOWER
# MPF has a well of its own, tied to its source PG.
set well_bottom [expr {$bottom + 0.7}]
set bottom [expr {$well_bottom + 0.5}]
set entries [list [list MPF $follower 68.0 VS {PG VSSA PG VSSA PG}]]
set band_top [row $bottom $entries VSSA VS nsd PG 65.5 70.5 1.2]
set well_top [expr {$row_y + 6.0}]
rect nwell 65.0 $well_bottom 71.0 $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.5}]

# RESISTORS
# RR is eight 37 um segments and RZ four 38 um segments of the 0.5 um rppd, joined in series
# at alternate ends, so every outer terminal lands at the bottom, next to the rows. RZ stands
# beside the spine, so VI reaches it in a few microns.
set rails_bottom [expr {$bottom + 0.3}]
set centre [expr {$rails_bottom + 4 * 0.66 + 0.6 + 19.5}]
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
proc bbox_of_cell {cell types} {
    load $cell
    set box [bbox_of $types]
    load $::top
    return $box
}
set rr_head [chain $segment RR 20.0 8 $centre]
set rz_head [chain $short_segment RZ 65.5 4 $centre]
set terminals [list VDDA 20.0 $rr_head VREF 30.5 $rr_head VC 65.5 $rz_head VI 70.0 $rz_head]
set count 0
foreach {net x end} $terminals {
    set y [expr {$rails_bottom + $count * 0.66}]
    strap $x [expr {$end + 0.3}] [expr {$y - 0.15}]
    via1 $x $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.18}] [expr {[trunk_x $net] + 0.18}] [expr {$y + 0.18}]
    drop $net $y
    incr count
}
set cell_top [expr {$centre + 20.5}]

# INTEGRATING CAPACITOR
# The top plate (VC) leaves on TopMetal1 and the bottom plate (VSSA) on Metal5, each well clear
# of the MIM area, because Via4 and TopVia1 may not land near it.
set cap_x 50.0
getcell $capacitor child 0 0 parent [um $cap_x] [um $centre]
identify CI
select clear
set plate_right [expr {$cap_x + 10.6}]
set stack_x [expr {$plate_right + 2.5}]
set y [expr {$centre + 8.0}]
rect m6 [expr {$cap_x}] [expr {$y - 1.0}] [expr {$stack_x + 1.0}] [expr {$y + 1.0}]
rect m5 [expr {$stack_x - 0.5}] [expr {$y - 0.5}] [expr {$stack_x + 0.5}] [expr {$y + 0.5}]
rect via5 [expr {$stack_x - 0.35}] [expr {$y - 0.35}] [expr {$stack_x + 0.35}] [expr {$y + 0.35}]
via4 $stack_x $y
rect m4 $stack_x [expr {$y - 0.15}] [expr {[trunk_x VC] + 0.15}] [expr {$y + 0.15}]
via3 [trunk_x VC] $y
lappend drops(VC) $y
set y [expr {$centre - 8.0}]
rect m5 [expr {$plate_right - 1.0}] [expr {$y - 0.5}] [expr {$stack_x + 0.5}] [expr {$y + 0.5}]
via4 $stack_x $y
rect m4 $stack_x [expr {$y - 0.15}] [expr {[trunk_x VSSA] + 0.15}] [expr {$y + 0.15}]
via3 [trunk_x VSSA] $y
lappend drops(VSSA) $y

# TRUNKS AND RING
foreach net [concat $spine_nets [array names local_trunk]] {
    set ys [lsort -real $drops($net)]
    set x [trunk_x $net]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.6}]
}
tie_ring psd $ring_left -2.0 $ring_right $cell_top

# PORTS
foreach net {VDDA VSSA VIN PG VC IB BP0 BP1} {
    set x [trunk_x $net]
    set y [lindex [lsort -real $drops($net)] end]
    pin $net m3 [expr {$x - 0.15}] [expr {$y + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.6}]
}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
