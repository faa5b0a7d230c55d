# dac8 hand analysis

source [file join [file dirname [file normalize [info script]]] analysis.tcl]
foreach part {common order} {
    source [file join $::hand::root tcl suwik $part.tcl]
}

namespace eval ::hand {
    variable scalar_names {
        ron_s3 v3 vbn i_m0 gm_m0 gds_m0 vdsat_m0 vgs_ua vgs_ub iq_a iq_b
        vcas v4_low v4_high v3_low v3_high vnbn vg2 c_hold c_x
    }
    variable sweep_columns {
        i_m1 gm_m1 gds_m1 ron_s4 qgn_on qgp_on qgn_off qgp_off
        leak_xh leak_xup leak_xdown leak_x0 leak_xdd v_ical vdsat_m2
    }
    variable xload_names {xload_n xload_p}
    variable reference_columns {i_ref vds_cx vdsat_cx vds_px vdsat_px}
    variable block_names {
        vref_diode x_cal v3_cal v3_run v4_run vdsat_m0_cal vdsat_m0_run vds_m4 vdsat_m4
        outp_full outn_full i_load div_full icall_full n3a_full n3b_full gm_unit id_unit
        vcasl vcas vg2 vbn vgp vpc
        vds_u3 vdsat_u3 vds_u2 vdsat_u2 vds_u1 vdsat_u1 vds_u0 vdsat_u0
        div_zero icall_zero n3a_zero n3b_zero
    }
    variable bias_devices {
        nc  XNCA  {IREF copy into VGP}
        npc XNPC  {VPC sink}
        px  XPX   {mirror of the X leg}
        cx  XCX   {cascode of the X leg}
        pxl XPXL  {mirror of the XL leg}
        cxl XCXL  {cascode of the XL leg}
        p6  XP6   {mirror of the M6 leg, VCAS}
        p6l XP6L  {mirror of the M6L leg, VCASL}
        p3  XP3   {mirror of the M3 leg, VG2}
        pbn XPBN  {mirror of the VBN leg}
        cbn XCBN  {cascode of the VBN leg}
        bnc XBNCA {VBN copy's cascode on VCAS}
        bn  XBNA  {VBN copy of M0}
        m2  XM2   {M2 at X}
        m2l XM2L  {M2L at XL}
    }
    variable divider_units {u3 XU3 u2 XU2 u1 XU1 u0 XU0}

    # X's step from H in the leak sweep of hand/char.sp (vxu, vxd)
    variable leak_offset 0.25
}

# Name every value that hand/bias.sp prints
proc ::hand::block_values {} {
    variable block_names
    variable bias_devices
    set names $block_names
    foreach {key device role} $bias_devices {
        lappend names vds_$key vdsat_$key
    }
    return $names
}

# Read every run folder into values and sweep tables
proc ::hand::collect {build} {
    variable corners
    variable scalar_names
    variable sweep_columns
    variable copies
    variable xload_names
    variable reference_columns
    set results {}
    foreach name [dict keys $corners] {
        set folder [file join $build $name]
        dict set results $name values [parse_values [file join $folder ngspice.out] $scalar_names]
        dict set results $name table [parse_table [file join $folder sweep.dat] $sweep_columns]
        dict set results $name xload [parse_values [file join $folder ngspice.out] $xload_names]
        dict set results $name reference [parse_table [file join $folder xsweep.dat] $reference_columns]
        dict set results $name block [parse_values [file join $folder block ngspice.out] [block_values]]
    }
    set output [file join $build mm ngspice.out]
    set spread {}
    dict set spread i_m0 [parse_matching $output {v\.x[cs][0-9]\.x[0-9]\.(?:xm0\.)?vm0#branch} $copies]
    foreach node {nsw ncas nm6 nm3 nm2} {
        dict set spread $node [parse_matching $output "xc\[0-9\]\\.x\[0-9\]\\.$node" $copies]
    }
    dict set spread i_unit [parse_matching $output {v\.xu[0-9]+\.vpu#branch} $copies]
    dict set spread i_divider [parse_matching $output {v\.xu[0-9]+\.vdu#branch} $copies]
    dict set results mm $spread
    return $results
}

# Look up one corner
proc ::hand::value {results corner name} {
    return [dict get $results $corner values $name]
}

proc ::hand::block {results corner name} {
    return [dict get $results $corner block $name]
}

proc ::hand::table {results corner} {
    return [dict get $results $corner table]
}

proc ::hand::hold_at {results corner fraction} {
    variable params
    set table [table $results $corner]
    return [where [column $table h] [column $table i_m1] [expr {$fraction * [dict get $params i0]}]]
}

proc ::hand::sweep_at {results corner name hold} {
    set table [table $results $corner]
    return [at [column $table h] [column $table $name] $hold]
}

# Take one sweep column, every value a number
proc ::hand::sweep_column {table name} {
    if {![dict exists $table $name]} { error "sweep has no column $name" }
    set values [column $table $name]
    foreach value $values {
        if {![number $value]} { error "sweep column $name has a garbled value: $value" }
    }
    return $values
}

# Interpolate the open S4's leak at hold, X offset from it, between X at H and 0.25 V either side
#
# ngspice counts a voltage source's current as flowing into its plus node, through
# it and out of its minus node. Each vl* of hand/char.sp has H on its plus node and
# the open S4 on its minus node, so a positive leak leaves H through S4 and lowers H.
proc ::hand::leak_between {table hold offset} {
    variable leak_offset
    if {abs($offset) > $leak_offset} {
        error [format "X offset %+.3f V from H is beyond the swept %.2f V" $offset $leak_offset]
    }
    set hs [sweep_column $table h]
    set offsets {}
    set leaks {}
    foreach name {leak_xdown leak_xh leak_xup} step [list [expr {-$leak_offset}] 0.0 $leak_offset] {
        lappend offsets $step
        lappend leaks [at $hs [sweep_column $table $name] $hold]
    }
    return [at $offsets $leaks $offset]
}

# Take the signed droop of a cell held at hold while X rests at rest, in % of I0, with gm1 and the leak
#
# A positive leak lowers H and with it M1's current, so the droop is its negative:
# the droop is positive when the cell's current rises over the hold.
proc ::hand::end_droop {table hold rest time cap current} {
    set gm [at [sweep_column $table h] [sweep_column $table gm_m1] $hold]
    set leak [leak_between $table $hold [expr {$rest - $hold}]]
    set droop [expr {-100.0 * $gm * $leak * $time / $cap / $current}]
    return [list $droop $gm $leak]
}

# Take VREF from its diode and the room of the reference into X under VDD
proc ::hand::section_reference {results} {
    variable params
    variable corners
    variable sat_margin
    variable figures
    set nominal [dict get $params vref]
    set units [dict get $params pm_units]
    set share [expr {double([dict get $units m3] + [dict get $units m6] + [dict get $units m6l]) / [dict get $units in]}]

    say ""
    say [format "VREF, a low-threshold nfet diode %g x %g/%g taking the M3, M6 and M6L legs, %.2f I0, in the block's bias at IREF = I0" \
        [dict get $params vref_m] [dict get $params vref_w] [dict get $params vref_l] $share]
    say "The reference into X is swept on a copy of its leg, IREF input to X, with the bias's sizes."
    say [format "  %-8s %7s %12s %9s %9s %9s %11s" corner VREF/V [format VREF-%.2f/mV $nominal] "X cal/V" Iref/uA room/V "op room/V"]
    dict for {corner settings} $corners {
        set diode [block $results $corner vref_diode]
        set table [dict get $results $corner reference]
        set xs [column $table h]
        set cascode [lmap vds [column $table vds_cx] vdsat [column $table vdsat_cx] { saturation_margin $vds $vdsat }]
        set mirror [lmap vds [column $table vds_px] vdsat [column $table vdsat_px] { saturation_margin $vds $vdsat }]
        set room [reference_room $xs $cascode $mirror $sat_margin]
        set x [block $results $corner x_cal]

        # extend the block's own cascode margin at its calibrated X
        set margin [saturation_margin [block $results $corner vds_cx] [block $results $corner vdsat_cx]]
        set estimate [expr {$x + $margin - $sat_margin}]
        dict set figures $corner vref $diode
        dict set figures $corner room $room
        say [format "  %-8s %7.4f %+12.1f %9.3f %9.3f %9.3f %11.3f" $corner $diode [expr {($diode - $nominal) * 1e3}] \
            $x [expr {[at $xs [column $table i_ref] $x] * 1e6}] $room $estimate]
    }
    say [format "  Room is the highest X at which the X leg's cascode and mirror keep Vds %.2f V above Vdsat, from the sweep;" $sat_margin]
    say "  the op room extends the block's own cascode margin from its calibrated X, a cross-check of the copy."
    say [format "  The diode's VREF sets M0's headroom at node 3 and the trim window's low end below. The other cell figures hold VREF at %.3f V;" $nominal]
    say "  the bias, split and load sections take the block's own VREF."
}

# Size M0, its bias line and its mismatch
proc ::hand::section_m0 {results} {
    variable params
    variable corners
    variable m0_share
    variable sat_margin
    variable vss_wiring
    variable copies
    variable figures
    set i0 [dict get $params i0]
    set target [expr {$m0_share * $i0}]
    say ""
    say "M0, [dict get $params m0_nf] fingers [dict get $params m0_w]/[dict get $params m0_l] drawn apart, [format %.2f $m0_share] I0 from VBN, drain at node 3"
    say "VBN comes from a copy of M0 at [format %.2f $m0_share] I0 whose drain a cascode on VCAS, equal to M4, holds near node 3."
    say [format "%-8s %7s %8s %8s %15s %7s %7s %7s %7s" corner VBN/V copy/V V3cal/V V3op/V I/uA gm/uS gds/uS Vdsat/V]
    set rows {}
    dict for {corner settings} $corners {
        set vbn [value $results $corner vbn]
        set copy [value $results $corner vnbn]
        set current [value $results $corner i_m0]
        set gm [value $results $corner gm_m0]
        set gds [value $results $corner gds_m0]
        set drains [lmap name {v3 v3_low v3_high} { value $results $corner $name }]
        lassign $drains v3 v3_low v3_high

        # add the drain step of each mode to the wiring drop
        set errors [lmap drain $drains { drain_error $gds $target $drain $copy }]
        set wiring [wiring_error $gm $target $vss_wiring $i0]
        set low [expr {[::tcl::mathfunc::min {*}$errors] + $wiring}]
        set high [expr {[::tcl::mathfunc::max {*}$errors] + $wiring}]
        dict set figures $corner mirror [list $low $high]
        dict set figures $corner gm_ratio [expr {$gm / $current}]
        lappend rows [list $corner {*}$errors $wiring $low $high [expr {$current / $target - 1.0}]]
        say [format "%-8s %7.3f %8.4f %8.4f %7.4f..%.4f %7.2f %7.1f %7.2f %7.3f" $corner $vbn $copy $v3 \
            [expr {min($v3_low, $v3_high)}] [expr {max($v3_low, $v3_high)}] [expr {$current * 1e6}] \
            [expr {$gm * 1e6}] [expr {$gds * 1e6}] [value $results $corner vdsat_m0]]
    }

    # print the mirror error of each cell against the copy
    say [format "  VBN mirror error in %% of M0's current: gds times the drain step from the copy, and %.0f Ohm of cell VSS wiring at I0" $vss_wiring]
    say [format "  %-8s %8s %8s %8s %9s %15s %12s" corner cal/% opLow/% opHigh/% wiring/% total/% ngspice/%]
    foreach row $rows {
        lassign $row corner cal op_low op_high wiring low high direct
        say [format "  %-8s %+8.3f %+8.3f %+8.3f %+9.3f %+7.3f..%+.3f %+12.3f" $corner \
            [expr {$cal * 100}] [expr {$op_low * 100}] [expr {$op_high * 100}] [expr {$wiring * 100}] \
            [expr {$low * 100}] [expr {$high * 100}] [expr {$direct * 100}]]
    }
    say "  The ngspice column is M0 at node 3 in calibration against the copy, without wiring, beside the cal column."

    # compare the square law at tt
    set fingers [dict get $params m0_nf]
    set finger [expr {$target / $fingers}]
    lassign [square_law [expr {0.5 * $finger}] [value $results tt vgs_ua] \
        [expr {1.5 * $finger}] [value $results tt vgs_ub]] threshold beta
    set hand_current [m0_current $threshold $beta $fingers [value $results tt vbn]]
    set hand_gm [expr {2.0 * $hand_current / ([value $results tt vbn] - $threshold)}]
    say [format "  Square law at tt: Vth %.3f V, kp' %.0f uA/V2, I %.2f uA and gm %.0f uS against ngspice %.2f uA and %.0f uS" \
        $threshold [expr {$beta * [dict get $params m0_l] / [dict get $params m0_w] * 1e6}] \
        [expr {$hand_current * 1e6}] [expr {$hand_gm * 1e6}] \
        [expr {[value $results tt i_m0] * 1e6}] [expr {[value $results tt gm_m0] * 1e6}]]

    # take the mismatch from the tt_mm copies, every finger its own draw
    set currents [dict get $results mm i_m0]
    set relative [expr {[sigma $currents] / [mean $currents]}]
    dict set figures sigma_m0 $relative
    dict set figures sigma_copy $relative
    say [format "  Mismatch (tt_mm, %d copies of %d fingers, one draw each): sigma %.2f %% of its current, %.2f %% of I0, equal to %.2f mV of Vth" \
        $copies $fingers [expr {$relative * 100}] [expr {$relative * $m0_share * 100}] \
        [expr {$relative / [dict get $figures tt gm_ratio] * 1e3}]]
    say [format "  The VBN copy is the same %d fingers at the same current, one draw shared by all cells: sigma %.2f %% of I0." \
        $fingers [expr {$relative * $m0_share * 100}]]

    # move node 3 with the diode's VREF
    set nominal [dict get $params vref]
    say "  Node 3 over Vdsat(M0), V: the lowest V3 above at $nominal V, moved by the diode's VREF, and the block's own two cells"
    say [format "  %-8s %8s %8s %10s %10s" corner [format "at %.2f" $nominal] diode "block cal" "block run"]
    set headrooms {}
    dict for {corner settings} $corners {
        set drains [lmap name {v3 v3_low v3_high} { value $results $corner $name }]
        set vdsat [value $results $corner vdsat_m0]
        set headroom [node3_headroom $drains [dict get $figures $corner vref] $nominal $vdsat]
        dict set headrooms $corner $headroom
        say [format "  %-8s %8.4f %8.4f %10.4f %10.4f" $corner [node3_headroom $drains $nominal $nominal $vdsat] $headroom \
            [expr {[block $results $corner v3_cal] - [block $results $corner vdsat_m0_cal]}] \
            [expr {[block $results $corner v3_run] - [block $results $corner vdsat_m0_run]}]]
    }
    dict for {corner headroom} $headrooms {
        check "M0 headroom at node 3 with the diode's VREF, $corner" $headroom >= $sat_margin V
    }
}

# Bound the trim window with M1 and M2
proc ::hand::section_window {results} {
    variable params
    variable corners
    variable m0_share
    variable sigma_count
    variable sat_margin
    variable loop_ratio
    variable figures
    set i0 [dict get $params i0]
    set share [expr {1.0 - $m0_share}]
    set vref [dict get $params vref]

    say ""
    say "M1, [dict get $params m1_w]/[dict get $params m1_l], gate on H, drain at node 3"
    say [format "%-8s %8s %8s %8s %8s %10s %10s %11s" corner H0.5%/V H1%/V H5%/V H10%/V gm1@5%/uS gm1@10%/uS gds1@5%/uS]
    dict for {corner settings} $corners {
        foreach fraction {0.005 0.01 0.05 0.1} { set hold($fraction) [hold_at $results $corner $fraction] }
        set nominal $hold(0.05)
        dict set figures $corner nominal $nominal
        dict set figures $corner range [list $hold(0.005) $hold(0.1)]
        dict set figures $corner gm1 [sweep_at $results $corner gm_m1 $nominal]
        dict set figures $corner gds1 [sweep_at $results $corner gds_m1 $nominal]
        say [format "%-8s %8.3f %8.3f %8.3f %8.3f %10.2f %10.2f %11.2f" $corner $hold(0.005) $hold(0.01) $nominal \
            $hold(0.1) [expr {[dict get $figures $corner gm1] * 1e6}] \
            [expr {[sweep_at $results $corner gm_m1 $hold(0.1)] * 1e6}] \
            [expr {[dict get $figures $corner gds1] * 1e6}]]
    }

    say ""
    say [format "M2, %g units %g/%g, holds ICAL at VREF %.3f V; M3 %g units %g/%g at I0/10" \
        [dict get $params m2_m] [dict get $params m2_w] [dict get $params m2_l] $vref \
        [dict get $params m3_m] [dict get $params m3_w] [dict get $params m3_l]]
    dict for {corner settings} $corners {
        set nominal [dict get $figures $corner nominal]
        set vdsat [sweep_at $results $corner vdsat_m2 $nominal]
        dict set figures $corner vdsat2 $vdsat
        say [format "  %-8s Vdsat %.3f V, ICAL %.4f V at H(5%%), gate %.3f V" $corner $vdsat \
            [sweep_at $results $corner v_ical $nominal] [value $results $corner vg2]]
    }

    say ""
    say "Trim window: low end the diode's VREF + Vdsat(M2) + [format %.2f $sat_margin] V, high end Ron(S4) gm1 <= $loop_ratio or the reference's room"
    say [format "  M0 spread at tt: %.0f sigma of the cell and the VBN copy together %.2f %% of I0, scaled by gm/I at the other corners, plus the mirror error" \
        $sigma_count [expr {$sigma_count * hypot([dict get $figures sigma_m0], [dict get $figures sigma_copy]) * $m0_share * 100}]]
    dict for {corner settings} $corners {
        set table [table $results $corner]
        set hs [column $table h]
        set vdsat [dict get $figures $corner vdsat2]

        # place the low end at M2 saturation
        set low_hold [expr {[dict get $figures $corner vref] + $vdsat + $sat_margin}]
        set low [expr {[at $hs [column $table i_m1] $low_hold] / $i0}]

        # place the high end by S4 against gm1, then the reference's room
        set products [times [column $table ron_s4] [column $table gm_m1]]
        set loop_hold [crossing $hs $products $loop_ratio $low_hold]
        if {$loop_hold eq {}} { set loop_hold [lindex $hs end] }
        set high_hold [expr {min($loop_hold, [dict get $figures $corner room])}]
        set high [expr {[at $hs [column $table i_m1] $high_hold] / $i0}]
        dict set figures $corner window [list $low $high]

        # spread M0 by the cell's and the copy's draws and the mirror error
        set scale [expr {[dict get $figures $corner gm_ratio] / [dict get $figures tt gm_ratio]}]
        set cell [expr {$sigma_count * [dict get $figures sigma_m0] * $scale * $m0_share}]
        set copy [expr {$sigma_count * [dict get $figures sigma_copy] * $scale * $m0_share}]
        set random [expr {hypot($cell, $copy)}]
        lassign [dict get $figures $corner mirror] mirror_low mirror_high
        set needed_low [expr {$share - $mirror_high * $m0_share - $random}]
        set needed_high [expr {$share - $mirror_low * $m0_share + $random}]
        set margin [window_margin $low $high $needed_low $needed_high]
        dict set figures $corner needed_high $needed_high

        # keep the cells' H range, where the needed range puts them
        set first [hold_at $results $corner [expr {max($needed_low, 0.005)}]]
        set last [hold_at $results $corner $needed_high]
        dict set figures $corner cells [list $first $last]
        set worst [worst_in $hs $products $first $last]
        if {$corner ni {ss ff_cold}} {
            say [format "  %-8s window %.2f .. %.2f %%, needed %.2f .. %.2f %%, margins %+.2f / %+.2f %%, worst Ron gm1 %.3f (not judged)" \
                $corner [expr {$low * 100}] [expr {$high * 100}] [expr {$needed_low * 100}] [expr {$needed_high * 100}] \
                [expr {($needed_low - $low) * 100}] [expr {($high - $needed_high) * 100}] $worst]
            continue
        }

        say [format "  %-8s window %.2f .. %.2f %% (H %.3f .. %.3f V), needed %.2f .. %.2f %%, margins %+.2f / %+.2f %%" \
            $corner [expr {$low * 100}] [expr {$high * 100}] $low_hold $high_hold \
            [expr {$needed_low * 100}] [expr {$needed_high * 100}] \
            [expr {($needed_low - $low) * 100}] [expr {($high - $needed_high) * 100}]]
        say [format "  %-8s cell %.2f %%, copy %.2f %%, together %.2f %% of I0 at %.0f sigma; mirror error %+.2f .. %+.2f %% of I0" \
            $corner [expr {$cell * 100}] [expr {$copy * 100}] [expr {$random * 100}] $sigma_count \
            [expr {$mirror_low * $m0_share * 100}] [expr {$mirror_high * $m0_share * 100}]]
        set linear_low [expr {$needed_low + $random - $cell - $copy}]
        set linear_high [expr {$needed_high - $random + $cell + $copy}]
        say [format "  %-8s with the copy's %.0f sigma added in line instead, needed %.2f .. %.2f %%, margins %+.2f / %+.2f %%" \
            $corner $sigma_count [expr {$linear_low * 100}] [expr {$linear_high * 100}] \
            [expr {($linear_low - $low) * 100}] [expr {($high - $linear_high) * 100}]]
        set top [lindex [dict get $figures $corner range] 1]
        say [format "  %-8s S4 Ron %.1f kOhm at H(10%%) %.3f V and %.1f kOhm at the window top; worst Ron gm1 %.3f" $corner \
            [expr {[sweep_at $results $corner ron_s4 $top] / 1e3}] $top \
            [expr {[sweep_at $results $corner ron_s4 $high_hold] / 1e3}] $worst]
        set span [lmap h $hs ron [column $table ron_s4] { expr {$h >= 0.5 && $h <= 1.2 ? $ron : 0.0} }]
        set peak [::tcl::mathfunc::max {*}$span]
        say [format "  %-8s S4 Ron over H 0.5 .. 1.2 V at most %.1f kOhm (H %.2f V)" $corner \
            [expr {$peak / 1e3}] [lindex $hs [lsearch -exact $span $peak]]]
        check "trim window holds M0 spread, $corner" $margin >= 0.0 "% of I0" 100
        check "S4 Ron gm1 inside the window, $corner" $worst <= $loop_ratio ""
    }
}

# Check the switches and the node 3 budget
proc ::hand::section_switches {results} {
    variable params
    variable corners
    variable sigma_count
    variable common_sigmas
    variable source_sigmas
    variable node_corners
    variable dv3_limit
    variable figures
    set i0 [dict get $params i0]
    set vref [dict get $params vref]

    say ""
    say "S1, S2, S3, [dict get $params sw_w]/[dict get $params sw_l], gate at VDD, carrying I0 from VREF"
    foreach corner [dict keys $corners] {
        set ron [value $results $corner ron_s3]
        say [format "  %-8s Ron %.0f Ohm, I0 Ron %.1f mV, node 3 at %.4f V" $corner $ron \
            [expr {$ron * $i0 * 1e3}] [value $results $corner v3]]
    }
    set vdd [dict get $corners tt vdd]
    lassign [triode_law [expr {[value $results tt iq_a] / 0.01}] $vdd \
        [expr {[value $results tt iq_b] / 0.01}] [expr {$vdd - 0.4}] $vref 0.01] threshold slope
    set hand_ron [switch_resistance $threshold $slope [dict get $params sw_w] [expr {$vdd - $vref}]]
    say [format "  Square law at tt from a 1 um switch: Vth %.3f V, kp' W/L %.0f uA/V2 per um, Ron %.0f Ohm against ngspice %.0f Ohm" \
        $threshold [expr {$slope * 1e6}] $hand_ron [value $results tt ron_s3]]

    # take mismatch parts from the tt_mm copies
    set mm [dict get $results mm]
    set switch [expr {sqrt(2.0) * [sigma [dict get $mm nsw]]}]
    set cascode [sigma [dict get $mm ncas]]
    set m6 [sigma [dict get $mm nm6]]
    set m3 [sigma [dict get $mm nm3]]
    set m2 [sigma [dict get $mm nm2]]
    set common [expr {sqrt($m6 ** 2 + $m3 ** 2 + $m2 ** 2)}]
    set per_source [expr {hypot($cascode, $switch)}]
    dict set figures node_sigmas [dict create switch $switch m3 $m3 m2 $m2]

    # find the systematic step over the cells' H and OUTP low or high
    say "  Systematic V3 in calibration against operation, over the cells' H and OUTP at VDD - 0.55 V or VDD:"
    say [format "  %-8s %17s %17s %17s" corner ICAL-VREF/mV node4-VREF/mV V3cal-V3op/mV]
    set systematic 0.0
    foreach corner [dict keys $corners] {
        set judged [expr {$corner in $node_corners}]
        lassign [dict get $figures $corner cells] first last
        set table [table $results $corner]
        set ical_range {1e9 -1e9}
        set node4_range {1e9 -1e9}
        set step_range {1e9 -1e9}
        foreach h [column $table h] ical [column $table v_ical] {
            if {$h < $first || $h > $last} continue
            set ical_range [widen $ical_range [expr {$ical - $vref}]]
            set v3_cal [expr {[value $results $corner v3] + $ical - $vref}]
            foreach node {low high} {
                set node4_range [widen $node4_range [expr {[value $results $corner v4_$node] - $vref}]]
                set step [expr {$v3_cal - [value $results $corner v3_$node]}]
                set step_range [widen $step_range $step]
                if {$judged} { set systematic [expr {max($systematic, abs($step))}] }
            }
        }
        say [format "  %-8s %+7.2f .. %+6.2f %+7.2f .. %+6.2f %+7.2f .. %+6.2f%s" $corner \
            {*}[lmap limit [concat $ical_range $node4_range $step_range] { expr {$limit * 1e3} }] \
            [expr {$judged ? "" : "   not a node_voltage corner"}]]
    }
    set expected [node_budget $systematic $common $per_source $common_sigmas $source_sigmas]
    set plain [expr {$systematic + $sigma_count * hypot($common, $per_source)}]

    say "  Node 3 budget, sigma from tt_mm:"
    say "    common to every source of a sample, one draw per sample"
    say [format "      M6, %g fingers %g/%g          sigma %.2f mV" [dict get $params m6_nf] [dict get $params m6_w] [dict get $params m6_l] [expr {$m6 * 1e3}]]
    say [format "      M3, %g units %g/%g            sigma %.2f mV" [dict get $params m3_m] [dict get $params m3_w] [dict get $params m3_l] [expr {$m3 * 1e3}]]
    say [format "      M2, %g units %g/%g           sigma %.2f mV" [dict get $params m2_m] [dict get $params m2_w] [dict get $params m2_l] [expr {$m2 * 1e3}]]
    say [format "      together                   sigma %.2f mV, %.1f sigma %.2f mV, the worst of 40 samples" \
        [expr {$common * 1e3}] $common_sigmas [expr {$common_sigmas * $common * 1e3}]]
    say "    drawn per source, 16 cells with M4 and M5 and the 2 LSB sources"
    say [format "      M4 or M5, %g fingers %g/%g    sigma %.2f mV" [dict get $params cas_nf] [dict get $params cas_w] [dict get $params cas_l] [expr {$cascode * 1e3}]]
    say [format "      S3 against S1 or S2        sigma %.2f mV" [expr {$switch * 1e3}]]
    say [format "      together                   sigma %.2f mV, %.1f sigma %.2f mV, the worst of 36 in a sample" \
        [expr {$per_source * 1e3}] $source_sigmas [expr {$source_sigmas * $per_source * 1e3}]]
    say [format "    systematic, worst of %s     %.2f mV" [join $node_corners {, }] [expr {$systematic * 1e3}]]
    say [format "  Expected worst over 40 samples %.2f mV; for reference, systematic plus %.0f sigma of all parts %.2f mV." \
        [expr {$expected * 1e3}] $sigma_count [expr {$plain * 1e3}]]
    set sensitivity [expr {([value $results tt gds_m0] + [dict get $figures tt gds1]) * $dv3_limit / $i0 * 100}]
    say [format "  10 mV at node 3 moves the cell by %.3f %% of I0 at tt (gds of M0 and M1)." $sensitivity]
    check "S3 against S1/S2 within a third of node_voltage" [expr {$sigma_count * $switch}] <= [expr {$dv3_limit / 3.0}] mV 1e3
    check "node_voltage expected worst of 40 samples" $expected <= $dv3_limit mV 1e3
    check "M4 against M6 alone, $sigma_count sigma" [expr {$sigma_count * hypot($cascode, $m6)}] <= $dv3_limit mV 1e3
}

# Size the hold capacitor by droop, kT/C, injection and slot
proc ::hand::section_hold {results} {
    variable params
    variable corners
    variable m0_share
    variable sigma_count
    variable leak_offset
    variable hold_time
    variable droop_limit
    variable boltzmann
    variable settle_error
    variable slots
    variable x_wiring
    variable x_alone
    variable spread_limit
    variable spread_share
    variable figures
    set i0 [dict get $params i0]
    set area [expr {[dict get $params ch_w] * [dict get $params ch_l]}]

    say ""
    say [format "Ch, cap_mim_m3_1 %g x %g um, %.0f um2" [dict get $params ch_w] [dict get $params ch_l] $area]
    foreach corner [dict keys $corners] {
        set cap [value $results $corner c_hold]
        set switches [x_load [dict get $results $corner xload] $corner]
        say [format "  %-8s Ch %.0f fF, %.2f fF/um2 over the drawn area; X node %.0f fF of %.0f S4 and M2 + %.0f fF wiring" $corner \
            [expr {$cap * 1e15}] [expr {$cap / $area * 1e15}] [expr {[value $results $corner c_x] * 1e15}] \
            $switches [expr {$x_wiring * 1e15}]]
    }

    # sum kT/C, injection and slot at every corner
    say [format "  X is left alone %.0f ns a slot, between SAMPLE falling and rising around the CAL edge. It drifts by the" [expr {$x_alone * 1e9}]]
    say "  largest M1 current a cell needs, the top of the needed range, into C_X, bounded by the rails: a cell that"
    say "  starts from an empty Ch lacks all of it. The kick takes that drift from the far end of the cells' H onto the next H."
    say [format "  %-8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" corner kT/C/% inj_n/% inj_p/% net/% spread/% drift/V kick/% tau/ns 9tau/ns settle/ns]
    set worst_spread {1 0.0 10 0.0}
    set worst_slot 0.0
    set worst_inject 0.0
    foreach corner [dict keys $corners] {
        set cap [value $results $corner c_hold]
        set vdd [dict get $corners $corner vdd]
        set temperature [expr {[dict get $corners $corner temp] + 273.15}]
        set nominal [dict get $figures $corner nominal]
        lassign [dict get $figures $corner cells] first last
        set gm_nominal [dict get $figures $corner gm1]
        set table [table $results $corner]
        set hs [column $table h]
        set gms [column $table gm_m1]
        set gm_top [worst_in $hs $gms $first $last]
        set gm_slow [::tcl::mathfunc::min {*}[lmap h $hs gm $gms { expr {$h >= $first && $h <= $last ? $gm : 1.0} }]]

        # put half the gate charge swing of each S4 device onto H
        set inject {}
        foreach h [list $nominal [expr {$nominal - 0.02}] [expr {$nominal + 0.02}]] {
            set gm [sweep_at $results $corner gm_m1 $h]
            set qn [expr {abs([sweep_at $results $corner qgn_on $h] - [sweep_at $results $corner qgn_off $h]) / 2.0}]
            set qp [expr {abs([sweep_at $results $corner qgp_on $h] - [sweep_at $results $corner qgp_off $h]) / 2.0}]
            lappend inject [list [expr {-100.0 * $gm * $qn / $cap / $i0}] [expr {100.0 * $gm * $qp / $cap / $i0}]]
        }
        lassign [lindex $inject 0] inject_n inject_p
        if {$corner eq "tt"} {
            set swing_n [expr {[sweep_at $results $corner qgn_on $nominal] - [sweep_at $results $corner qgn_off $nominal]}]
            set swing_p [expr {[sweep_at $results $corner qgp_on $nominal] - [sweep_at $results $corner qgp_off $nominal]}]
        }
        set one_side [lmap pair $inject { expr {max(abs([lindex $pair 0]), abs([lindex $pair 1]))} }]
        set slope [expr {([lindex $one_side 2] - [lindex $one_side 1]) / 0.04}]
        set sigma_hold [expr {[dict get $figures sigma_m0] * $m0_share * $i0 / $gm_nominal}]
        set worst_inject [expr {max($worst_inject, [lindex $one_side 0])}]

        # add kT/C to the injection spread
        foreach divider {1 10} {
            set c [expr {$cap / $divider}]
            set noise($divider) [expr {100.0 * $gm_top * sqrt($boltzmann * $temperature / $c) / $i0}]
            set spread($divider) [expr {hypot($noise($divider), abs($slope) * $sigma_hold * $divider)}]
            dict set worst_spread $divider [expr {max([dict get $worst_spread $divider], $spread($divider))}]
        }

        # drift X while it is left alone, then share it with the next H
        set cx [expr {[value $results $corner c_x] + $x_wiring}]
        set current [expr {[dict get $figures $corner needed_high] * $i0}]
        set drift [expr {$current * $x_alone / $cx}]
        lassign [kick_swing $first $last $drift $vdd] up down
        set share [expr {$cx / ($cx + $cap)}]
        set kick [expr {max([sweep_at $results $corner gm_m1 $first] * $share * $up, \
            [sweep_at $results $corner gm_m1 $last] * $share * $down)}]
        dict set figures $corner drift [list $current $cx $drift]

        # settle to 0.01 % from the kick or a round's droop and injection
        set tau [expr {($cap + $cx) / $gm_slow}]
        set round_drift [expr {($droop_limit + [lindex $one_side 0]) / 100.0 * $i0}]
        set settle [expr {$tau * log(max($kick, $round_drift) / ($settle_error * $i0))}]
        set worst_slot [expr {max($worst_slot, $settle)}]
        say [format "  %-8s %8.4f %8.4f %8.4f %8.4f %8.4f %8.3f %8.4f %8.0f %8.0f %8.0f" $corner $noise(1) \
            $inject_n $inject_p [expr {$inject_n + $inject_p}] $spread(1) $drift \
            [expr {100.0 * $kick / $i0}] [expr {$tau * 1e9}] [expr {9.0 * $tau * 1e9}] [expr {$settle * 1e9}]]
    }
    say [format "  S4 gate charge swing at tt, H(5%%): nfet %.2f fC, pfet %.2f fC, opposite in sign on H." \
        [expr {abs($swing_n) * 1e15}] [expr {abs($swing_p) * 1e15}]]
    say "  kT/C takes the largest gm1 of the cells; each side of S4 puts half its gate charge swing on H, worst one side"
    say [format "  %.4f %% of I0. Spread adds kT/C to the change of injection over the cells' H spread. Tau and settling" $worst_inject]
    say "  take the slowest cell of the cells' H."
    say [format "  Spread at Ch %.4f %%, at Ch/10 %.4f %% of I0, against cal_spread %.2f %%, so cal_spread does not catch holdcap_tenth either." \
        [dict get $worst_spread 1] [dict get $worst_spread 10] $spread_limit]
    set count [expr {int(ceil($hold_time / $worst_slot))}]
    say [format "  Slot at least %.0f ns, round of %d slots %.1f us; a 20 us hold spans %d slots." \
        [expr {$worst_slot * 1e9}] $slots [expr {$slots * $worst_slot * 1e6}] $count]
    check "Ch spread within half of cal_spread" [dict get $worst_spread 1] <= [expr {$spread_share * $spread_limit}] %
    check "round within the 20 us hold" [expr {$slots * $worst_slot}] <= $hold_time us 1e6

    # judge droop at ff 125 C over the cells' H
    set corner ff_hot
    set cap [value $results $corner c_hold]
    set vdd [dict get $corners $corner vdd]
    set table [table $results $corner]
    lassign [dict get $figures $corner cells] first last
    lassign [dict get $figures $corner drift] current cx drift
    set hs [column $table h]
    set near [lmap at_h [column $table leak_xh] up [column $table leak_xup] down [column $table leak_xdown] {
        expr {max(abs($at_h), abs($up), abs($down))}
    }]
    foreach case {near low high} leaks [list $near [column $table leak_x0] [column $table leak_xdd]] {
        set leak($case) [worst_in $hs $leaks $first $last]
        set worst($case) [worst_in $hs [times [column $table gm_m1] $leaks] $first $last]
        set span($case) [worst_in $hs $leaks 0.5 1.2]
    }
    set floor [::tcl::mathfunc::min {*}[lmap h $hs at_vdd [column $table leak_xdd] {
        expr {$h >= $first && $h <= $last ? abs($at_vdd) : 1.0}
    }]]

    # add the round: X rests at another cell's H and drifts while left alone
    set sequence 0.0
    foreach h $hs gm [column $table gm_m1] at_h [column $table leak_xh] up [column $table leak_xup] \
        down [column $table leak_xdown] at_vss [column $table leak_x0] at_vdd [column $table leak_xdd] {
        if {$h < $first || $h > $last} continue
        set offsets [list [expr {-$h}] -0.25 0.0 0.25 [expr {$vdd - $h}]]
        set leaks [list $at_vss $down $at_h $up $at_vdd]
        set charge [round_charge $offsets $leaks $first $last $h $current $cx $x_alone $count $hold_time]
        set sequence [expr {max($sequence, abs($gm) * $charge)}]
    }
    set rail [rail_time $current $x_alone $cx [expr {$vdd - $last}]]
    lassign [dict get $figures $corner window] low high
    set wide [expr {($high - $low) * $i0}]
    set wide_rail [rail_time $wide $x_alone $cx [expr {$vdd - $last}]]

    say [format "  Open S4 at ff 125 C, H 0.5 .. 1.2 V: leaks %.1f pA with X at H or within 0.25 V, %.1f pA with X at VSS, %.1f nA with X at VDD" \
        [expr {$span(near) * 1e12}] [expr {$span(low) * 1e12}] [expr {$span(high) * 1e9}]]
    say [format "  Droop takes gm1 times leakage over the cells' H, %.2f .. %.2f V; there X at VDD leaks %.1f .. %.1f nA." \
        $first $last [expr {$floor * 1e9}] [expr {$leak(high) * 1e9}]]
    say [format "  In the round X rests at another cell's H and, left alone, drifts %.3f V at %.2f uA into %.0f fF (%.1f %% of I0)." \
        $drift [expr {$current * 1e6}] [expr {$cx * 1e15}] [expr {$current / $i0 * 100}]]
    foreach divider {1 10} {
        set c [expr {$cap / $divider}]
        set label [expr {$divider == 1 ? "Ch" : "Ch/10"}]
        set near_droop [droop_rate $worst(near) $hold_time $c $i0]
        set low_droop [droop_rate $worst(low) $hold_time $c $i0]
        set round_droop [droop_rate $sequence 1.0 $c $i0]
        set allowed [expr {max(0.0, $droop_limit - $near_droop) / 100.0 * $i0 * $c / $worst(high)}]
        dict set figures droop $divider [list $near_droop $low_droop $round_droop $allowed]
        say [format "  droop in 20 us at %-5s %.4f %% with X near H, %.4f %% with X at VSS, %.4f %% in the round; X may sit at VDD %.1f ns of the hold" \
            $label $near_droop $low_droop $round_droop [expr {$allowed * 1e9}]]
    }
    lassign [dict get $figures droop 1] near_droop low_droop round_droop allowed
    say [format "NOTE  X at VDD leaks %.0f .. %.0f nA over the cells' H at ff 125 C (%.0f nA at most for H 0.5 .. 1.2 V), so it may sit" \
        [expr {$floor * 1e9}] [expr {$leak(high) * 1e9}] [expr {$span(high) * 1e9}]]
    if {$rail > 0.0} {
        say [format "      there %.0f ns in a 20 us hold. Left alone %.0f ns a slot, X reaches VDD from the top of the cells' H after %.1f ns" \
            [expr {$allowed * 1e9}] [expr {$x_alone * 1e9}] [expr {($x_alone - $rail) * 1e9}]]
        say [format "      and rests there %.1f ns a slot, %.0f ns in the %d slots of a hold." \
            [expr {$rail * 1e9}] [expr {$count * $rail * 1e9}] $count]
    } else {
        say [format "      there %.0f ns in a 20 us hold. Left alone %.0f ns a slot, X drifts at most %.3f V above the top of the cells' H," \
            [expr {$allowed * 1e9}] [expr {$x_alone * 1e9}] $drift]
        say [format "      %.2f V short of VDD, so it spends no time there; a gap in the round would give X no sink again." \
            [expr {$vdd - $last - $drift}]]
    }
    say [format "      A drift by the whole window, %.1f %% of I0 at ff 125 C where the reference's room and not a cell sets its top," \
        [expr {$wide / $i0 * 100}]]
    say [format "      would move X %.2f V and rest it at VDD %.1f ns a slot, %.0f ns in a hold." \
        [expr {$wide * $x_alone / $cx}] [expr {$wide_rail * 1e9}] [expr {$count * $wide_rail * 1e9}]]
    check "droop at Ch, X near H" $near_droop <= $droop_limit %
    check "droop at Ch, X at VSS" $low_droop <= $droop_limit %
    check "droop at Ch, round with X left alone [format %.0f [expr {$x_alone * 1e9}]] ns a slot" $round_droop <= $droop_limit %
    lassign [dict get $figures droop 10] near_droop low_droop round_droop allowed
    if {$near_droop <= $droop_limit} {
        say [format "  At Ch/10 the droop row still holds with X near H (%.3f %%) and in the round (%.3f %%); it fails only if X rests at VSS (%.3f %%) or at VDD over %.1f ns." \
            $near_droop $round_droop $low_droop [expr {$allowed * 1e9}]]
    } else {
        say [format "  At Ch/10 the droop row fails with X near H (%.3f %% > %.1f %%), so holdcap_tenth is caught." $near_droop $droop_limit]
    }

    # hold one cell at each end of the needed range, X at the others' nominal H
    set nominal_share [expr {1.0 - $m0_share}]
    set trim [expr {$sigma_count * hypot([dict get $figures sigma_m0], [dict get $figures sigma_copy]) * $m0_share}]
    set rest [dict get $figures $corner nominal]
    say [format "  Signed droop in 20 us at ff 125 C of one cell held at M1 %.2f %% +- %.2f %% of I0, the %.0f sigma spread of M0 and its VBN copy at tt." \
        [expr {$nominal_share * 100}] [expr {$trim * 100}] $sigma_count]
    say [format "  X rests at H(%.0f%%) %.4f V, the other cells' nominal H. The leak is interpolated in X - H between X at H and %.2f V either side," \
        [expr {$nominal_share * 100}] $rest $leak_offset]
    say "  at the cell's H, and gm1 is taken there. A positive leak leaves H. The droop is positive when the cell's current rises."
    foreach end {top bottom} sign {1.0 -1.0} {
        set hold [hold_at $results $corner [expr {$nominal_share + $sign * $trim}]]
        foreach divider {1 10} {
            set label [expr {$divider == 1 ? "Ch" : "Ch/10"}]
            lassign [end_droop $table $hold $rest $hold_time [expr {$cap / $divider}] $i0] droop gm leakage
            say [format "droop_end %s %s %+.4f %% at H %.4f V, X %.4f V, gm1 %.3f uS, leak %+.3f pA, Ch %.1f fF" \
                $end $label $droop $hold $rest [expr {$gm * 1e6}] [expr {$leakage * 1e12}] [expr {$cap / $divider * 1e15}]]
        }
    }
}

# Judge the bias legs' headroom, the reference's room and its output resistance
proc ::hand::section_bias {results} {
    variable params
    variable corners
    variable bias_corners
    variable bias_devices
    variable sat_margin
    variable m0_share
    variable spread_limit
    variable reference_share
    variable figures
    set i0 [dict get $params i0]
    set names [dict keys $corners]

    say ""
    say "Bias at IREF = I0, lines from hand/bias.sp, V"
    say [format "  %-8s %7s %7s %7s %7s %7s %7s %7s" corner VGP VPC VCAS VCASL VG2 VBN VREF]
    foreach corner $names {
        say [format "  %-8s %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" $corner \
            {*}[lmap name {vgp vpc vcas vcasl vg2 vbn vref_diode} { block $results $corner $name }]]
    }
    say "Vds - Vdsat of every bias device that is not a diode, V"
    say [format "  %-6s %-30s %s   %s" device role [join [lmap name $names { format %8s $name }] " "] "ss Vds/Vdsat"]
    set margins {}
    foreach {key device role} $bias_devices {
        set row {}
        foreach corner $names {
            set margin [saturation_margin [block $results $corner vds_$key] [block $results $corner vdsat_$key]]
            dict lappend margins $corner $device $margin
            lappend row [format %+8.3f $margin]
        }
        say [format "  %-6s %-30s %s   %.3f/%.3f" $device $role [join $row " "] \
            [expr {abs([block $results ss vds_$key])}] [expr {abs([block $results ss vdsat_$key])}]]
    }
    say "  Diodes (the IREF input, the mirror's input, the VPC diode, M6, M6L, M3 and VREF) are left out."
    say "  In the block, V3 of cell 1 in operation at full scale against cell 0 in calibration, and node 4 against VREF, mV:"
    say "  [join [lmap corner $names { format {%s %+.2f, %+.2f} $corner \
        [expr {([block $results $corner v3_run] - [block $results $corner v3_cal]) * 1e3}] \
        [expr {([block $results $corner v4_run] - [block $results $corner vref_diode]) * 1e3}] }] {; }]"
    foreach corner $bias_corners {
        lassign [least_margin [dict get $margins $corner]] device margin
        check "bias devices saturated, $corner, least $device" $margin >= $sat_margin V
    }

    # hold the cells' H against the reference
    say ""
    say "Reference into X over the cells' needed H. Sigma of H is M0's sigma over gm1, scaled by gm/I as in the window;"
    say "the reference's drop over that H range adds sigma of H times the drop over the range to each cell."
    say [format "  %-8s %15s %8s %10s %9s %9s %10s" corner "cells' H/V" room/V sigmaH/mV drop/nA R/MOhm added/%]
    set added {}
    foreach corner $names {
        lassign [dict get $figures $corner cells] first last
        set table [dict get $results $corner reference]
        set drop [reference_drop [column $table h] [column $table i_ref] $first $last]
        set span [expr {$last - $first}]
        set scale [expr {[dict get $figures $corner gm_ratio] / [dict get $figures tt gm_ratio]}]
        set sigma_hold [expr {[dict get $figures sigma_m0] * $scale * $m0_share * $i0 / [dict get $figures $corner gm1]}]
        dict set added $corner [added_spread $sigma_hold $drop $span $i0]
        set resistance [expr {$drop == 0.0 ? "inf" : [format %.1f [expr {$span / abs($drop) / 1e6}]]}]
        say [format "  %-8s %6.3f .. %.3f %8.3f %10.1f %9.3f %9s %10.4f" $corner $first $last \
            [dict get $figures $corner room] [expr {$sigma_hold * 1e3}] [expr {$drop * 1e9}] $resistance \
            [dict get $added $corner]]
    }
    foreach corner $bias_corners {
        check "cells' H within the reference's room, $corner" [lindex [dict get $figures $corner cells] 1] \
            <= [dict get $figures $corner room] V
    }
    foreach corner {ss tt} {
        check "reference output resistance adds to cal_spread, $corner" [dict get $added $corner] \
            <= [expr {$reference_share * $spread_limit}] %
    }
}

# Judge the reference legs and the divider against the DNL row, and the LSB sources' node 3
proc ::hand::section_split {results} {
    variable params
    variable corners
    variable node_corners
    variable sigma_count
    variable common_sigmas
    variable source_sigmas
    variable dnl_limit
    variable dv3_limit
    variable spread_limit
    variable lsb_units
    variable copies
    variable figures
    set legs [dict get $params pm_units]

    # take the unit sigmas from the tt_mm copies
    set units [dict get $results mm i_unit]
    set unit_sigma [expr {[sigma $units] / [mean $units]}]
    set dividers [dict get $results mm i_divider]
    set divider_sigma [expr {[sigma $dividers] / [mean $dividers]}]
    set leg_units [dict get $legs x]
    if {[dict get $legs xl] != $leg_units} {
        error "params: the X and XL legs differ, [dict get $legs x] and [dict get $legs xl] units"
    }
    set leg_sigma [expr {$unit_sigma / sqrt($leg_units)}]
    set gain_sigma [expr {sqrt(2.0) * $leg_sigma}]
    set carry [carry_sigma $unit_sigma $leg_units $lsb_units $divider_sigma]
    set legs_part [expr {($lsb_units - 1) * $gain_sigma}]
    set step [step_sigma $divider_sigma [expr {$lsb_units - 1}]]

    say ""
    say "Reference legs and LSB divider, mismatch from tt_mm, $copies copies each"
    say [format "  pfet unit %g/%g with its cascode %g/%g, %.3f uA: sigma %.3f %% of its current" \
        [dict get $params pm_w] [dict get $params pm_l] [dict get $params pc_w] [dict get $params pc_l] \
        [expr {[mean $units] * 1e6}] [expr {$unit_sigma * 100}]]
    say [format "  X and XL legs of %g units: sigma %.3f %% each; their difference e, the LSB segment's gain against the cells: sigma %.3f %%" \
        $leg_units [expr {$leg_sigma * 100}] [expr {$gain_sigma * 100}]]
    say [format "  divider unit %g/%g, %.3f uA: sigma %.3f %% of its current, one LSB" \
        [dict get $params unit_w] [dict get $params unit_l] [expr {[mean $dividers] * 1e6}] [expr {$divider_sigma * 100}]]
    say [format "  Carry 15 to 16, %d e plus the dumped unit: sigma %.4f LSB (legs %.4f, dumped unit %.4f), %.0f sigma %.3f LSB" \
        [expr {$lsb_units - 1}] $carry $legs_part $divider_sigma $sigma_count [expr {$sigma_count * $carry}]]
    set cell [expr {$spread_limit / 100.0 * $lsb_units}]
    say [format "  The carry 127 to 128 adds one calibrated cell's error; a cell at cal_spread's %.2f %% (%.3f LSB) makes it %.0f sigma %.3f LSB." \
        $spread_limit $cell $sigma_count [expr {$sigma_count * hypot($carry, $cell)}]]
    say [format "  Step 7 to 8, eight units against seven: sigma %.4f LSB, %.0f sigma %.3f LSB" \
        $step $sigma_count [expr {$sigma_count * $step}]]
    check "reference legs and dumped unit at the carries, $sigma_count sigma" [expr {$sigma_count * $carry}] <= $dnl_limit LSB
    check "divider step 7 to 8, $sigma_count sigma" [expr {$sigma_count * $step}] <= $dnl_limit LSB

    # find the LSB sources' node 3 step
    say ""
    say "LSB sources: DIV against ICALL and V3 of the source in operation against calibration, mV, at full scale and at LSB code 0"
    say [format "  %-8s %19s %19s" corner DIV-ICALL V3op-V3cal]
    set judged_steps {}
    foreach corner [dict keys $corners] {
        set steps {}
        set offsets {}
        foreach code {full zero} {
            lappend offsets [expr {[block $results $corner div_$code] - [block $results $corner icall_$code]}]
            lappend steps [expr {[block $results $corner n3a_$code] - [block $results $corner n3b_$code]}]
        }
        set judged [expr {$corner in $node_corners}]
        if {$judged} { lappend judged_steps {*}$steps }
        say [format "  %-8s %+8.2f %+8.2f   %+8.2f %+8.2f%s" $corner {*}[lmap value [concat $offsets $steps] { expr {$value * 1e3}}] \
            [expr {$judged ? "" : "   not a node_voltage corner"}]]
    }
    set systematic [worst_magnitude $judged_steps]

    # put M6L and the divider's Vgs mismatch beside M3 and M2L
    set slope [expr {[block $results tt gm_unit] / [block $results tt id_unit]}]
    set unit_volts [expr {$divider_sigma / $slope}]
    set m6l_units [dict get $params m6l_m]
    set m6l [expr {$unit_volts / sqrt($m6l_units)}]
    set divider [expr {$unit_volts / sqrt($lsb_units)}]
    set node [dict get $figures node_sigmas]
    set common [expr {sqrt($m6l ** 2 + $divider ** 2 + [dict get $node m3] ** 2 + [dict get $node m2] ** 2)}]
    set switch [dict get $node switch]
    set expected [node_budget $systematic $common $switch $common_sigmas $source_sigmas]
    say [format "  Node 3 budget of the LSB sources: a unit's Vgs sigma %.2f mV (gm/I %.1f /V at tt)" [expr {$unit_volts * 1e3}] $slope]
    say [format "    common: M6L, %g units, %.2f mV; divider, %d units, %.2f mV; M3 %.2f mV; M2L as M2 %.2f mV; together %.2f mV" \
        $m6l_units [expr {$m6l * 1e3}] $lsb_units [expr {$divider * 1e3}] [expr {[dict get $node m3] * 1e3}] \
        [expr {[dict get $node m2] * 1e3}] [expr {$common * 1e3}]]
    say [format "    per source: the operating switch against S3 %.2f mV; systematic, worst of %s %.2f mV" \
        [expr {$switch * 1e3}] [join $node_corners {, }] [expr {$systematic * 1e3}]]
    check "node_voltage expected worst of 40 samples, LSB sources" $expected <= $dv3_limit mV 1e3
}

# Judge the loads' full-scale level and the headroom under it
proc ::hand::section_loads {results} {
    variable params
    variable corners
    variable bias_corners
    variable divider_units
    variable sat_margin

    say ""
    say [format "Loads, res_high_po %g/%g a side, at full scale: cell 1 and 14 ideal cells of I0 and all four bits on OUTP" \
        [dict get $params load_w] [dict get $params load_l]]
    say "Res corners: ss high, ff low; the kit's temperature coefficient applies."
    say [format "  %-8s %8s %8s %7s %7s %8s %8s %13s %8s %14s" corner R/Ohm I/uA OUTP/V OUTN/V swing/V node4/V "M4 Vds/Vdsat" M4/V "least unit/V"]
    set least {}
    foreach corner [dict keys $corners] {
        set vdd [dict get $corners $corner vdd]
        set outp [block $results $corner outp_full]
        set current [block $results $corner i_load]
        set m4 [saturation_margin [block $results $corner vds_m4] [block $results $corner vdsat_m4]]
        set margins {}
        foreach {key device} $divider_units {
            lappend margins $device [saturation_margin [block $results $corner vds_$key] [block $results $corner vdsat_$key]]
        }
        lassign [least_margin $margins] device margin
        dict set least $corner [list $m4 $device $margin]
        say [format "  %-8s %8.0f %8.1f %7.3f %7.3f %8.3f %8.4f %6.3f/%.3f %8.3f %9.3f %s" $corner \
            [expr {($vdd - $outp) / $current}] [expr {$current * 1e6}] $outp [block $results $corner outn_full] \
            [expr {[block $results $corner outn_full] - $outp}] [block $results $corner v4_run] \
            [block $results $corner vds_m4] [block $results $corner vdsat_m4] $m4 $margin $device]
    }
    say "  M5 and the units under OUTN see the same at code 0. The units' drains sit below OUTP by their steering switch."
    foreach corner $bias_corners {
        lassign [dict get $least $corner] m4 device margin
        check "M4 headroom at full scale, $corner" $m4 >= $sat_margin V
        check "divider units under the steering pairs at full scale, $corner, least $device" $margin >= $sat_margin V
    }
}

# Take the INL that gradients leave through the MSB switching orders, and the order check's bound
proc ::hand::section_order {} {
    variable params
    variable gradient
    variable lsb_units
    variable bound_places
    foreach name {msb_rows msb_cols} {
        if {![dict exists $params $name]} {
            error "params: no $name for the switching order"
        }
    }
    set rows [dict get $params msb_rows]
    set cols [dict get $params msb_cols]
    set percent [expr {100.0 * $gradient}]

    say ""
    say [format "MSB switching order, %s x %s tiles, INL in LSB per gradient of %g %% of I0 a tile pitch, one tile carrying %d LSB" \
        $rows $cols $percent $lsb_units]
    say "  Tiles are placed in pitches about the array centre. Each figure is the worst over n of the deviation summed over"
    say "  the first n tiles in switching order. The sums end at zero, so they are the INL against the end-point line."
    say [format "  The bowl moves each tile by %g %% of I0 times its squared radius less the array's mean, in pitches." $percent]
    say [format "  %-10s %10s %10s %16s %10s" order x y "worst direction" bowl]
    set inl {}
    foreach kind {centroid linear} {
        set order [::suwik::switching_order $kind $rows $cols]
        dict set inl $kind [order_inl $order $rows $cols]
        say [format "  %-10s %10.4f %10.4f %16.4f %10.4f" $kind \
            {*}[lmap name {x y direction bowl} { dict get $inl $kind $name }]]
    }

    # find the furthest tile, the same in any order
    set tiles [::suwik::switching_order linear $rows $cols]
    lassign [tile_extremes [order_positions $tiles $rows $cols]] direction bowl
    say [format "  Per unit gradient the furthest tile is %.2f %% of I0 from the mean in the worst direction and %.2f %% in the bowl." \
        $direction $bowl]
    say "  Calibration trims every cell to I0, so a gradient bears on the INL before calibration and on the trim window,"
    say [format "  not on the calibrated rows. A gradient of g %% a pitch takes %.2f g %% of I0 from each margin of the trim window above." \
        [expr {$direction / $percent}]]

    # print the bound for the layout order check
    set centroid [dict get $inl centroid direction]
    set linear [dict get $inl linear direction]
    set bound [round_up $centroid $bound_places]
    say [format "order_centroid_lsb = %.6f" $centroid]
    say [format "order_linear_lsb = %.6f" $linear]
    say "order_bound_lsb = $bound"
    check "centroid order within order_bound_lsb" $centroid <= $bound LSB 1.0 %.6f
    check "linear order past order_bound_lsb" $linear > $bound LSB 1.0 %.6f
}

proc ::hand::main {} {
    variable root
    variable corners
    variable mismatch
    variable params
    variable figures {}
    variable lines
    cd $root
    reset
    set params [read_params [file join design params.tcl]]
    read_limits [file join signoff dac8.limits.toml]
    set build [file join build hand]
    foreach cell {holdcap decap} {
        set netlist [file join build spice $cell.spice]
        if {![file isfile $netlist]} { error "no $netlist for hand/bias.sp: run make all first" }
    }

    set jobs {}
    dict for {name corner} $corners {
        set folder [file join $build $name]
        prepare_run $folder $name $corner $params
        lappend jobs [list $folder [file join $root hand char.sp]]
        set folder [file join $build $name block]
        prepare_run $folder $name $corner $params
        lappend jobs [list $folder [file join $root hand bias.sp]]
    }
    set folder [file join $build mm]
    prepare_run $folder mm $mismatch $params
    lappend jobs [list $folder [file join $root hand mm.sp]]
    puts "running ngspice in $build: char.sp and bias.sp at [join [dict keys $corners]], and mm, two at a time"
    set start [clock milliseconds]
    run_decks $jobs
    puts [format "ngspice done in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    set results [collect $build]

    set lines {}
    say "dac8 hand analysis, written by hand/hand.tcl from design/params.tcl and ngspice runs of hand/char.sp, hand/bias.sp and hand/mm.sp"
    say [format "I0 %.1f uA, VREF %.3f V in the cell figures; corners tt 1.8 V 27 C, ss 1.62 V 125 C, ff 1.98 V -40 C and 125 C" \
        [expr {[dict get $params i0] * 1e6}] [dict get $params vref]]
    section_reference $results
    section_m0 $results
    section_window $results
    section_switches $results
    section_hold $results
    section_bias $results
    section_split $results
    section_loads $results
    section_order

    set listed [listed_misses [file join $root signoff pending]]
    set failed [failures $listed]
    variable checks
    say ""
    set misses {}
    foreach item $checks {
        lassign $item label pass
        if {!$pass && [check_key $label] in $listed} {
            lappend misses $label
        }
    }
    if {[llength $misses]} {
        say "MISS  listed in signoff/pending: [join $misses {; }]"
    }
    if {[llength $failed]} {
        say "[llength $checks] checks, [llength $failed] FAIL: [join $failed {; }]"
    } else {
        say "[llength $checks] checks, [expr {[llength $checks] - [llength $misses]}] PASS, misses listed in signoff/pending: [llength $misses]"
    }
    write_file [file join $root hand report.txt] "[join $lines \n]\n"
    return [llength $failed]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::hand::main} failed]} {
        puts stderr "hand analysis stopped: $failed"
        exit 2
    }
    exit [expr {$failed ? 1 : 0}]
}
