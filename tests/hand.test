# hand analysis tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root hand hand.tcl]
set cases [file join $root tests cases]
cd $root

# Compare hand figures with ngspice at tt

puts "hand.test: running ngspice at tt for the hand figures"
set params [::hand::read_params [file join design params.tcl]]
set folder [file join build hand test tt]
::hand::prepare_run $folder tt [dict get $::hand::corners tt] $params
::hand::run_decks [list [list $folder [file join $root hand char.sp]]]
set tt [::hand::parse_values [file join $folder ngspice.out] $::hand::scalar_names]

puts "hand.test: running ngspice at tt for the block's operating points"
set block_folder [file join build hand test tt block]
::hand::prepare_run $block_folder tt [dict get $::hand::corners tt] $params
::hand::run_decks [list [list $block_folder [file join $root hand bias.sp]]]
set block [::hand::parse_values [file join $block_folder ngspice.out] [::hand::block_values]]
set reference [::hand::parse_table [file join $folder xsweep.dat] $::hand::reference_columns]
set xload [::hand::parse_values [file join $folder ngspice.out] $::hand::xload_names]

proc ratio {hand measured} {
    return [expr {abs($hand / $measured - 1.0)}]
}

test hand-1.1 {S3 Ron from the square law is within 25 % of ngspice} -body {
    set vdd [dict get $::hand::corners tt vdd]
    set vref [dict get $params vref]
    lassign [::hand::triode_law [expr {[dict get $tt iq_a] / 0.01}] $vdd \
        [expr {[dict get $tt iq_b] / 0.01}] [expr {$vdd - 0.4}] $vref 0.01] threshold slope
    set hand [::hand::switch_resistance $threshold $slope [dict get $params sw_w] [expr {$vdd - $vref}]]
    puts [format "  S3 Ron hand %.0f Ohm, ngspice %.0f Ohm" $hand [dict get $tt ron_s3]]
    expr {[ratio $hand [dict get $tt ron_s3]] < 0.25}
} -result 1

test hand-1.2 {M0 current from the square law is within 25 % of ngspice} -body {
    set finger [expr {$::hand::m0_share * [dict get $params i0] / [dict get $params m0_nf]}]
    lassign [::hand::square_law [expr {0.5 * $finger}] [dict get $tt vgs_ua] \
        [expr {1.5 * $finger}] [dict get $tt vgs_ub]] threshold beta
    set hand [::hand::m0_current $threshold $beta [dict get $params m0_nf] [dict get $tt vbn]]
    puts [format "  M0 hand %.2f uA, ngspice %.2f uA" [expr {$hand * 1e6}] [expr {[dict get $tt i_m0] * 1e6}]]
    expr {[ratio $hand [dict get $tt i_m0]] < 0.25}
} -result 1

test hand-1.3 {a factor of two in the M0 finger count leaves the 25 % band} -body {
    set finger [expr {$::hand::m0_share * [dict get $params i0] / [dict get $params m0_nf]}]
    lassign [::hand::square_law [expr {0.5 * $finger}] [dict get $tt vgs_ua] \
        [expr {1.5 * $finger}] [dict get $tt vgs_ub]] threshold beta
    set hand [::hand::m0_current $threshold $beta [expr {2 * [dict get $params m0_nf]}] [dict get $tt vbn]]
    expr {[ratio $hand [dict get $tt i_m0]] < 0.25}
} -result 0

# Feed the parsers bad input

puts "hand.test: parsers"

test hand-2.1 {good values parse} -body {
    dict get [::hand::parse_values [file join $cases hand_values_good.out] $::hand::scalar_names] i_m0
} -result 2.966615e-5

test hand-2.2 {a missing value stops the parser} -body {
    ::hand::parse_values [file join $cases hand_values_missing.out] $::hand::scalar_names
} -returnCodes error -match glob -result {*no value for i_m0}

test hand-2.3 {a garbled value stops the parser} -body {
    ::hand::parse_values [file join $cases hand_values_garbled.out] $::hand::scalar_names
} -returnCodes error -match glob -result {*garbled value for i_m0*}

test hand-2.4 {nan stops the parser} -body {
    ::hand::parse_values [file join $cases hand_values_nan.out] $::hand::scalar_names
} -returnCodes error -match glob -result {*garbled value for c_x: nan}

