source [file join [file dirname [info script]] layout_common.tcl]
start_cell gate_amp

# DEVICES
set unit [make_device sg13_lv_nmos w 1 l 4 nf 1 topc 1 botc 0]
set pair [make_device sg13_lv_nmos w 1 l 1 nf 1 topc 1 botc 0]
set switch [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0]
set load [make_device sg13_lv_pmos w 2 l 0.3 nf 1 topc 1 botc 0]
set pullup [make_device sg13_lv_pmos w 2 l 1 nf 1 topc 1 botc 0]
set boost [make_device sg13_lv_pmos w 0.5 l 1 nf 1 topc 1 botc 0]
set replica [make_device sg13_lv_pmos w 0.5 l 0.6 nf 1 topc 1 botc 0]
set replica_load [make_device sg13_lv_nmos w 0.5 l 1 nf 1 topc 1 botc 0]
set nmirror [make_device sg13_lv_nmos w 1 l 0.5 nf 1 topc 1 botc 0]
set follower [make_device sg13_lv_pmos w 10 l 0.13 nf 4 topc 1 botc 0 conn_gates 1]
set segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 37.875 nx 1 m 1 guard 0 vias 0 bar 0]
set short_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 38 nx 1 m 1 guard 0 vias 0 bar 0]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 20 l 27.5]
set cpair [make_device sg13_lv_nmos w 2 l 2 nf 1 topc 1 botc 0]
set narrow [make_device sg13_lv_nmos w 0.15 l 10 nf 1 topc 1 botc 0]
# On the 0.15 um device the gate pad comes within 0.15 um of the contacts, so its straps start at
# the contacts' lower edge to keep Metal1 clear of the pad.
dict set ::device_info($narrow) contact_top [expr {[dict get $::device_info($narrow) contact_bottom] + 0.04}]
set capgate [make_device sg13_lv_nmos w 2 l 6 nf 1 topc 1 botc 0]
set cdiode [make_device sg13_lv_pmos w 8 l 2 nf 1 topc 1 botc 0]
set ccopy [make_device sg13_lv_pmos w 0.5 l 2 nf 1 topc 1 botc 0]
set cenable [make_device sg13_lv_pmos w 1 l 0.5 nf 1 topc 1 botc 0]
set rc_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 37.875 nx 1 m 1 guard 0 vias 0 bar 0]
set integrator [magic::gencell_makecell sg13g2::cap_cmim w 20 l 25]
load $::top

# SPINE
# Every net that leaves a row runs on its own vertical Metal3 trunk at the right edge. Rows
# bring their rails across on Metal2 and drop onto the trunk with a via.
# D1, D2, D3, VI and TAIL carry the loop's low-current poles, and each femtofarad on D1 costs
# about a degree of phase margin at code 255. Their trunks are nearest the devices, and the rows
# that carry them space their rails wider than the bank does. D1 runs on a trunk of its own
# just left of the pair.
set spine_left 75.0
set spine_pitch 1.0
set spine_nets {VI D2 D3 PG VC VIN TAIL VREF IB PBG T1 T2 T3 NB3 RD BP0 BP1 INT REFC C1 C2 C3K TC VDDA VSSA}
set local_trunk(D1) 61.6
set local_trunk(C3) 73.0
set ring_left -8.0
set ring_right [expr {$spine_left + [llength $spine_nets] * $spine_pitch + 1.0}]
# CURRENT SOURCES
# Every 1u/4u device on IB or NB3 is one unit, in rows that end at the same place on the right
# with a dummy at each end. Four bias rows of eight hold MB, MR and MPS, each symmetric about the
# row centre. A row above them holds the integrator's tail MCT between the four units of MCF.
# Five tail rows hold MT3, with MD3 in the middle of the lowest and MT0, MT1 and MT2 at the
# right-hand end of the top rows, next to the switches.
set drain_of {MB IB MR VREF MPS PBG MT0 TAIL MT1 T1 MT2 T2 MT3 T3 MD3 NB3 MCT TC MCF REFC}
set gate_of {MT3 NB3 MT2 NB3 MD3 NB3}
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

