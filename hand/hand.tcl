# dac8 hand analysis

source [file join [file dirname [file normalize [info script]]] analysis.tcl]

namespace eval ::hand {
    variable scalar_names {
        ron_s3 v3 vbn i_m0 gm_m0 gds_m0 vdsat_m0 vgs_ua vgs_ub iq_a iq_b
        vcas v4_low v4_high v3_low v3_high vnbn vg2 c_hold c_x
    }
    variable sweep_columns {
        i_m1 gm_m1 gds_m1 ron_s4 qgn_on qgp_on qgn_off qgp_off
        leak_xh leak_xup leak_xdown leak_x0 leak_xdd v_ical vdsat_m2
    }
    variable copies 100
}

# Read every run folder into values and sweep tables
proc ::hand::collect {build} {
    variable corners
    variable scalar_names
    variable sweep_columns
    variable copies
    set results {}
    foreach name [dict keys $corners] {
        set folder [file join $build $name]
        dict set results $name values [parse_values [file join $folder ngspice.out] $scalar_names]
        dict set results $name table [parse_table [file join $folder sweep.dat] $sweep_columns]
    }
    set output [file join $build mm ngspice.out]
    set spread {}
    dict set spread i_m0 [parse_matching $output {v\.x[cs][0-9]\.x[0-9]\.(?:xm0\.)?vm0#branch} $copies]
    foreach node {nsw ncas nm6 nm3 nm2} {
        dict set spread $node [parse_matching $output "xc\[0-9\]\\.x\[0-9\]\\.$node" $copies]
    }
    dict set results mm $spread
    return $results
}

# Look up one corner
proc ::hand::value {results corner name} {
    return [dict get $results $corner values $name]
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

    dict for {corner settings} $corners {
        set lowest [expr {min([value $results $corner v3], [value $results $corner v3_low], [value $results $corner v3_high])}]
        check "M0 headroom at node 3, $corner" [expr {$lowest - [value $results $corner vdsat_m0]}] >= $sat_margin V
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
    variable ref_headroom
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
    say "Trim window: low end VREF + Vdsat(M2) + [format %.2f $sat_margin] V, high end Ron(S4) gm1 <= $loop_ratio or VDD - [format %.2f $ref_headroom] V for the pfet reference"
    say [format "  M0 spread at tt: %.0f sigma of the cell and the VBN copy together %.2f %% of I0, scaled by gm/I at the other corners, plus the mirror error" \
        $sigma_count [expr {$sigma_count * hypot([dict get $figures sigma_m0], [dict get $figures sigma_copy]) * $m0_share * 100}]]
    dict for {corner settings} $corners {
        set table [table $results $corner]
        set hs [column $table h]
        set vdd [dict get $settings vdd]
        set vdsat [dict get $figures $corner vdsat2]

        # place the low end at M2 saturation
        set low_hold [expr {$vref + $vdsat + $sat_margin}]
        set low [expr {[at $hs [column $table i_m1] $low_hold] / $i0}]

        # place the high end by S4 against gm1, then the reference headroom
        set products [times [column $table ron_s4] [column $table gm_m1]]
        set loop_hold [crossing $hs $products $loop_ratio $low_hold]
        if {$loop_hold eq {}} { set loop_hold [lindex $hs end] }
        set high_hold [expr {min($loop_hold, $vdd - $ref_headroom)}]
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
        say [format "  %-8s Ch %.0f fF, %.2f fF/um2 over the drawn area; X node %.0f fF of devices + %.0f fF wiring" $corner \
            [expr {$cap * 1e15}] [expr {$cap / $area * 1e15}] [expr {[value $results $corner c_x] * 1e15}] \
            [expr {$x_wiring * 1e15}]]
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
    say [format "      A drift by the whole window, %.1f %% of I0 at ff 125 C where the reference headroom and not a cell sets its top," \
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

    set jobs {}
    dict for {name corner} $corners {
        set folder [file join $build $name]
        prepare_run $folder $name $corner $params
        lappend jobs [list $folder [file join $root hand char.sp]]
    }
    set folder [file join $build mm]
    prepare_run $folder mm $mismatch $params
    lappend jobs [list $folder [file join $root hand mm.sp]]
    puts "running ngspice in $build: [join [dict keys $corners]] and mm, two at a time"
    set start [clock milliseconds]
    run_decks $jobs
    puts [format "ngspice done in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    set results [collect $build]

    set lines {}
    say "dac8 hand analysis, written by hand/hand.tcl from design/params.tcl and ngspice runs of hand/char.sp and hand/mm.sp"
    say [format "I0 %.1f uA, VREF %.3f V; corners tt 1.8 V 27 C, ss 1.62 V 125 C, ff 1.98 V -40 C and 125 C" \
        [expr {[dict get $params i0] * 1e6}] [dict get $params vref]]
    section_m0 $results
    section_window $results
    section_switches $results
    section_hold $results

    set failed [failures]
    variable checks
    say ""
    if {[llength $failed]} {
        say "[llength $checks] checks, [llength $failed] FAIL: [join $failed {; }]"
    } else {
        say "[llength $checks] checks, all PASS"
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
