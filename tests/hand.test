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

test hand-5.1 {the project's limits file gives droop, node_voltage and cal_spread} -body {
    ::hand::read_limits [file join signoff dac8.limits.toml]
    list $::hand::droop_limit [format %.3g $::hand::dv3_limit] $::hand::spread_limit
} -result {0.1 0.01 0.25}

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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed ? 1 : 0}]