# Two MIM plates side by side. The top plates leave on TopMetal1 and the bottom plates (VSSA) on
# Metal5, each well clear of the MIM area, because Via4 and TopVia1 may not land near it.
proc plate_pair {cell prefix cap_left cap_x centre top_net} {
    foreach {name x} [list ${prefix}_0 $cap_left ${prefix}_1 $cap_x] {
        getcell $cell child 0 0 parent [um $x] [um $centre]
        identify $name
        select clear
    }
    set stack_x [expr {$cap_x + 10.6 + 2.5}]
    set y [expr {$centre + 8.0}]
    rect m6 [expr {$cap_left}] [expr {$y - 1.0}] [expr {$stack_x + 1.0}] [expr {$y + 1.0}]
    rect m5 [expr {$stack_x - 0.5}] [expr {$y - 0.5}] [expr {$stack_x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$stack_x - 0.35}] [expr {$y - 0.35}] [expr {$stack_x + 0.35}] [expr {$y + 0.35}]
    via4 $stack_x $y
    rect m4 $stack_x [expr {$y - 0.15}] [expr {[trunk_x $top_net] + 0.15}] [expr {$y + 0.15}]
    via3 [trunk_x $top_net] $y
    lappend ::drops($top_net) $y
    set y [expr {$centre - 8.0}]
    rect m5 [expr {$cap_left}] [expr {$y - 0.5}] [expr {$stack_x + 0.5}] [expr {$y + 0.5}]
    via4 $stack_x $y
    rect m4 $stack_x [expr {$y - 0.15}] [expr {[trunk_x VSSA] + 0.15}] [expr {$y + 0.15}]
    via3 [trunk_x VSSA] $y
    lappend ::drops(VSSA) $y
}


# The replica diode MRD and the three fingers of its copy MRS stand left of the top bias row,
# between dummies of their own, so RD and NB3 meet the tail rows without crossing the loop's rows.
set replica_entries [list \
    [list DUMMY_REPLICA_0 $replica_load 8.5 {} {}] \
    [list MRS_0 $replica_load 10.5 RD {NB3 VSSA}] \
    [list MRD $replica_load 12.5 RD {RD VSSA}] \
    [list MRS_1 $replica_load 14.5 RD {NB3 VSSA}] \
    [list MRS_2 $replica_load 16.5 RD {NB3 VSSA}] \
    [list DUMMY_REPLICA_1 $replica_load 18.5 {} {}]]
set bias_order {MB MR MPS MB MB MPS MR MB}
set tail_rows {
    {MT3 MT3 MT3 MT3 MT3 MT3 MD3 MT3 MT3 MT3 MT3 MT3 MT3}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT2 MT2}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT3 MT2 MT2}
    {MT3 MT3 MT3 MT3 MT3 MT3 MT2 MT2 MT2 MT1 MT1 MT0 MT0}
}
set bottom 0.0
foreach row_index {0 1 2} {
    set bottom [bank_row $bottom $row_index $bias_order]
}
set bottom [bank_row $bottom 3 $bias_order 0.66 $replica_entries]
set bottom [bank_row $bottom 4 {MCF MCF MCT MCF MCF}]
set row_index 5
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

# INPUT PAIR AND NMOS MIRROR
# M1 and M2 sit side by side between two dummies, both drawn the same way round; the NMOS mirror
# M6 and M7 closes the row, with a dummy of its own at the spine end. The offset integrator's
# pair MC1 and MC2 stands left of them, so it shares VIN's rail and adds no trunk to VIN. Its
# rails are the lowest, clear of the loop's straps.
set entries [list \
    [list DUMMY_CPAIR_0 $cpair 47.4 {} {}] \
    [list MC1 $cpair 50.6 VIN {C1 TC}] \
    [list MC2 $cpair 53.8 VREF {C2 TC}] \
    [list DUMMY_CPAIR_1 $cpair 57.0 {} {}] \
    [list DUMMY_PAIR_0 $pair 61.0 {} {}] \
    [list M1 $pair 63.0 VIN {D1 TAIL}] \
    [list M2 $pair 65.0 REFC {D2 TAIL}] \
    [list DUMMY_PAIR_1 $pair 67.0 {} {}] \
    [list M6 $nmirror 69.0 D3 {D3 VSSA}] \
    [list M7 $nmirror 71.0 D3 {VI VSSA}] \
    [list DUMMY_MIRROR $nmirror 73.0 {} {}]]
set bottom [row $bottom $entries {D1 D2 TAIL D3 VI C1 C2 TC} {VIN REFC D3 VREF} psd VSSA $ring_left $ring_right 1.2]

# PMOS LOADS AND PULL-UP
# MPD in the middle of the twelve MPB fingers, then M3, M4, M3B and M5 between two dummies
# nearest the spine, all in one N-well on VDDA. MBP and the M20 replica MRP close the row on the left, so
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
    [list M3B $load 68.0 D2 {D2 VDDA}] \
    [list M5 $load 69.6 D2 {D3 VDDA}] \
    [list DUMMY_LOAD_1 $load 71.2 {} {}]
set band_top [row $bottom $entries {D1 D2 D3 VI PG PBG NB3 RD} {D1 D2 PBG PG} nsd VDDA 24.0 72.4 1.2]
set well_top [expr {$row_y + 2.0}]
rect nwell 23.5 $well_bottom 72.9 $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.2}]

