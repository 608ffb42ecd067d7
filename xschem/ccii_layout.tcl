source [file join [file dirname [info script]] layout_common.tcl]
start_cell ccii

# A matched pair as two fingers each, in A B B A order
proc abba {finger a gate_a nets_a b gate_b nets_b} {
    return [list [list ${a}_0 $finger $gate_a $nets_a] [list ${b}_0 $finger $gate_b $nets_b] \
        [list ${b}_1 $finger $gate_b $nets_b] [list ${a}_1 $finger $gate_a $nets_a]]
}

# DEVICES
set bias_unit [make_device sg13_lv_nmos w 2 l 2 nf 1 topc 1 botc 0]
set tail_z [make_device sg13_lv_nmos w 1 l 2 nf 1 topc 1 botc 0]
set pair_finger [make_device sg13_lv_nmos w 4 l 0.5 nf 1 topc 1 botc 0]
set load_finger [make_device sg13_lv_pmos w 3 l 0.3 nf 1 topc 1 botc 0]
set drive_finger [make_device sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0]
foreach fingers {1 2 16} {
    set small_p($fingers) [make_device sg13_lv_pmos w 0.5 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
}
foreach fingers {1 2 6 8 31} {
    set small_n($fingers) [make_device sg13_lv_nmos w 1 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
}
set rh_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 40.27 nx 1 m 1 guard 0 vias 0 bar 0]
set rl_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 37.795 nx 1 m 1 guard 0 vias 0 bar 0]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
load $::top

# SPINE
# VIN and PG face the DAC, so their trunks are nearest the devices.
set spine_left 86.0
set spine_pitch 1.0
set spine_nets {VIN PG GL GU DL DU TL TU VL VH NDL NDU NDZ PDU NL1 NL2 NU1 NU2 IB BP0 BP1 VDDA VSSA}
set ring_left -3.0
set ring_right [expr {$spine_left + [llength $spine_nets] * $spine_pitch + 1.0}]

# Contact nets of a multi-finger device, drain first and alternating
proc alternate {fingers drain source} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    return $nets
}

# Entries placed left to right from x, with gap between neighbouring diffusions. Each item is
# {name cell gate nets}, and a group break is {GAP width}.
proc line_up {x gap items} {
    set entries {}
    foreach item $items {
        lassign $item name cell gate nets
        if {$name eq "GAP"} {
            set x [expr {$x + $cell}]
            continue
        }
        set half [half_width $cell]
        set centre [expr {$x + $half}]
        lappend entries [list $name $cell $centre $gate $nets]
        set x [expr {$centre + $half + $gap}]
    }
    return $entries
}

proc dummy {name cell} {
    return [list $name $cell {} {}]
}

# BIAS BANK
# The nine 2u/2u units share one row, MB0 at places 3 and 7 around MB3 in the middle.
set items [list [dummy DUMMY_BIAS_0 $bias_unit]]
set place 0
foreach device {MB2 MB1 MB0 MB2 MB3 MB1 MB0 MB1 MB2} {
    set drain [dict get {MB0 IB MB1 TL MB2 TU MB3 VL} $device]
    lappend items [list ${device}_$place $bias_unit IB [list $drain VSSA]]
    incr place
}
lappend items [dummy DUMMY_BIAS_1 $bias_unit]
set bottom [expr {[row 0.0 [line_up 2.0 0.5 $items] {IB TL TU VL} IB psd VSSA $ring_left $ring_right] + 0.5}]

# INPUT PAIRS
# Each 8u device is two 4u fingers in A B B A order, both pairs between dummies.
set items [list \
    [dummy DUMMY_PAIR_0 $pair_finger] \
    {*}[abba $pair_finger ML1 VIN {DL TL} ML2 VL {GL TL}] \
    [dummy DUMMY_PAIR_1 $pair_finger] \
    {*}[abba $pair_finger MU1 VIN {GU TU} MU2 VH {DU TU}] \
    [dummy DUMMY_PAIR_2 $pair_finger]]
set bottom [row $bottom [line_up 40.0 0.5 $items] {DL GL GU DU TL TU} {VIN VL VH} psd VSSA $ring_left $ring_right 1.0]

