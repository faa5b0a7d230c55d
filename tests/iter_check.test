# iteration check tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts iter_check.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build iter_check_test]

# run the check as a command and return its exit status and last line
proc check {args} {
    set pipe [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set ::output $output
    return "$status: [lindex [split $output \n] end]"
}

# name one case file
proc case {name} {
    return [file join $::cases $name]
}

# find the line that an earlier check printed for one run
proc line {name} {
    foreach line [split $::output \n] {
        if {[lindex $line 0] eq $name} {
            return [regsub -all {\s+} $line " "]
        }
    }
    return "no line for $name"
}

# lay out runs as signoff does, one run.log in a folder each
proc runs {folder args} {
    set folder [file join $::scratch $folder]
    file delete -force $folder
    file mkdir $folder
    foreach {run source} $args {
        file mkdir [file join $folder $run]
        if {$source ne ""} {
            file copy [case $source] [file join $folder $run run.log]
        }
    }
    return $folder
}

# limit

test limit-1.1 {a run of exactly 1000 passes} -body {
    list [check [case iter_1000.out]] [line iter_1000]
} -result {{0: iterations: PASS worst 1000 in iter_1000, 1 run at most 1000} {iter_1000 1000}}

test limit-1.2 {a run of 1001 fails} -body {
    list [check [case iter_1001.out]] [line iter_1001]
} -result {{1: iterations: FAIL 1 of 1 run over the limit 1000, worst 1001 in iter_1001} {iter_1001 1001 over 1000}}

test limit-1.3 {a run just past a given limit fails} -body {
    check -limit 639 [case iter_low.out]
} -result {1: iterations: FAIL 1 of 1 run over the limit 639, worst 640 in iter_low}

test limit-1.4 {a run at a given limit passes} -body {
    check -limit 640 [case iter_low.out]
} -result {0: iterations: PASS worst 640 in iter_low, 1 run at most 640}

# worst run

test worst-1.1 {the worst run is found when it comes first} -body {
    check [case iter_high.out] [case iter_mid.out] [case iter_low.out]
} -result {0: iterations: PASS worst 980 in iter_high, 3 runs at most 1000}

test worst-1.2 {the worst run is found when it comes last} -body {
    check [case iter_low.out] [case iter_mid.out] [case iter_high.out]
} -result {0: iterations: PASS worst 980 in iter_high, 3 runs at most 1000}

test worst-1.3 {one run over the limit among passing runs fails} -body {
    list [check [case iter_1000.out] [case iter_1001.out] [case iter_low.out]] \
        [line iter_1000] [line iter_1001] [line iter_low]
} -result {{1: iterations: FAIL 1 of 3 runs over the limit 1000, worst 1001 in iter_1001} {iter_1000 1000} {iter_1001 1001 over 1000} {iter_low 640}}

test worst-1.4 {the worst run's analyses come from the cumulative counts} -body {
    check [case iter_low.out] [case iter_high.out] [case iter_mid.out]
    lindex [split $::output \n] end-1
} -result {iterations: iter_high by analysis: closedloops 512, slotedge 188, operating 280}

test worst-1.5 {a missing analysis marker is named and does not fail} -body {
    list [check [case iter_no_slotedge.out]] [lindex [split $::output \n] end-1]
} -result {{0: iterations: PASS worst 900 in iter_no_slotedge, 1 run at most 1000} {iterations: iter_no_slotedge by analysis: closedloops 480, slotedge and operating 390, after operating 30 (no slotedge marker)}}

# unreadable logs

test read-2.1 {a log without the total marker fails} -body {
    check [case iter_no_total.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_no_total: no "matched count total" marker}

test read-2.2 {a total marker without a count fails} -body {
    check [case iter_no_count.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_no_count: no "Total iterations" count after the total marker}

test read-2.3 {a total marker whose count follows the next marker fails} -body {
    check [case iter_next_marker.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_next_marker: no "Total iterations" count after the total marker}

test read-2.4 {a garbled count fails} -body {
    check [case iter_garbled.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_garbled: count "9x1" after the total marker is not a whole number}

test read-2.5 {two total markers fail} -body {
    check [case iter_twice.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_twice: 2 "matched count total" markers, one expected}

test read-2.6 {a count of zero fails} -body {
    check [case iter_zero.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_zero: a count of 0 after the total marker, so the run did not run}

test read-2.7 {a missing log fails} -body {
    check [case iter_no_such_run.out]
} -result {1: iterations: FAIL 1 of 1 run unread, first iter_no_such_run: missing file *iter_no_such_run.out} -match glob

test read-2.8 {an unread log fails beside passing runs} -body {
    list [check [case iter_low.out] [case iter_garbled.out] [case iter_mid.out]] [line iter_garbled]
} -result {{1: iterations: FAIL 1 of 3 runs unread, first iter_garbled: count "9x1" after the total marker is not a whole number} {iter_garbled FAIL count "9x1" after the total marker is not a whole number}}

# run folders

test runs-1.1 {every run folder is read and named} -body {
    set folder [runs matched ff_sample_2 iter_low.out ss_sample_17 iter_high.out tt_sample_1 iter_mid.out]
    list [check -runs $folder] [line ff_sample_2] [line ss_sample_17] [line tt_sample_1]
} -result {{0: iterations: PASS worst 980 in ss_sample_17, 3 runs at most 1000} {ff_sample_2 640} {ss_sample_17 980} {tt_sample_1 870}}

test runs-1.2 {a run over the limit in a folder fails} -body {
    check -runs [runs matched tt_sample_1 iter_1000.out tt_sample_2 iter_1001.out]
} -result {1: iterations: FAIL 1 of 2 runs over the limit 1000, worst 1001 in tt_sample_2}

test runs-1.3 {an empty folder fails} -body {
    check -runs [runs empty]
} -result {1: iterations: FAIL no run folder under *empty} -match glob

test runs-1.4 {a run folder without its log fails} -body {
    check -runs [runs matched tt_sample_1 iter_1000.out tt_sample_2 ""]
} -result {1: iterations: FAIL 1 of 2 runs unread, first tt_sample_2: missing file *tt_sample_2/run.log} -match glob

test runs-1.5 {a missing folder fails} -body {
    check -runs [file join $scratch no_such_bench]
} -result {1: iterations: FAIL missing folder *no_such_bench} -match glob

# listed miss

test miss-1.1 {a run over the limit within the listed worst is a miss} -body {
    check -pending [case iter_pending_1001.txt] [case iter_1001.out]
} -result {0: iterations: MISS 1 of 1 run over the limit 1000, worst 1001 in iter_1001, listed as miss:budget:matched_iterations at worst 1001}

test miss-1.2 {a run just past the listed worst fails} -body {
    check -pending [case iter_pending_1000.txt] -limit 999 [case iter_1000.out] [case iter_1001.out]
} -result {1: iterations: FAIL 2 of 2 runs over the limit 999, worst 1001 in iter_1001, past the worst 1000 that miss:budget:matched_iterations lists}

test miss-1.3 {the listed worst is read when the worst run comes first or last} -body {
    list [check -pending [case iter_pending_1000.txt] -limit 900 [case iter_high.out] [case iter_1000.out] [case iter_low.out]] \
        [check -pending [case iter_pending_1000.txt] -limit 900 [case iter_low.out] [case iter_high.out] [case iter_1000.out]]
} -result {{0: iterations: MISS 2 of 3 runs over the limit 900, worst 1000 in iter_1000, listed as miss:budget:matched_iterations at worst 1000} {0: iterations: MISS 2 of 3 runs over the limit 900, worst 1000 in iter_1000, listed as miss:budget:matched_iterations at worst 1000}}

test miss-1.4 {a listed miss whose runs all pass must go} -body {
    check -pending [case iter_pending_1001.txt] [case iter_1000.out]
} -result {1: iterations: FAIL every run within the limit 1000, so miss:budget:matched_iterations must go}

test miss-1.5 {an unread run fails even with the miss listed} -body {
    check -pending [case iter_pending_1001.txt] [case iter_1001.out] [case iter_garbled.out]
} -result {1: iterations: FAIL 1 of 2 runs unread, first iter_garbled: *} -match glob

test miss-1.6 {a miss row without its worst figure fails} -body {
    check -pending [case iter_pending_nofigure.txt] [case iter_1001.out]
} -result {1: iterations: FAIL row miss:budget:matched_iterations in * gives no "worst N iterations"} -match glob

test miss-1.7 {two miss rows fail} -body {
    check -pending [case iter_pending_twice.txt] [case iter_1001.out]
} -result {1: iterations: FAIL 2 rows miss:budget:matched_iterations in *, one expected} -match glob

test miss-1.8 {another row's figure is not taken} -body {
    check -pending [case iter_pending_none.txt] [case iter_1001.out]
} -result {1: iterations: FAIL 1 of 1 run over the limit 1000, worst 1001 in iter_1001}

test miss-1.9 {a missing pending list fails} -body {
    check -pending [case no_such_pending.txt] [case iter_1001.out]
} -result {1: iterations: FAIL missing file *no_such_pending.txt} -match glob

# command line

test main-1.1 {no log is refused} -body {
    check
} -result {2: use: *} -match glob

test main-1.2 {logs and a folder together are refused} -body {
    check -runs $scratch [case iter_1000.out]
} -result {2: use: *} -match glob

test main-1.3 {an unknown option is refused} -body {
    check -nooption [case iter_1000.out]
} -result {2: use: *} -match glob

test main-1.4 {a garbled limit is refused} -body {
    check -limit 1e3 [case iter_1000.out]
} -result {2: iter_check: -limit "1e3" is not a positive whole number}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed ? 1 : 0}]
