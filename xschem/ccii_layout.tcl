source [file join [file dirname [info script]] layout_common.tcl]
start_cell ccii

# A matched pair as two fingers each, in A B B A order. B may have fingers of its own width.
proc abba {finger a gate_a nets_a b gate_b nets_b {finger_b {}}} {
    if {$finger_b eq {}} {
        set finger_b $finger
    }
    return [list [list ${a}_0 $finger $gate_a $nets_a] [list ${b}_0 $finger_b $gate_b $nets_b] \
        [list ${b}_1 $finger_b $gate_b $nets_b] [list ${a}_1 $finger $gate_a $nets_a]]
}

# DEVICES
set bias_unit [make_device sg13_lv_nmos w 2 l 2 nf 1 topc 1 botc 0]
set tail_z [make_device sg13_lv_nmos w 1 l 2 nf 1 topc 1 botc 0]
set pair_finger [make_device sg13_lv_nmos w 4 l 0.5 nf 1 topc 1 botc 0]
set load_finger [make_device sg13_lv_pmos w 3 l 0.3 nf 1 topc 1 botc 0]
set load_finger_low [make_device sg13_lv_pmos w 3.6 l 0.3 nf 1 topc 1 botc 0]
set load_finger_high [make_device sg13_lv_pmos w 3.15 l 0.3 nf 1 topc 1 botc 0]
set switch_p [make_device sg13_lv_pmos w 4 l 0.3 nf 2 topc 1 botc 0 conn_gates 1]
set degeneration_p [make_device sg13_lv_pmos w 0.3 l 0.63 nf 1 topc 1 botc 0]
set pmos_bias [make_device sg13_lv_pmos w 1 l 2 nf 1 topc 1 botc 0]
set pmos_bleed [make_device sg13_lv_pmos w 0.5 l 2 nf 1 topc 1 botc 0]
foreach fingers {1 2 4} {
    set copy_p($fingers) [make_device sg13_lv_pmos w 0.8 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
}
foreach fingers {1 2 4 28} {
    set small_p($fingers) [make_device sg13_lv_pmos w 0.5 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
}
foreach fingers {1 2} {
    set half_n($fingers) [make_device sg13_lv_nmos w 0.5 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
}
foreach fingers {1 3 6 10} {
    set unit_n($fingers) [make_device sg13_lv_nmos w 0.3 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
}
set switch_n [make_device sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0]
foreach {name width length} {narrow 0.6 2 middle 1.6 2 wide 3 2 long 0.5 5} {
    set bleed_n($name) [make_device sg13_lv_nmos w $width l $length nf 1 topc 1 botc 0]
}
set rh_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 40.27 nx 1 m 1 guard 0 vias 0 bar 0]
set rl_segment [magic::gencell_makecell sg13g2::rppd w 0.5 l 37.795 nx 1 m 1 guard 0 vias 0 bar 0]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
load $::top

# SPINE
# VIN and PG face the DAC, so their trunks are nearest the devices.
set spine_left 86.0
set spine_pitch 1.0
set spine_nets {VIN PG GL GU DL DU TL TU VL VH SL SD NDL NDLB PDL NDU NDZ NDZB PDU PB NL1 NL2 NU1 NU2 IB BP0 BP1 VDDA VSSA}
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

# The bleeds on IB stand in the same row to the right of the bank.
lappend items {GAP 2.0} \
    [dummy DUMMY_BLEED_0 $bleed_n(narrow)] \
    [list MBU $bleed_n(narrow) IB {NDU VSSA}] \
    [list MBZ $bleed_n(narrow) IB {NDZ VSSA}] \
    [list MBL $bleed_n(middle) IB {NDL VSSA}] \
    [list MBZB $bleed_n(wide) IB {NDZB VSSA}] \
    [list MBLB $bleed_n(wide) IB {NDLB VSSA}] \
    [list MBN $bleed_n(long) IB {PB VSSA}] \
    [dummy DUMMY_BLEED_1 $bleed_n(narrow)]
set bottom [expr {[row 0.0 [line_up 2.0 0.5 $items] {IB TL TU VL NDU NDZ NDL NDZB NDLB PB} IB psd VSSA $ring_left $ring_right] + 0.5}]

# INPUT PAIRS
# Each 8u device is two 4u fingers in A B B A order, both pairs between dummies.
set items [list \
    [dummy DUMMY_PAIR_0 $pair_finger] \
    {*}[abba $pair_finger ML1 VIN {DL TL} ML2 VL {GL TL}] \
    [dummy DUMMY_PAIR_1 $pair_finger] \
    {*}[abba $pair_finger MU1 VIN {GU TU} MU2 VH {DU TU}] \
    [dummy DUMMY_PAIR_2 $pair_finger]]
set bottom [row $bottom [line_up 40.0 0.5 $items] {DL GL GU DU TL TU} {VIN VL VH} psd VSSA $ring_left $ring_right 1.0]

# PMOS LOADS, SWITCH AND BLEEDS
# One N-well on VDDA holds two rows. The loads and the PDU mirror are matched pairs of fingers
# in A B B A order. MSL and its replica MSD follow, and the PMOS bleeds close the row.
set well_left 3.0
set well_bottom [expr {$bottom + 1.5}]
set bottom [expr {$well_bottom + 0.5}]
set items [list \
    [dummy DUMMY_LOAD_0 $load_finger] \
    {*}[abba $load_finger MLP1 DL {DL VDDA} MLP2 DL {GL VDDA} $load_finger_low] \
    [dummy DUMMY_LOAD_1 $load_finger] \
    {*}[abba $load_finger MUP1 DU {DU VDDA} MUP2 DU {GU VDDA} $load_finger_high] \
    [dummy DUMMY_LOAD_2 $load_finger] \
    {GAP 1.0} \
    [dummy DUMMY_DRIVE_0 $load_finger] \
    {*}[abba $load_finger MPDU PDU {PDU VDDA} MZU PDU {PG VDDA}] \
    [dummy DUMMY_DRIVE_1 $load_finger] \
    {GAP 1.0} \
    [dummy DUMMY_SWITCH_P0 $degeneration_p] \
    [list MSL $switch_p PDL {SL VDDA SL}] \
    [list MSD $degeneration_p VSSA {SD VDDA}] \
    [dummy DUMMY_SWITCH_P1 $degeneration_p] \
    {GAP 1.0} \
    [dummy DUMMY_BIAS_P0 $pmos_bleed] \
    [list MBPU $pmos_bleed PB {PDU VDDA}] \
    [list MBP $pmos_bias PB {PB VDDA}] \
    [list MBPL $pmos_bleed PB {PDL VDDA}] \
    [dummy DUMMY_BIAS_P1 $pmos_bleed]]
set bottom [row $bottom [line_up [expr {$well_left + 4.5}] 0.5 $items] {DL GL DU GU PDU PG SL SD PDL PB} {DL DU PDU PDL VSSA PB} nsd VDDA [expr {$well_left + 0.5}] [expr {$spine_left - 2.0}] 1.0]

# PMOS COPIES
# Every copy of GL and GU is made of its rectifier's own finger, 0.5 um on GL and 0.8 um on GU.
# MLD stands in the middle of MPL, MPLB and MPLBB, and MUD in the middle of MZC, MHC and MZCB.
set items [list \
    [dummy DUMMY_COPY_0 $small_p(1)] \
    [list MPLBB_0 $small_p(4) GL [alternate 4 NDLB VDDA]] \
    [list MPLB_0 $small_p(2) GL [alternate 2 NDL VDDA]] \
    [list MPL_0 $small_p(28) GL [alternate 28 VIN SL]] \
    [list MLD $small_p(1) GL {GL SD}] \
    [list MPL_1 $small_p(28) GL [alternate 28 VIN SL]] \
    [list MPLB_1 $small_p(2) GL [alternate 2 NDL VDDA]] \
    [list MPLBB_1 $small_p(4) GL [alternate 4 NDLB VDDA]] \
    [dummy DUMMY_COPY_1 $small_p(1)] \
    {GAP 1.0} \
    [dummy DUMMY_COPY_2 $copy_p(1)] \
    [list MZCB_0 $copy_p(4) GU [alternate 4 NDZB VDDA]] \
    [list MHC_0 $copy_p(2) GU [alternate 2 NDU VDDA]] \
    [list MZC_0 $copy_p(2) GU [alternate 2 NDZ VDDA]] \
    [list MUD $copy_p(1) GU {GU VDDA}] \
    [list MZC_1 $copy_p(2) GU [alternate 2 NDZ VDDA]] \
    [list MHC_1 $copy_p(2) GU [alternate 2 NDU VDDA]] \
    [list MZCB_1 $copy_p(4) GU [alternate 4 NDZB VDDA]] \
    [dummy DUMMY_COPY_3 $copy_p(1)]]
set band_top [row [expr {$bottom + 0.3}] [line_up [expr {$well_left + 4.5}] 0.5 $items] {GL NDL NDLB GU NDU NDZ NDZB SL SD VIN} {GL GU} nsd VDDA [expr {$well_left + 0.5}] [expr {$spine_left - 2.0}] 1.0]
set well_top [expr {$row_y + 2.0}]
rect nwell $well_left $well_bottom [expr {$spine_left - 1.5}] $well_top
set bottom [expr {[substrate_strip [expr {max($band_top, $well_top) + 1.2}]] + 1.2}]

# NMOS MIRRORS
# Each diode heads the devices that copy it. The boost diodes MDLB and MDZB are three fingers in
# series, whose inner contacts stay unconnected.
set items [list \
    [dummy DUMMY_MIRROR_0 $half_n(1)] \
    [list MDL $half_n(1) NDL {NDL VSSA}] \
    [list MXL $half_n(2) NDL [alternate 2 PDL VSSA]] \
    [list MZL0 $half_n(2) NDL [alternate 2 PG VSSA]] \
    [dummy DUMMY_MIRROR_1 $half_n(1)] \
    [dummy DUMMY_MIRROR_2 $unit_n(1)] \
    [list MDLB $unit_n(3) NDLB {NDLB - - VSSA}] \
    [list MZL1 $unit_n(1) NDLB {NL1 SLL}] \
    [list MZL2 $unit_n(6) NDLB [alternate 6 NL2 SLL]] \
    [dummy DUMMY_MIRROR_3 $unit_n(1)] \
    [list MLL $tail_z IB {SLL VSSA}] \
    {GAP 1.0} \
    [list MLU $tail_z IB {SLU VSSA}] \
    [dummy DUMMY_MIRROR_4 $unit_n(1)] \
    [list MDU $unit_n(1) NDU {NDU VSSA}] \
    [list MXH $unit_n(10) NDU [alternate 10 VIN VSSA]] \
    [dummy DUMMY_MIRROR_5 $unit_n(1)] \
    [dummy DUMMY_MIRROR_6 $half_n(1)] \
    [list MDZ $half_n(1) NDZ {NDZ VSSA}] \
    [list MCU0 $half_n(2) NDZ [alternate 2 PDU VSSA]] \
    [dummy DUMMY_MIRROR_7 $half_n(1)] \
    [dummy DUMMY_MIRROR_8 $unit_n(1)] \
    [list MDZB $unit_n(3) NDZB {NDZB - - VSSA}] \
    [list MCU1 $unit_n(1) NDZB {NU1 SLU}] \
    [list MCU2 $unit_n(6) NDZB [alternate 6 NU2 SLU]] \
    [dummy DUMMY_MIRROR_9 $unit_n(1)]]
set bottom [expr {[row $bottom [line_up -1.0 0.5 $items] {NDL PDL PG NDLB NL1 NL2 SLL SLU NDU NDZ PDU NDZB NU1 NU2 VIN} {NDL NDLB IB NDU NDZ NDZB} psd VSSA $ring_left $ring_right] + 0.5}]

# BETA SWITCHES
set items [list \
    [dummy DUMMY_SWITCH_0 $switch_n] \
    [list MZLS1 $switch_n BP0 {PG NL1}] \
    [list MZLS2 $switch_n BP1 {PG NL2}] \
    [dummy DUMMY_SWITCH_1 $switch_n] \
    {GAP 1.0} \
    [dummy DUMMY_SWITCH_2 $switch_n] \
    [list MCUS1 $switch_n BP0 {PDU NU1}] \
    [list MCUS2 $switch_n BP1 {PDU NU2}] \
    [dummy DUMMY_SWITCH_3 $switch_n]]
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
