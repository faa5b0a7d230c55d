# dac8 bench cross-checks
#
# tclsh scripts/crosscheck.tcl calcycle CALCYCLE_LOG MATCHED_LOG
# tclsh scripts/crosscheck.tcl droop DROOP_LOG HAND_REPORT

source [file join [file dirname [file normalize [info script]]] readfile.tcl]

namespace eval ::crosscheck {
    # Calcycle against matched, the spare at tt with no mismatch, % of I0.
    # The plan asks for 0.02 %; a matched bench without its slot-edge
    # injection still came within 0.0072 %, so the check holds 0.004 %.
    variable cell 15
    variable cell_name spare
    variable cell_limit 0.004

    # level step at the slot edges between calibrated cells, LSB
    variable step_limit 0.05

    # droop bench against the hand figure, as a ratio of like sign
    variable ratio_low 0.5
    variable ratio_high 2.0
}

# read a run's log, or fail when ngspice reported an error in it, because
# signoff voids such a run but its log may still hold figures
proc ::crosscheck::run_log {path} {
    set text [read_whole $path]
    if {[regexp -line -- {^Error\M.*$} $text line]} {
        error "$path: the run reported an error: [string trim $line]"
    }
    return $text
}

# take a finite number, or fail naming where it came from
proc ::crosscheck::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$where: \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

# find the one line that matches a pattern and return its captures
proc ::crosscheck::only {text pattern what path} {
    set lines [regexp -all -line -- $pattern $text]
    if {$lines == 0} {
        error "$path: no $what"
    }
    if {$lines > 1} {
        error "$path: $lines lines of $what, one expected"
    }
    return [lrange [regexp -inline -line -- $pattern $text] 1 end]
}

# compare calcycle's settled current of one cell with the matched bench's,
# and check that the output level holds across calcycle's calibrated edges
proc ::crosscheck::calcycle {calcycle_log matched_log} {
    variable cell
    variable cell_name
    variable cell_limit
    variable step_limit
    set text [run_log $calcycle_log]
    lassign [only $text "^current_${cell_name}_ua = (\\S+)\\s*$" "current_${cell_name}_ua" $calcycle_log] value
    set cycled [expr {[number $value $calcycle_log] * 1e-6}]
    lassign [only $text {^edge_step_lsb = (\S+)\s*$} edge_step_lsb $calcycle_log] value
    set step [number $value $calcycle_log]

    set text [run_log $matched_log]
    lassign [only $text {^matched i0 (\S+)\s*$} "matched i0 record" $matched_log] value
    set unit [number $value $matched_log]
    if {$unit <= 0} {
        error "$matched_log: I0 $unit is not positive"
    }
    lassign [only $text "^matched msb cal $cell (\\S+)\\s*$" "matched msb cal $cell record" $matched_log] value
    set held [number $value $matched_log]

    set difference [expr {100.0 * abs($cycled - $held) / $unit}]
    set good [expr {$difference <= $cell_limit}]
    puts [format "%s  calcycle against matched, cell %d: %.6f uA against %.6f uA, %.4f %% of I0 (at most %.3f %%)" \
        [expr {$good ? "PASS" : "FAIL"}] $cell [expr {$cycled * 1e6}] [expr {$held * 1e6}] $difference $cell_limit]
    set steady [expr {$step <= $step_limit}]
    puts [format "%s  calcycle level step at the calibrated edges: %.4f LSB (at most %.2f LSB)" \
        [expr {$steady ? "PASS" : "FAIL"}] $step $step_limit]
    return [expr {$good && $steady}]
}

# compare the droop bench at both ends of the trim range with the hand figures
proc ::crosscheck::droop {droop_log hand_report} {
    variable ratio_low
    variable ratio_high
    set bench [run_log $droop_log]
    set hand [read_whole $hand_report]
    set passed 1
    foreach end {top bottom} name {droop_high_pct droop_low_pct} {
        lassign [only $bench "^$name = (\\S+)\\s*$" $name $droop_log] value
        set measured [number $value $droop_log]
        lassign [only $hand "^droop_end $end Ch (\\S+) %" "droop_end $end Ch line" $hand_report] value
        set expected [number $value $hand_report]
        if {$expected == 0} {
            error "$hand_report: the hand droop at the $end is zero, so no ratio can be taken"
        }
        set ratio [expr {$measured / $expected}]
        set good [expr {$ratio >= $ratio_low && $ratio <= $ratio_high}]
        set verdict [expr {$good ? "PASS" : "FAIL"}]
        puts [format "%s  droop at the %s of the trim range: bench %.6f %%, hand %.6f %%, ratio %.3f (%.1f to %.1f)" \
            $verdict $end $measured $expected $ratio $ratio_low $ratio_high]
        set passed [expr {$passed && $good}]
    }
    return $passed
}

# run one comparison from the command line
proc ::crosscheck::main {arguments} {
    set usage "use: crosscheck.tcl calcycle CALCYCLE_LOG MATCHED_LOG | droop DROOP_LOG HAND_REPORT"
    if {[llength $arguments] != 3 || [lindex $arguments 0] ni {calcycle droop}} {
        puts stderr $usage
        return 2
    }
    lassign $arguments kind first second
    puts "crosscheck: $kind from $first and $second"
    if {[catch {::crosscheck::$kind $first $second} passed]} {
        puts "FAIL  crosscheck $kind: $passed"
        return 1
    }
    return [expr {$passed ? 0 : 1}]
}

if {[info exists argv0] && [file tail $argv0] eq "crosscheck.tcl"} {
    exit [::crosscheck::main $argv]
}