# PMOS LOADS AND CONVEYORS
# One N-well on VDDA holds two rows. The loads and the PDU mirror are matched pairs of fingers
# in A B B A order. In the row above, MLD stands in the middle of MPL and MUD in the middle of
# MZC, with MPLB and MHC at the outer ends.
set well_bottom [expr {$bottom + 1.5}]
set bottom [expr {$well_bottom + 0.5}]
set items [list \
    [dummy DUMMY_LOAD_0 $load_finger] \
    {*}[abba $load_finger MLP1 DL {DL VDDA} MLP2 DL {GL VDDA}] \
    [dummy DUMMY_LOAD_1 $load_finger] \
    {*}[abba $load_finger MUP1 DU {DU VDDA} MUP2 DU {GU VDDA}] \
    [dummy DUMMY_LOAD_2 $load_finger] \
    {GAP 1.0} \
    [dummy DUMMY_DRIVE_0 $drive_finger] \
    {*}[abba $drive_finger MPDU PDU {PDU VDDA} MZU PDU {PG VDDA}] \
    [dummy DUMMY_DRIVE_1 $drive_finger]]
set bottom [row $bottom [line_up 40.0 0.5 $items] {DL GL DU GU PDU PG} {DL DU PDU} nsd VDDA 36.0 [expr {$spine_left - 2.0}] 1.0]

set items [list \
    [dummy DUMMY_CONVEY_0 $small_p(1)] \
    [list MPLB_0 $small_p(2) GL [alternate 2 NDL VDDA]] \
    [list MPL_0 $small_p(16) GL [alternate 16 VIN VDDA]] \
    [list MLD $small_p(1) GL {GL VDDA}] \
    [list MPL_1 $small_p(16) GL [alternate 16 VIN VDDA]] \
    [list MPLB_1 $small_p(2) GL [alternate 2 NDL VDDA]] \
    [dummy DUMMY_CONVEY_1 $small_p(1)] \
    {GAP 1.0} \
    [dummy DUMMY_CONVEY_2 $small_p(1)] \
    [list MHC_0 $small_p(2) GU [alternate 2 NDU VDDA]] \
    [list MZC_0 $small_p(2) GU [alternate 2 NDZ VDDA]] \
    [list MUD $small_p(1) GU {GU VDDA}] \
    [list MZC_1 $small_p(2) GU [alternate 2 NDZ VDDA]] \
    [list MHC_1 $small_p(2) GU [alternate 2 NDU VDDA]] \
    [dummy DUMMY_CONVEY_3 $small_p(1)]]
set band_top [row [expr {$bottom + 0.3}] [line_up 40.0 0.5 $items] {GL VIN NDL GU NDU NDZ} {GL GU} nsd VDDA 36.0 [expr {$spine_left - 2.0}] 1.0]
set well_top [expr {$row_y + 2.0}]
rect nwell 35.5 $well_bottom [expr {$spine_left - 1.5}] $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.2}]

# Z MIRRORS
# The diodes MDL, MDU and MDZ each head the devices that copy them, and MLL and MLU, which set
# the gain of the rectified copies, sit beside them.
set items [list \
    [dummy DUMMY_MIRROR_0 $small_n(1)] \
    [list MDL $small_n(1) NDL {NDL VSSA}] \
    [list MZL0 $small_n(2) NDL [alternate 2 PG VSSA]] \
    [list MZL1 $small_n(6) NDL [alternate 6 NL1 SLL]] \
    [list MZL2_0 $small_n(31) NDL [alternate 31 NL2 SLL]] \
    [list MZL2_1 $small_n(31) NDL [alternate 31 SLL NL2]] \
    [dummy DUMMY_MIRROR_1 $small_n(1)] \
    [list MLL $tail_z IB {SLL VSSA}] \
    {GAP 1.0} \
    [list MLU $tail_z IB {SLU VSSA}] \
    [dummy DUMMY_MIRROR_2 $small_n(1)] \
    [list MDU $small_n(1) NDU {NDU VSSA}] \
    [list MXH $small_n(8) NDU [alternate 8 VIN VSSA]] \
    [list MDZ $small_n(1) NDZ {NDZ VSSA}] \
    [list MCU0 $small_n(2) NDZ [alternate 2 PDU VSSA]] \
    [list MCU1 $small_n(6) NDZ [alternate 6 NU1 SLU]] \
    [list MCU2_0 $small_n(31) NDZ [alternate 31 NU2 SLU]] \
    [list MCU2_1 $small_n(31) NDZ [alternate 31 SLU NU2]] \
    [dummy DUMMY_MIRROR_3 $small_n(1)]]
