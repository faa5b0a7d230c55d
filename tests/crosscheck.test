# cross-check tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crosscheck.tcl]
set cases [file join $root tests cases]

# run one comparison on two case files, quietly
proc check {kind first second} {
    set first [file join $::cases $first]
    set second [file join $::cases $second]
    if {[catch {::crosscheck::$kind $first $second} result]} {
        return [list error $result]
    }
    return $result
}

# calcycle against matched

test calcycle-1.1 {equal currents pass} -body {
    check calcycle crosscheck_calcycle_good.out crosscheck_matched_good.out
} -result 1 -output {*PASS*} -match glob

test calcycle-1.2 {just past 0.004 % above the matched current fails} -body {
    check calcycle crosscheck_calcycle_past.out crosscheck_matched_base.out
} -result 0 -output {FAIL*PASS*} -match glob

test calcycle-1.3 {just inside 0.004 % above passes} -body {
    check calcycle crosscheck_calcycle_inside.out crosscheck_matched_base.out
} -result 1 -output {*PASS*} -match glob

test calcycle-1.4 {just past 0.004 % below the matched current fails} -body {
    check calcycle crosscheck_calcycle_below.out crosscheck_matched_base.out
} -result 0 -output {FAIL*PASS*} -match glob

test calcycle-1.5 {just inside 0.004 % below passes} -body {
    check calcycle crosscheck_calcycle_inside_below.out crosscheck_matched_base.out
} -result 1 -output {*PASS*} -match glob

test calcycle-1.6 {a level step just past 0.05 LSB fails} -body {
    check calcycle crosscheck_calcycle_step_past.out crosscheck_matched_good.out
} -result 0 -output {PASS*FAIL*} -match glob

test calcycle-1.7 {a level step just inside 0.05 LSB passes} -body {
    check calcycle crosscheck_calcycle_step_inside.out crosscheck_matched_good.out
} -result 1 -output {PASS*PASS*} -match glob

test calcycle-2.1 {a missing log fails} -body {
    check calcycle no_such_file.out crosscheck_matched_good.out
} -result {error *missing file*} -match glob

test calcycle-3.1 {a calcycle log with an ngspice error fails} -body {
    check calcycle crosscheck_calcycle_error.out crosscheck_matched_good.out
} -result {error *the run reported an error: Error: RHS*} -match glob

test calcycle-2.2 {a log without the cell's current fails} -body {
    check calcycle crosscheck_calcycle_missing.out crosscheck_matched_good.out
} -result {error *no current_spare_ua*} -match glob

test calcycle-2.3 {two lines of the current fail} -body {
    check calcycle crosscheck_calcycle_twice.out crosscheck_matched_good.out
} -result {error *2 lines of current_spare_ua*} -match glob

test calcycle-2.4 {a garbled number fails} -body {
    check calcycle crosscheck_calcycle_garbled.out crosscheck_matched_good.out
} -result {error *not a finite number*} -match glob

test calcycle-2.5 {nan fails} -body {
    check calcycle crosscheck_calcycle_nan.out crosscheck_matched_good.out
} -result {error *not a finite number*} -match glob

test calcycle-2.6 {a matched log without I0 fails} -body {
    check calcycle crosscheck_calcycle_good.out crosscheck_matched_no_i0.out
} -result {error *no matched i0 record*} -match glob

test calcycle-2.7 {a zero I0 fails} -body {
    check calcycle crosscheck_calcycle_good.out crosscheck_matched_zero_i0.out
} -result {error *not positive*} -match glob

test calcycle-2.8 {a matched log without the cell fails} -body {
    check calcycle crosscheck_calcycle_good.out crosscheck_matched_no_cell.out
} -result {error *no matched msb cal 15 record*} -match glob

test calcycle-2.9 {a calcycle log without the level step fails} -body {
    check calcycle crosscheck_calcycle_no_step.out crosscheck_matched_good.out
} -result {error *no edge_step_lsb*} -match glob

# droop bench against the hand figures

test droop-1.1 {figures within a factor of 2 and of like sign pass} -body {
    check droop crosscheck_droop_good.out crosscheck_hand_good.txt
} -result 1 -output {*PASS*top*PASS*bottom*} -match glob

test droop-1.2 {the top just past twice the hand figure fails} -body {
    check droop crosscheck_droop_past_high.out crosscheck_hand_good.txt
} -result 0 -output {FAIL*top*PASS*bottom*} -match glob