test hand-2.5 {a missing output file stops the parser} -body {
    ::hand::parse_values [file join $cases hand_values_absent.out] $::hand::scalar_names
} -returnCodes error -match glob -result {couldn't open*}

test hand-2.6 {a good sweep table parses} -body {
    set table [::hand::parse_table [file join $cases hand_sweep_good.dat] $::hand::sweep_columns]
    list [llength [dict get $table h]] [lindex [dict get $table ron_s4] end]
} -result {12 1.2e-6}

test hand-2.7 {a missing sweep column stops the parser} -body {
    ::hand::parse_table [file join $cases hand_sweep_missing.dat] $::hand::sweep_columns
} -returnCodes error -match glob -result {*no column ron_s4}

test hand-2.8 {a garbled sweep value stops the parser} -body {
    ::hand::parse_table [file join $cases hand_sweep_garbled.dat] $::hand::sweep_columns
} -returnCodes error -match glob -result {*garbled value 1.0e-0-7*}

test hand-2.9 {a short sweep row stops the parser} -body {
    ::hand::parse_table [file join $cases hand_sweep_short.dat] $::hand::sweep_columns
} -returnCodes error -match glob -result {*row of 15 values, 16 expected*}

test hand-2.10 {too few mismatch copies stop the parser} -body {
    ::hand::parse_matching [file join $cases hand_mm_short.out] {v\.x[cs][0-9]\.x[0-9]\.(?:xm0\.)?vm0#branch} 100
} -returnCodes error -match glob -result {*2 values match*100 expected}

test hand-2.11 {interpolation outside the sweep is an error} -body {
    ::hand::at {0.5 0.6 0.7} {1 2 3} 0.75
} -returnCodes error -match glob -result {interpolation at 0.75 outside*}

# Judge bounds on both sides

puts "hand.test: bound checks"

test hand-3.1 {window margin just inside passes} -body {
    ::hand::check "window, inside" [::hand::window_margin 0.0100 0.0900 0.0101 0.0899] >= 0.0 "% of I0" 100
} -result 1

test hand-3.2 {window margin just past the low end fails} -body {
    ::hand::check "window, past low end" [::hand::window_margin 0.0100 0.0900 0.0099 0.0899] >= 0.0 "% of I0" 100
} -result 0

test hand-3.3 {window margin just past the high end fails} -body {
    ::hand::check "window, past high end" [::hand::window_margin 0.0100 0.0900 0.0101 0.0901] >= 0.0 "% of I0" 100
} -result 0

test hand-3.4 {window margin takes the smaller side in both orders} -body {
    lmap margin [list [::hand::window_margin 0.01 0.09 0.02 0.085] [::hand::window_margin 0.01 0.09 0.015 0.07]] {
        format %.4f $margin
    }
} -result {0.0050 0.0050}

test hand-3.5 {droop just under 0.1 % passes and just over fails} -body {
    # gm1 times leakage that gives exactly the limit over 20 us on 0.5 pF at 32 uA
    set limit [expr {0.1 / 100.0 * 32e-6 * 0.5e-12 / 20e-6}]
    list [::hand::check "droop, inside" [::hand::droop_rate [expr {0.999 * $limit}] 20e-6 0.5e-12 32e-6] <= 0.1 %] \
        [::hand::check "droop, past" [::hand::droop_rate [expr {1.001 * $limit}] 20e-6 0.5e-12 32e-6] <= 0.1 %]
} -result {1 0}

test hand-3.6 {worst of a sweep range in both orders} -body {
    list [::hand::worst_in {0.5 0.6 0.7 0.8} {1 -5 3 9} 0.55 0.75] \
        [::hand::worst_in {0.5 0.6 0.7 0.8} {1 3 -5 9} 0.55 0.75]
} -result {5 5}

test hand-3.7 {an empty sweep range is an error} -body {
    ::hand::worst_in {0.5 0.6} {1 2} 0.62 0.65
} -returnCodes error -match glob -result {no sweep point*}

test hand-3.8 {a FAIL is counted} -body {
    ::hand::reset
    ::hand::check "inside" 0.2 >= 0.1 V
    ::hand::check "past" 0.099 >= 0.1 V
    ::hand::failures
} -result past

test hand-3.9 {a failing check listed as a miss is not counted} -body {
    ::hand::reset
    ::hand::check "inside" 0.2 >= 0.1 V
    ::hand::check "past, X at VSS" 0.099 >= 0.1 V
    ::hand::failures [::hand::listed_misses [file join $cases hand_pending_miss.txt]]
} -result {} -output {*} -match glob

test hand-3.10 {a listed miss that passes is counted} -body {
    ::hand::reset
    ::hand::check "inside" 0.2 >= 0.1 V
    ::hand::check "past, X at VSS" 0.101 >= 0.1 V
    ::hand::failures [::hand::listed_misses [file join $cases hand_pending_miss.txt]]
} -result {{past, X at VSS (listed as miss:handcheck:past_x_at_vss but passes)}} -output {*} -match glob

test hand-3.11 {a listed miss that names no check is counted} -body {
    ::hand::reset
    ::hand::check "inside" 0.2 >= 0.1 V
    ::hand::failures [::hand::listed_misses [file join $cases hand_pending_miss.txt]]
} -result {{miss:handcheck:past_x_at_vss names no check}} -output {*} -match glob

test hand-3.12 {a missing pending list is an error} -body {
    ::hand::listed_misses [file join $cases no_such_pending]
} -returnCodes error -match glob -result {no pending list*}

# Judge the node_voltage estimate and the round's droop

puts "hand.test: node_voltage and round droop bounds"

test hand-4.1 {node_voltage estimate just inside 10 mV passes and just past fails} -body {
    # 2.2 and 2.5 sigma of 1 mV each leave 5.3 mV for the systematic part
    list [::hand::check "node_voltage, inside" [::hand::node_budget 5.29e-3 1e-3 1e-3 2.2 2.5] <= 10e-3 mV 1e3] \
        [::hand::check "node_voltage, past" [::hand::node_budget 5.31e-3 1e-3 1e-3 2.2 2.5] <= 10e-3 mV 1e3]
} -result {1 0}

test hand-4.2 {a negative systematic step counts like a positive one} -body {
    ::hand::check "node_voltage, negative" [::hand::node_budget -5.31e-3 1e-3 1e-3 2.2 2.5] <= 10e-3 mV 1e3
} -result 0

test hand-4.3 {round droop just under 0.1 % passes and just over fails} -body {
    # a flat 80 pA leak times 10 uS over 20 us on 0.5 pF at 32 uA is exactly the limit
    set offsets {-0.8 -0.25 0.0 0.25 1.18}
    set verdicts {}
    foreach {label factor} {inside 0.999 past 1.001} {
        set leak [expr {$factor * 80e-12}]
        set charge [::hand::round_charge $offsets [lrepeat 5 $leak] 0.7 0.9 0.8 3e-6 160e-15 10e-9 34 20e-6]
        lappend verdicts [::hand::check "round droop, $label" [::hand::droop_rate [expr {10e-6 * $charge}] 1.0 0.5e-12 32e-6] <= 0.1 %]
    }
    set verdicts
} -result {1 0}

test hand-4.4 {a drift that reaches VDD adds the leakage there} -body {
    set offsets {-0.8 -0.25 0.0 0.25 1.18}
    set leaks {1e-12 1e-12 1e-12 1e-12 1e-7}
    set slow [::hand::round_charge $offsets $leaks 0.7 0.9 0.8 1e-6 160e-15 10e-9 1 10e-9]
    set fast [::hand::round_charge $offsets $leaks 0.7 0.9 0.8 100e-6 160e-15 10e-9 1 10e-9]
    # 100 uA into 160 fF covers the 1.08 V to VDD in 1.7 ns, leaving 8.3 ns at 100 nA
    list [expr {$slow < 1e-17}] [expr {abs($fast / 0.83e-15 - 1.0) < 0.05}] \
        [format %.2f [expr {[::hand::rail_time 100e-6 10e-9 160e-15 1.08] * 1e9}]]
} -result {1 1 8.27}

test hand-4.5 {leakage between two offsets follows a log scale} -body {
    format %.3g [::hand::leak_at {0.0 0.25 1.25} {1e-12 1e-12 1e-8} 0.75]
} -result 1e-10

# Read the limits from the specification

test hand-5.1 {the project's limits file gives droop, node_voltage, cal_spread and dnl} -body {
    ::hand::read_limits [file join signoff dac8.limits.toml]
    list $::hand::droop_limit [format %.3g $::hand::dv3_limit] $::hand::spread_limit $::hand::dnl_limit
} -result {0.1 0.01 0.25 0.5}

test hand-5.2 {a test file's rows are found whatever their order} -body {
    list [::hand::spec_limit [file join $cases hand_limits_good.toml] droop] \
        [::hand::spec_limit [file join $cases hand_limits_good.toml] cal_spread]
} -result {{0.1 %} {0.25 %}}

test hand-5.3 {a missing limits file stops the analysis} -body {
    ::hand::spec_limit [file join $cases hand_limits_absent.toml] droop
} -returnCodes error -match glob -result {no limits file *}

test hand-5.4 {a missing row stops the analysis} -body {
    ::hand::spec_limit [file join $cases hand_limits_missing.toml] droop
} -returnCodes error -match glob -result {no row droop in *}

test hand-5.5 {a max that is not a number stops the analysis} -body {
    ::hand::spec_limit [file join $cases hand_limits_garbled.toml] droop
} -returnCodes error -match glob -result {row droop in * has no numeric max}

test hand-5.6 {a row given twice stops the analysis} -body {
    ::hand::spec_limit [file join $cases hand_limits_twice.toml] droop
} -returnCodes error -match glob -result {row droop stands twice in *}

test hand-5.7 {a row in another unit stops the analysis} -body {
    ::hand::read_limits [file join $cases hand_limits_unit.toml]
} -returnCodes error -match glob -result {row node_voltage in * is in V, not mV}

test hand-5.8 {a limits file without the dnl row stops the analysis} -body {
    ::hand::read_limits [file join $cases hand_limits_good.toml]
} -returnCodes error -match glob -result {no row dnl in *}

# Compare the X sweep's copy with the block and read the sizes

puts "hand.test: block and sizes"

test hand-6.1 {the X sweep's copy of the reference matches the block's X leg at tt within 5 mV} -body {
    set x [dict get $block x_cal]
    set copy [::hand::at [dict get $reference h] [dict get $reference vds_cx] $x]
    puts [format "  X leg cascode Vds at X %.3f V: copy %.4f V, block %.4f V" $x $copy [dict get $block vds_cx]]
    expr {abs($copy - [dict get $block vds_cx]) < 5e-3}
} -result 1

test hand-6.2 {char.sp multiplies both S4 devices of X's load alike} -body {
    ::hand::x_load $xload tt
} -result 18.0

test hand-6.3 {unequal multipliers of X's load stop the analysis} -body {
    ::hand::x_load {xload_n 18.0 xload_p 1.0} tt
} -returnCodes error -match glob -result {char.sp at tt: X's S4 load has 18.0 nfets but 1.0 pfets}

test hand-6.4 {a list of names and counts is a size and is spelled out for ngspice} -body {
    list [::hand::counts {in 20 x 20 m3 2}] [string match "*.param pm_units_m3=2\n*" \
        [::hand::spice_params {i0 32e-6 pm_units {in 20 m3 2}}]]
} -result {1 1}

test hand-6.5 {a list with a count missing or not a number is not a size} -body {
    list [::hand::counts {in 20 x}] [::hand::counts {in twenty}] [::hand::counts {}]
} -result {0 0 0}

# Feed the new parsers bad input

puts "hand.test: block, X sweep and unit parsers"

test hand-7.1 {the block's values parse} -body {
    dict get [::hand::parse_values [file join $cases hand_block_good.out] [::hand::block_values]] vds_m4
} -result 0.81199002

test hand-7.2 {a missing block value stops the parser} -body {
    ::hand::parse_values [file join $cases hand_block_missing.out] [::hand::block_values]
} -returnCodes error -match glob -result {*no value for vdsat_p6}

test hand-7.3 {a garbled block value stops the parser} -body {
    ::hand::parse_values [file join $cases hand_block_garbled.out] [::hand::block_values]
} -returnCodes error -match glob -result {*garbled value for vds_m4: 8.1199002e-0l}

test hand-7.4 {a missing block output stops the parser} -body {
    ::hand::parse_values [file join $cases hand_block_absent.out] [::hand::block_values]
} -returnCodes error -match glob -result {couldn't open*}

test hand-7.5 {a good X sweep parses} -body {
    set table [::hand::parse_table [file join $cases hand_xsweep_good.dat] $::hand::reference_columns]
    list [llength [dict get $table h]] [lindex [dict get $table vds_cx] end]
} -result {12 0.05}

test hand-7.6 {an X sweep without a column stops the parser} -body {
    ::hand::parse_table [file join $cases hand_xsweep_missing.dat] $::hand::reference_columns
} -returnCodes error -match glob -result {*no column vdsat_cx}

test hand-7.7 {a garbled X sweep value stops the parser} -body {
    ::hand::parse_table [file join $cases hand_xsweep_garbled.dat] $::hand::reference_columns
} -returnCodes error -match glob -result {*garbled value 3.2O00000e-01*}

test hand-7.8 {too few unit copies stop the parser} -body {
    list [catch {::hand::parse_matching [file join $cases hand_mm_units_short.out] {v\.xu[0-9]+\.vpu#branch} 100} vpu] \
        [catch {::hand::parse_matching [file join $cases hand_mm_units_short.out] {v\.xu[0-9]+\.vdu#branch} 100} vdu] \
        [string match {*3 values match*100 expected} $vpu] [string match {*2 values match*100 expected} $vdu]
} -result {1 1 1 1}

test hand-7.9 {a corner output without X's load multipliers stops the parser} -body {
    ::hand::parse_values [file join $cases hand_values_good.out] $::hand::xload_names
} -returnCodes error -match glob -result {*no value for xload_n}

# Judge the bias, the reference, the split and the loads

puts "hand.test: bias, reference, split and load bounds"

test hand-8.1 {least margin in both orders} -body {
    list [::hand::least_margin {XC6 0.012 XPX 0.175 XCX 0.534}] [::hand::least_margin {XCX 0.534 XPX 0.175 XC6 0.012}]
} -result {{XC6 0.012} {XC6 0.012}}

test hand-8.2 {a pfet margin just past 0.1 V fails and just inside passes} -body {
    # pfets report Vds and Vdsat with either sign
    list [::hand::check "bias, inside" [lindex [::hand::least_margin [list XP6 [::hand::saturation_margin -0.3 -0.1999] \
        XC6 [::hand::saturation_margin 0.5 0.2]]] 1] >= 0.1 V] \
        [::hand::check "bias, past" [lindex [::hand::least_margin [list XP6 [::hand::saturation_margin -0.3 -0.2001] \
        XC6 [::hand::saturation_margin 0.5 0.2]]] 1] >= 0.1 V]
} -result {1 0}

test hand-8.3 {an empty or odd margin list is an error} -body {
    list [catch {::hand::least_margin {}}] [catch {::hand::least_margin {XC6}}] [catch {::hand::least_margin {XC6 nan}}]
} -result {1 1 1}

test hand-8.4 {node 3 headroom takes the lowest drain in both orders and moves with VREF} -body {
    list [format %.4f [::hand::node3_headroom {0.43 0.41 0.42} 0.44 0.45 0.28]] \
        [format %.4f [::hand::node3_headroom {0.42 0.43 0.41} 0.44 0.45 0.28]]
} -result {0.1200 0.1200}

test hand-8.5 {node 3 headroom just past 0.1 V fails} -body {
    list [::hand::check "headroom, inside" [::hand::node3_headroom {0.43 0.4101} 0.44 0.45 0.30] >= 0.1 V] \
        [::hand::check "headroom, past" [::hand::node3_headroom {0.43 0.4099} 0.44 0.45 0.30] >= 0.1 V]
} -result {1 0}

test hand-8.6 {the reference's room is where the lesser of cascode and mirror meets the margin, in both orders} -body {
    set xs {0.8 0.9 1.0 1.1 1.2}
    list [format %.3f [::hand::reference_room $xs {0.4 0.3 0.2 0.1 0.0} {0.3 0.3 0.3 0.3 0.3} 0.1]] \
        [format %.3f [::hand::reference_room $xs {0.3 0.3 0.3 0.3 0.3} {0.4 0.3 0.2 0.1 0.0} 0.1]]
} -result {1.100 1.100}

test hand-8.7 {cells' H just past the reference's room fails} -body {
    set room [::hand::reference_room {0.8 0.9 1.0 1.1 1.2} {0.4 0.3 0.2 0.1 0.0} {0.3 0.3 0.3 0.3 0.3} 0.1]
    list [::hand::check "room, inside" 1.0999 <= $room V] [::hand::check "room, past" 1.1001 <= $room V]
} -result {1 0}

test hand-8.8 {a reference short of room at the sweep's start has the start as its room, one never short the end} -body {
    list [::hand::reference_room {0.4 0.5 0.6} {0.05 0.04 0.03} {0.3 0.3 0.3} 0.1] \
        [::hand::reference_room {0.4 0.5 0.6} {0.5 0.4 0.3} {0.3 0.3 0.3} 0.1]
} -result {0.4 0.6}

test hand-8.9 {the reference's drop over the cells' H just past 0.05 % of I0 fails} -body {
    # 17 mV sigma over 0.2 V at 32 uA: a drop of 0.05 * 0.2 * 32e-6 / (100 * 0.017) A is the limit
    set limit [expr {0.05 * 0.2 * 32e-6 / (100 * 0.017)}]
    set xs {0.7 0.8 0.9 1.0}
    set verdicts {}
    foreach {label factor} {inside 0.999 past 1.001} {
        set drop [expr {$factor * $limit}]
        set currents [list 31e-6 [expr {31e-6 - $drop / 2}] [expr {31e-6 - $drop}] [expr {31e-6 - 1.5 * $drop}]]
        set measured [::hand::reference_drop $xs $currents 0.7 0.9]
        lappend verdicts [::hand::check "reference, $label" [::hand::added_spread 0.017 $measured 0.2 32e-6] <= 0.05 %]
    }
    set verdicts
} -result {1 0}

test hand-8.10 {carry DNL from the legs and the dumped unit just past 0.5 LSB fails} -body {
    # 4 sigma of hypot(15 e, 1 %) is 0.5 LSB at this unit sigma for 20-unit legs
    set unit [expr {sqrt(0.125 ** 2 - 0.01 ** 2) / (15 * sqrt(2.0 / 20))}]
    list [::hand::check "carry, inside" [expr {4 * [::hand::carry_sigma [expr {0.999 * $unit}] 20 16 0.01]}] <= 0.5 LSB] \
        [::hand::check "carry, past" [expr {4 * [::hand::carry_sigma [expr {1.001 * $unit}] 20 16 0.01]}] <= 0.5 LSB]
} -result {1 0}

test hand-8.11 {the step 7 to 8 just past 0.5 LSB fails} -body {
    set unit [expr {0.5 / (4 * sqrt(15))}]
    list [::hand::check "step, inside" [expr {4 * [::hand::step_sigma [expr {0.999 * $unit}] 15]}] <= 0.5 LSB] \
        [::hand::check "step, past" [expr {4 * [::hand::step_sigma [expr {1.001 * $unit}] 15]}] <= 0.5 LSB]
} -result {1 0}

test hand-8.12 {LSB node 3 estimate just past 10 mV fails} -body {
    # 2.2 sigma of 0.6 mV and 2.5 sigma of 0.6 mV leave 7.18 mV for the systematic step
    list [::hand::check "LSB node_voltage, inside" [::hand::node_budget -7.17e-3 0.6e-3 0.6e-3 2.2 2.5] <= 10e-3 mV 1e3] \
        [::hand::check "LSB node_voltage, past" [::hand::node_budget 7.19e-3 0.6e-3 0.6e-3 2.2 2.5] <= 10e-3 mV 1e3]
} -result {1 0}

test hand-8.13 {M4 and the least divider unit at full scale just past 0.1 V fail, the unit in both orders} -body {
    set inside [list XU3 [::hand::saturation_margin 0.3101 0.21] XU0 [::hand::saturation_margin 0.5 0.21]]
    set past [list XU0 [::hand::saturation_margin 0.5 0.21] XU3 [::hand::saturation_margin 0.3099 0.21]]
    list [::hand::check "M4, inside" [::hand::saturation_margin 0.3501 0.25] >= 0.1 V] \
        [::hand::check "M4, past" [::hand::saturation_margin 0.3499 0.25] >= 0.1 V] \
        [::hand::check "units, inside" [lindex [::hand::least_margin $inside] 1] >= 0.1 V] \
        [::hand::check "units, past" [lindex [::hand::least_margin $past] 1] >= 0.1 V] \
        [lindex [::hand::least_margin $past] 0]
} -result {1 0 1 0 XU3}

test hand-8.14 {the LSB sources' systematic step is the largest magnitude, in both orders} -body {
    list [::hand::worst_magnitude {0.3e-3 -1.0e-3 0.9e-3}] [::hand::worst_magnitude {-1.0e-3 0.9e-3 0.3e-3}] \
        [catch {::hand::worst_magnitude {}}]
} -result {0.001 0.001 1}

# Take the signed droop at the ends of the trim range

puts "hand.test: signed droop at the ends of the trim range"

test hand-9.1 {a worked case: 8 pA into H gives a positive droop of 0.0125 % at 0.4 pF and ten times that at 0.04 pF} -body {
    # 8 pA over 20 us lifts 0.4 pF by 0.4 mV, 4 nA through 10 uS, 0.0125 % of 32 uA
    set table [dict create h {0.6 0.7 0.8 0.9 1.0} gm_m1 [lrepeat 5 10e-6] \
        leak_xdown [lrepeat 5 -8e-12] leak_xh [lrepeat 5 -8e-12] leak_xup [lrepeat 5 -8e-12]]
    set droops {}
    foreach cap {0.4e-12 0.04e-12} {
        lassign [::hand::end_droop $table 0.85 0.75 20e-6 $cap 32e-6] droop gm leak
        lappend droops [format %+.4f $droop]
    }
    list {*}$droops [format %.3g $gm] [format %.3g $leak]
} -result {+0.0125 +0.1250 1e-05 -8e-12}

test hand-9.2 {the leak is interpolated in X offset at the cell's H, offsets of unequal size either way} -body {
    # leak_xh -8 pA, leak_xdown -20 pA/V times H, leak_xup +20 pA/V times H, gm1 10 uS/V times H
    set table [::hand::parse_table [file join $cases hand_leak_good.dat] $::hand::sweep_columns]
    set below [::hand::leak_between $table 0.875 -0.1]
    set above [::hand::leak_between $table 0.625 0.15]
    lassign [::hand::end_droop $table 0.875 0.775 20e-6 0.4e-12 32e-6] top
    lassign [::hand::end_droop $table 0.625 0.775 20e-6 0.4e-12 32e-6] bottom
    list [format %.3f [expr {$below * 1e12}]] [format %.3f [expr {$above * 1e12}]] \
        [format %+.5f $top] [format %+.5f $bottom]
} -result {-11.800 4.300 +0.01613 -0.00420}

test hand-9.3 {an X offset beyond the swept 0.25 V is an error} -body {
    set table [::hand::parse_table [file join $cases hand_leak_good.dat] $::hand::sweep_columns]
    ::hand::leak_between $table 0.9 -0.26
} -returnCodes error -match glob -result {X offset -0.260 V from H is beyond the swept 0.25 V}

test hand-9.4 {a sweep without leak_xdown stops the parser and the droop} -body {
    set file [file join $cases hand_leak_missing.dat]
    set parser [catch {::hand::parse_table $file $::hand::sweep_columns} message]
    set columns [lsearch -all -inline -not -exact $::hand::sweep_columns leak_xdown]
    set droop [catch {::hand::end_droop [::hand::parse_table $file $columns] 0.875 0.775 20e-6 0.4e-12 32e-6} reason]
    list $parser [string match {*no column leak_xdown} $message] $droop $reason
} -result {1 1 1 {sweep has no column leak_xdown}}

test hand-9.5 {a garbled leak_xup value stops the parser and the droop} -body {
    set parser [catch {::hand::parse_table [file join $cases hand_leak_garbled.dat] $::hand::sweep_columns} message]
    set table [::hand::parse_table [file join $cases hand_leak_good.dat] $::hand::sweep_columns]
    dict set table leak_xup [lreplace [dict get $table leak_xup] 6 6 1.7O00000e-11]
    set droop [catch {::hand::end_droop $table 0.625 0.775 20e-6 0.4e-12 32e-6} reason]
    list $parser [string match {*garbled value 1.7O00000e-11 in column leak_xup} $message] $droop $reason
} -result {1 1 1 {sweep column leak_xup has a garbled value: 1.7O00000e-11}}

# Take the INL that gradients leave through the switching orders

puts "hand.test: switching order"

proc order_figures {order rows cols} {
    set inl [::hand::order_inl $order $rows $cols]
    return [lmap name {x y direction bowl} { format %.4f [dict get $inl $name] }]
}

test hand-10.1 {a worked 2 x 2 case in both orders} -body {
    # Tiles sit at x, y = +-0.5 and all at r2 = 0.5, so the bowl is zero.
    # Centroid {0 0} {1 1} {0 1} {1 0}: sums (-0.5,-0.5) (0,0) (0.5,-0.5) (0,0),
    # worst |Sx| 0.5, |Sy| 0.5, |S| 0.7071, times 16 * 0.01: 0.08, 0.08, 0.1131 LSB,
    # bound 0.1132. Linear {0 0} {0 1} {1 0} {1 1}: sums (-0.5,-0.5) (0,-1)
    # (-0.5,-0.5) (0,0), worst 0.5, 1 and 1: 0.08, 0.16, 0.16 LSB.
    set centroid [::suwik::switching_order centroid 2 2]
    set linear [::suwik::switching_order linear 2 2]
    list $centroid [order_figures $centroid 2 2] \
        [::hand::round_up [dict get [::hand::order_inl $centroid 2 2] direction] 4] \
        $linear [order_figures $linear 2 2]
} -result {{{0 0} {1 1} {0 1} {1 0}} {0.0800 0.0800 0.1131 0.0000} 0.1132 {{0 0} {0 1} {1 0} {1 1}} {0.0800 0.1600 0.1600 0.0000}}

test hand-10.2 {a worked 2 x 3 bowl} -body {
    # Centre at x 1, y 0.5; r2 is 1.25 in the outer columns and 0.25 in the
    # middle, mean 11/12, so q is +1/3 and -2/3. Row by row the bowl sums to
    # 1/3 -1/3 0 1/3 -1/3 0, worst 1/3, 0.0533 LSB. Middle column first,
    # {0 1} {1 1} {0 0} {1 2} {0 2} {1 0}, it sums to -2/3 -4/3 -1 -2/3 -1/3 0,
    # worst 4/3, 0.2133 LSB. The furthest tile is hypot(1, 0.5) = 1.118 pitch
    # out and 2/3 below the mean square: 1.118 % and 0.667 % of I0.
    set linear {{0 0} {0 1} {0 2} {1 0} {1 1} {1 2}}
    set middle {{0 1} {1 1} {0 0} {1 2} {0 2} {1 0}}
    list [lindex [order_figures $linear 2 3] 3] [lindex [order_figures $middle 2 3] 3] \
        [lmap value [::hand::tile_extremes [::hand::order_positions $middle 2 3]] { format %.3f $value }]
} -result {0.0533 0.2133 {1.118 0.667}}

test hand-10.3 {the worst sum is found first or last in the order} -body {
    # one row, x = -1.5 -0.5 0.5 1.5: sums -1.5 0 -0.5 0 and -0.5 0 -1.5 0
    list [order_figures {{0 0} {0 3} {0 1} {0 2}} 1 4] [order_figures {{0 1} {0 2} {0 0} {0 3}} 1 4]
} -result {{0.2400 0.0000 0.2400 0.3200} {0.2400 0.0000 0.2400 0.3200}}

test hand-10.4 {the worst direction is taken at one n, not from the worst x and y apart} -body {
    # sums (-0.5,-0.5) (0,-1) (0.5,-0.5) (0,0): |S| is at most 1, not hypot(0.5, 1)
    order_figures {{0 0} {0 1} {1 1} {1 0}} 2 2
} -result {0.0800 0.1600 0.1600 0.0000}

test hand-10.5 {the 4 x 4 orders and the bound} -body {
    set centroid [::suwik::switching_order centroid 4 4]
    list [order_figures $centroid 4 4] [order_figures [::suwik::switching_order linear 4 4] 4 4] \
        [::hand::round_up [dict get [::hand::order_inl $centroid 4 4] direction] 4]
} -result {{0.1600 0.2400 0.2530 0.3200} {0.3200 1.2800 1.2800 0.6400} 0.2530}

test hand-10.6 {the bound is rounded up, a figure on the grid a step up} -body {
    list [::hand::round_up 0.2529822 4] [::hand::round_up [expr {0.16 * sqrt(2.5)}] 4] \
        [::hand::round_up 0.25 4] [::hand::round_up 0.25000001 4] [catch {::hand::round_up 0.25O 4}]
} -result {0.2530 0.2530 0.2501 0.2501 1}

test hand-10.7 {the centroid order just past the bound fails, the linear order at the bound fails} -body {
    list [::hand::check "centroid, inside" 0.2530 <= 0.2530 LSB 1.0 %.6f] \
        [::hand::check "centroid, past" 0.25301 <= 0.2530 LSB 1.0 %.6f] \
        [::hand::check "linear, at the bound" 0.2530 > 0.2530 LSB 1.0 %.6f] \
        [::hand::check "linear, past" 0.25301 > 0.2530 LSB 1.0 %.6f]
} -result {1 0 0 1}

test hand-10.8 {an empty, short, long or repeated order is an error} -body {
    lmap order {
        {}
        {{0 0} {1 1} {0 1}}
        {{0 0} {1 1} {0 1} {1 0} {1 1}}
        {{0 0} {1 1} {0 0} {1 0}}
    } {
        catch {::hand::order_inl $order 2 2} message
        set message
    }
} -result {{order: no tiles} {order: 3 tiles, 2 x 2 = 4 expected} {order: 5 tiles, 2 x 2 = 4 expected} {order: tile "0 0" stands twice}}

test hand-10.9 {a garbled tile or array size is an error} -body {
    set messages [lmap order {
        {{0 0} {1 1} {0 2} {1 0}}
        {{0 0} {1 1} {0 x} {1 0}}
        {{0 0} {1 1 0} {0 1} {1 0}}
        {{0 0} {1 1} {0 0x1} {1 0}}
        {{0 0} {1 1} {0 -1} {1 0}}
    } {
        catch {::hand::order_inl $order 2 2} message
        set message
    }]
    catch {::hand::order_inl {{0 0} {1 1} {0 1} {1 0}} 2.0 2} rows
    catch {::hand::order_inl {} 0 2} zero
    list {*}$messages $rows $zero
} -result {{order: tile "0 2" is outside the 2 x 2 array} {order: tile "0 x" is not a row and a column} {order: tile "1 1 0" is not a row and a column} {order: tile "0 0x1" is not a row and a column} {order: tile "0 -1" is not a row and a column} {order: rows "2.0" is not a whole count} {order: rows "0" is not a whole count}}

test hand-10.10 {the section prints the bound line and passes both checks} -setup {
    set saved [expr {[info exists ::hand::params] ? $::hand::params : {}}]
} -body {
    ::hand::reset
    set ::hand::params [::hand::read_params [file join design params.tcl]]
    ::hand::section_order
    list [lsearch -inline -all $::hand::lines {order_*}] [::hand::failures] [llength $::hand::checks]
} -cleanup {
    set ::hand::params $saved
} -result {{{order_centroid_lsb = 0.252982} {order_linear_lsb = 1.280000} {order_bound_lsb = 0.2530}} {} 2} -output {*} -match glob

test hand-10.11 {sizes without the array's rows stop the section} -setup {
    set saved [expr {[info exists ::hand::params] ? $::hand::params : {}}]
} -body {
    set ::hand::params [dict remove [::hand::read_params [file join design params.tcl]] msb_rows]
    ::hand::section_order
} -cleanup {
    set ::hand::params $saved
} -returnCodes error -result {params: no msb_rows for the switching order}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed ? 1 : 0}]