set bottom [expr {[row $bottom [line_up -1.0 0.5 $items] {NDL PG NL1 NL2 SLL NDU VIN PDU NU1 NU2 SLU NDZ} {NDL IB NDU NDZ} psd VSSA $ring_left $ring_right] + 0.5}]

# BETA SWITCHES
set items [list \
    [dummy DUMMY_SWITCH_0 $small_n(1)] \
    [list MZLS1 $small_n(6) BP0 [alternate 6 PG NL1]] \
    [list MZLS2_0 $small_n(31) BP1 [alternate 31 PG NL2]] \
    [list MZLS2_1 $small_n(31) BP1 [alternate 31 NL2 PG]] \
    [dummy DUMMY_SWITCH_1 $small_n(1)] \
    {GAP 1.0} \
    [dummy DUMMY_SWITCH_2 $small_n(1)] \
    [list MCUS1 $small_n(6) BP0 [alternate 6 PDU NU1]] \
    [list MCUS2_0 $small_n(31) BP1 [alternate 31 PDU NU2]] \
    [list MCUS2_1 $small_n(31) BP1 [alternate 31 NU2 PDU]] \
    [dummy DUMMY_SWITCH_3 $small_n(1)]]
set bottom [expr {[row $bottom [line_up -1.0 0.5 $items] {PG NL1 NL2 PDU NU1 NU2} {BP0 BP1} psd VSSA $ring_left $ring_right] + 1.0}]

# WINDOW STRING
# RH is six segments and RL four of the 0.5 um rppd, each chain with both terminals at the
# bottom. Every segment adds the resistance of its two heads (about 140 ohm), so the segments
# are 0.6 % shorter than an even split of the schematic's length. An even split moved VL
# 1.4 mV lower and cost 1.5 uA of the current conveyed below the window.
set rails_bottom [expr {$bottom + 0.3}]
set centre [expr {$rails_bottom + 4 * 0.66 + 0.6 + 21.0}]
set rh_head [chain $rh_segment RH 2.0 6 $centre]
set rl_head [chain $rl_segment RL 14.0 4 $centre]
set terminals [list VDDA 2.0 $rh_head VH 9.5 $rh_head VH 14.0 $rl_head VL 18.5 $rl_head]
chain_terminals $terminals $rails_bottom
set cell_top [expr {$centre + 22.0}]

# HOLD CAPACITORS
# Both top plates are VDDA on TopMetal1 and the bottom plates leave on Metal5. Each via stack
# stands 2.5 um clear of the MIM, because Via4 and TopVia1 may not land near it.
proc hold_capacitor {name x y bottom_net} {
    getcell $::capacitor child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    set plate_right [expr {$x + 5.6}]
    set stack_x [expr {$plate_right + 2.5}]
    set top_y [expr {$y + 3.0}]
    rect m6 $x [expr {$top_y - 1.0}] [expr {$stack_x + 1.0}] [expr {$top_y + 1.0}]
    rect m5 [expr {$stack_x - 0.5}] [expr {$top_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$top_y + 0.5}]
    rect via5 [expr {$stack_x - 0.35}] [expr {$top_y - 0.35}] [expr {$stack_x + 0.35}] [expr {$top_y + 0.35}]
    via4 $stack_x $top_y
    rect m4 $stack_x [expr {$top_y - 0.15}] [expr {[trunk_x VDDA] + 0.15}] [expr {$top_y + 0.15}]
    via3 [trunk_x VDDA] $top_y
    lappend ::drops(VDDA) $top_y
    set bottom_y [expr {$y - 3.0}]
    rect m5 [expr {$plate_right - 1.0}] [expr {$bottom_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$bottom_y + 0.5}]
    via4 $stack_x $bottom_y
    rect m4 $stack_x [expr {$bottom_y - 0.15}] [expr {[trunk_x $bottom_net] + 0.15}] [expr {$bottom_y + 0.15}]
    via3 [trunk_x $bottom_net] $bottom_y
    lappend ::drops($bottom_net) $bottom_y
}
hold_capacitor CH 60.0 [expr {$centre + 9.0}] VH
hold_capacitor CL 60.0 [expr {$centre - 9.0}] VL

# TRUNKS AND RING
draw_trunks
tie_ring psd $ring_left -2.0 $ring_right $cell_top

# PORTS
spine_pins {VDDA VSSA VIN PG IB BP0 BP1}

finish_cell $env(LAYOUT_DIR)
quit -noprompt