test droop-1.3 {the top just under twice the hand figure passes} -body {
    check droop crosscheck_droop_inside_high.out crosscheck_hand_good.txt
} -result 1

test droop-1.4 {the bottom just under half the hand figure fails} -body {
    check droop crosscheck_droop_past_low.out crosscheck_hand_good.txt
} -result 0 -output {PASS*top*FAIL*bottom*} -match glob

test droop-1.5 {the bottom just over half the hand figure passes} -body {
    check droop crosscheck_droop_inside_low.out crosscheck_hand_good.txt
} -result 1

test droop-1.6 {a droop of the wrong sign at the top fails} -body {
    check droop crosscheck_droop_sign.out crosscheck_hand_good.txt
} -result 0 -output {FAIL*top*PASS*bottom*} -match glob

test droop-1.7 {a droop of the wrong sign at the bottom fails} -body {
    check droop crosscheck_droop_bottom_bad.out crosscheck_hand_good.txt
} -result 0 -output {PASS*top*FAIL*bottom*} -match glob

test droop-2.1 {a bench log without one end fails} -body {
    check droop crosscheck_droop_missing.out crosscheck_hand_good.txt
} -result {error *no droop_low_pct*} -match glob -output {*}

test droop-3.1 {a droop log with an ngspice error fails} -body {
    check droop crosscheck_droop_error.out crosscheck_hand_good.txt
} -result {error *the run reported an error: Error: no such vector*} -match glob

test droop-2.2 {a hand report without one end fails} -body {
    check droop crosscheck_droop_good.out crosscheck_hand_missing.txt
} -result {error *no droop_end bottom Ch line*} -match glob -output {*}

test droop-2.3 {a zero hand figure fails} -body {
    check droop crosscheck_droop_good.out crosscheck_hand_zero.txt
} -result {error *zero*} -match glob

test droop-2.4 {a garbled hand figure fails} -body {
    check droop crosscheck_droop_good.out crosscheck_hand_garbled.txt
} -result {error *not a finite number*} -match glob

test droop-2.5 {a missing hand report fails} -body {
    check droop crosscheck_droop_good.out no_such_report.txt
} -result {error *missing file*} -match glob

# command line

test main-1.1 {a wrong kind is refused} -body {
    ::crosscheck::main {nokind a b}
} -result 2 -errorOutput {use:*} -match glob

test main-1.2 {a failed read exits 1 with a FAIL line} -body {
    ::crosscheck::main [list calcycle [file join $cases no_such_file.out] [file join $cases crosscheck_matched_good.out]]
} -result 1 -output {*FAIL  crosscheck calcycle: missing file*} -match glob

test main-1.3 {a missing calcycle run folder exits 1 naming its log} -body {
    ::crosscheck::main [list calcycle [file join $cases no_such_run tt run.log] [file join $cases crosscheck_matched_good.out]]
} -result 1 -output "*FAIL  crosscheck calcycle: missing file [file join $cases no_such_run tt run.log]\n" -match glob

test main-1.4 {a missing matched log exits 1 naming it} -body {
    ::crosscheck::main [list calcycle [file join $cases crosscheck_calcycle_good.out] [file join $cases no_such_run tt run.log]]
} -result 1 -output "*FAIL  crosscheck calcycle: missing file [file join $cases no_such_run tt run.log]\n" -match glob

test main-1.5 {a missing droop run folder exits 1 naming its log} -body {
    ::crosscheck::main [list droop [file join $cases no_such_run ff_temp_125.0 run.log] [file join $cases crosscheck_hand_good.txt]]
} -result 1 -output "*FAIL  crosscheck droop: missing file [file join $cases no_such_run ff_temp_125.0 run.log]\n" -match glob

test main-1.6 {a droop log that is a folder exits 1} -body {
    ::crosscheck::main [list droop $cases [file join $cases crosscheck_hand_good.txt]]
} -result 1 -output "*FAIL  crosscheck droop: missing file $cases\n" -match glob

test main-1.7 {good logs exit 0} -body {
    ::crosscheck::main [list droop [file join $cases crosscheck_droop_good.out] [file join $cases crosscheck_hand_good.txt]]
} -result 0 -output {*PASS*top*PASS*bottom*} -match glob

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed ? 1 : 0}]