# PG FOLLOWER
# MPF has a well of its own, tied to its source PG, and its gate on VI.
set well_bottom [expr {$bottom + 0.7}]
set bottom [expr {$well_bottom + 0.5}]
set entries [list [list MPF $follower 68.0 VI {PG VSSA PG VSSA PG}]]
set band_top [row $bottom $entries VSSA VI nsd PG 65.5 70.5 1.2]
set well_top [expr {$row_y + 6.0}]
rect nwell 65.0 $well_bottom 71.0 $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.5}]

# RESISTORS
# RR is eight 37.875 um segments and RZ two 38 um segments of the 0.5 um rppd, joined in series
# at alternate ends, so every outer terminal lands at the bottom, next to the rows. RZ stands
# beside the spine, so VI reaches it in a few microns; RR stands at the left edge, clear of the
# two capacitor plates.
set rails_bottom [expr {$bottom + 0.3}]
set centre [expr {$rails_bottom + 4 * 0.66 + 0.6 + 19.5}]
set rr_head [chain $segment RR 2.0 8 $centre]
set rz_head [chain $short_segment RZ 65.5 2 $centre]
set terminals [list VDDA 2.0 $rr_head VREF 12.5 $rr_head VC 65.5 $rz_head VI 67.0 $rz_head]
chain_terminals $terminals $rails_bottom
set cell_top [expr {$centre + 20.5}]

# INTEGRATING CAPACITOR
plate_pair $capacitor CI 27.5 50.0 $centre VC

# OFFSET INTEGRATOR
# The rest of the integrator stands above the resistors, so the trunks of VI and the loop's
# other nodes keep their length. MC7 and MC8 sit side by side between their cascodes and two
# dummies. C3 is the diode of MC7 and stays in its row, so a short trunk of its own joins its
# gate and drain rails.
set bottom [expr {$cell_top + 1.0}]
set entries [list \
    [list MCD $capgate 8.0 REFC {VSSA VSSA}] \
    [list MCR_0 $narrow 22.0 INT {VSSA REFC}] \
    [list MCR_1 $narrow 34.0 INT {REFC VSSA}]]
set bottom [expr {[row $bottom $entries {REFC} {INT REFC} psd VSSA $ring_left $ring_right 1.2] + 0.5}]

set entries [list \
    [list DUMMY_NARROW_0 $narrow 6.0 {} {}] \
    [list MC7K $narrow 18.0 C3K {C3 C3K}] \
    [list MC7 $narrow 30.0 C3 {VSSA C3}] \
    [list MC8 $narrow 42.0 C3 {VSSA C4}] \
    [list MC8K $narrow 54.0 C3K {C4 INT}] \
    [list DUMMY_NARROW_1 $narrow 66.0 {} {}]]
set bottom [expr {[row $bottom $entries {C3 C3K C4 INT} {C3K C3} psd VSSA $ring_left $ring_right 1.2] + 0.5}]

# The PMOS of the integrator have a well of their own on VDDA. MCE gates their supply VDDC from
# VC, which follows VI at DC and whose trunk already reaches these rows.
set well_bottom [expr {$bottom + 1.5}]
set bottom [expr {$well_bottom + 0.5}]
set entries [list \
    [list DUMMY_CDIODE_0 $cdiode 30.0 {} {}] \
    [list MC3 $cdiode 33.2 C1 {VDDC C1}] \
    [list MC4 $cdiode 36.4 C2 {VDDC C2}] \
    [list DUMMY_CDIODE_1 $cdiode 39.6 {} {}] \
    [list MC5 $ccopy 44.0 C1 {VDDC INT}] \
    [list MC6 $ccopy 47.2 C2 {VDDC C3K}] \
    [list MCE $cenable 69.0 VC {VDDA VDDC}]]
set band_top [row $bottom $entries {VDDC C1 C2 INT C3K} {C1 C2 VC} nsd VDDA 28.0 71.0 1.2]
set well_top [expr {$row_y + 5.0}]
rect nwell 27.5 $well_bottom 71.5 $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.5}]

# INTEGRATOR BLOCK
# RC is sixteen segments as long as those of RR, so both its terminals land at the bottom.
# CA's two plates follow the pattern of CI.
set rails_bottom [expr {$bottom + 0.3}]
set centre [expr {$rails_bottom + 2 * 0.66 + 0.6 + 19.5}]
set rc_head [chain $rc_segment RC 2.0 16 $centre]
chain_terminals [list VDDA 2.0 $rc_head REFC 24.5 $rc_head] $rails_bottom
set cell_top [expr {$centre + 20.5}]

plate_pair $integrator CA 37.5 60.0 $centre INT

# TRUNKS AND RING
draw_trunks
tie_ring psd $ring_left -2.0 $ring_right $cell_top

# PORTS
spine_pins {VDDA VSSA VIN PG VC IB BP0 BP1}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
