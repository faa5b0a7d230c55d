# dac8 hand analysis procedures

package require Tcl 8.6
package require math::statistics

namespace eval ::hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lines {}
    variable checks {}

    # corners, one ngspice run each
    variable corners {
        tt      {lib tt    vdd 1.8  temp 27  cap nom  res nom}
        ss      {lib ss    vdd 1.62 temp 125 cap high res high}
        ff_cold {lib ff    vdd 1.98 temp -40 cap low  res low}
        ff_hot  {lib ff    vdd 1.98 temp 125 cap low  res low}
    }
    variable mismatch {lib tt_mm vdd 1.8 temp 27 seed 1}
    variable copies 100
    variable bias_corners {tt ss ff_cold}

    # design rules of the analysis
    variable m0_share 0.95
    variable sigma_count 4.0
    variable sat_margin 0.1
    variable loop_ratio 0.25
    variable hold_time 20e-6
    variable node_corners {tt ss ff_cold}
    variable common_sigmas 2.2
    variable source_sigmas 2.5
    variable vss_wiring 20.0
    variable x_alone 10e-9
    variable settle_error 1e-4
    variable slots 16
    variable x_wiring 40e-15
    variable spread_share 0.5
    variable reference_share 0.2
    variable lsb_units 16
    variable boltzmann 1.380649e-23
    variable gradient 0.01
    variable bound_places 4
}

# Read one row's max and unit from the specification's limits file
proc ::hand::spec_limit {path row} {
    set text [read_file $path "limits file"]

    set found {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[" \x02} $block] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]*)"\s*$} $block -> name] || $name ne $row} {
            continue
        }
        if {[llength $found]} {
            error "row $row stands twice in $path"
        }
        if {![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> max] || ![string is double -strict $max]} {
            error "row $row in $path has no numeric max"
        }
        if {![regexp -line {^unit\s*=\s*"([^"]*)"\s*$} $block -> unit]} {
            error "row $row in $path has no unit"
        }
        set found [list $max $unit]
    }
    if {![llength $found]} {
        error "no row $row in $path"
    }
    return $found
}

# Take the limits that the analysis checks against from the specification
proc ::hand::read_limits {path} {
    variable droop_limit
    variable dv3_limit
    variable spread_limit
    variable dnl_limit
    foreach {row unit} {droop % node_voltage mV cal_spread % dnl LSB} {
        lassign [spec_limit $path $row] max found
        if {$found ne $unit} {
            error "row $row in $path is in $found, not $unit"
        }
        set limit($row) $max
    }
    set droop_limit $limit(droop)
    set dv3_limit [expr {$limit(node_voltage) * 1e-3}]
    set spread_limit $limit(cal_spread)
    set dnl_limit $limit(dnl)
}

# Print and keep a report line

proc ::hand::say {text} {
    variable lines
    lappend lines $text
    puts $text
}

proc ::hand::reset {} {
    variable lines {}
    variable checks {}
}

# Judge one bound and print it
proc ::hand::check {label value relation limit unit {scale 1.0} {format %.4g}} {
    variable checks
    switch -- $relation {
        <= { set pass [expr {$value <= $limit}] }
        >= { set pass [expr {$value >= $limit}] }
        > { set pass [expr {$value > $limit}] }
        default { error "unknown relation $relation" }
    }
    set verdict [expr {$pass ? "PASS" : "FAIL"}]
    set shown [format $format [expr {$value * $scale}]]
    set bound [format $format [expr {$limit * $scale}]]
    say [string trimright [format "%s  %s: %s %s %s %s" $verdict $label $shown $relation $bound $unit]]
    lappend checks [list $label $pass]
    return $pass
}

# Name a check as signoff/pending lists it, miss:handcheck:NAME
proc ::hand::check_key {label} {
    return [string trim [regsub -all {[^a-z0-9]+} [string tolower $label] _] _]
}

# Read the hand checks that signoff/pending lists as misses
proc ::hand::listed_misses {path} {
    set text [read_file $path "pending list"]
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^miss:handcheck:(\S+)} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# Collect what fails: a check that fails unlisted, a listed miss that now
# passes, and a listed miss that names no check
proc ::hand::failures {{listed {}}} {
    variable checks
    set failed {}
    set named {}
    foreach item $checks {
        lassign $item label pass
        set key [check_key $label]
        lappend named $key
        set miss [expr {$key in $listed}]
        if {!$pass && !$miss} {
            lappend failed $label
        } elseif {$pass && $miss} {
            lappend failed "$label (listed as miss:handcheck:$key but passes)"
        }
    }
    foreach key $listed {
        if {$key ni $named} {
            lappend failed "miss:handcheck:$key names no check"
        }
    }
    return $failed
}

# Read the sizes of design/params.tcl
proc ::hand::read_params {file} {
    if {[namespace exists ::params]} { namespace delete ::params }
    uplevel #0 [list source $file]
    set values {}
    foreach name [lsort [info vars ::params::*]] {
        set value [set $name]
        if {![number $value] && ![counts $value]} {
            error "params: $name is neither a number nor pairs of names and counts: $value"
        }
        dict set values [namespace tail $name] $value
    }
    return $values
}

proc ::hand::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Accept a list of names each followed by a count
proc ::hand::counts {text} {
    if {[catch {llength $text} length] || $length == 0 || $length % 2} { return 0 }
    foreach {name count} $text {
        if {![regexp {^[a-z][a-z0-9]*$} $name] || ![number $count]} { return 0 }
    }
    return 1
}

# Write the run folder files
proc ::hand::spice_params {params} {
    variable m0_share
    set text "* sizes from design/params.tcl\n"
    dict for {name value} $params {
        if {[number $value]} {
            append text ".param $name=$value\n"
            continue
        }

        # spell out each count of a list as its own parameter
        foreach {key count} $value {
            append text ".param ${name}_$key=$count\n"
        }
    }
    append text ".param m0_share=$m0_share\n"
    return $text
}

proc ::hand::corner_header {name corner} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file exists [file join $models sky130.lib.spice]]} {
        error "no sky130 models under $models"
    }
    set text "* corner $name, [dict get $corner vdd] V, [dict get $corner temp] C\n"
    append text ".lib [file join $models sky130.lib.spice] [dict get $corner lib]\n"
    foreach kind {cap res} {
        if {[dict exists $corner $kind]} {
            append text ".include [file join $models continuous parameters_${kind}_[dict get $corner $kind].spice]\n"
        }
    }
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    if {[dict exists $corner seed]} {
        append text ".option seed=[dict get $corner seed]\n"
    }
    return $text
}

# Write the matched devices for the mismatch deck
proc ::hand::finger_deck {params} {
    set text "* devices of design/params.tcl for tt_mm\n"
    foreach {name count width length drawn} {
        m0 m0_nf m0_w m0_l 1 cascode cas_nf cas_w cas_l 1 m6 m6_nf m6_w m6_l 1
        m3 m3_m m3_w m3_l 0 m2 m2_m m2_w m2_l 0
    } {
        set fingers [dict get $params $count]
        if {$fingers < 1 || $fingers != int($fingers)} {
            error "params: $count is not a whole count: $fingers"
        }
        set fingers [expr {int($fingers)}]
        set subckt [expr {$drawn ? "${name}_fingers" : "${name}_units"}]
        append text ".subckt $subckt d g s\n"

        # Draw the cell's fingers apart, as laid out. The bias units take the kit's
        # mult, which scales the draw as that many units, to keep the deck small.
        if {$drawn} {
            for {set k 1} {$k <= $fingers} {incr k} {
                append text "xf$k d g s 0 sky130_fd_pr__nfet_01v8 w=\{$width\} l=\{$length\}\n"
            }
        } else {
            append text "xf1 d g s 0 sky130_fd_pr__nfet_01v8 w=\{$width\} l=\{$length\} m=$fingers mult=$fingers\n"
        }
        append text ".ends $subckt\n"
    }
    return $text
}

# Write the bias mirror's and the divider's units for the mismatch deck
proc ::hand::unit_deck {params copies} {
    set legs [dict get $params pm_units]
    foreach {name count} [list pm_units_in [dict get $legs in] pm_units_m6l [dict get $legs m6l] \
        m6l_m [dict get $params m6l_m] in_nf [dict get $params in_nf]] {
        if {$count < 1 || $count != int($count)} { error "params: $name is not a whole count: $count" }
    }
    foreach name {pm_w pm_l pc_w pc_l vpc_w vpc_l unit_w unit_l} { set $name [dict get $params $name] }
    set input [expr {int([dict get $legs in])}]
    set m6l [expr {int([dict get $params m6l_m])}]

    # Sizes are written as numbers, as in the leaf netlists. With a brace
    # expression on every instance ngspice took about six times as long to
    # expand the kit's models, and its draws came out some 5 % smaller.
    set text "* units of design/params.tcl for tt_mm, sizes written as numbers\n"
    append text "iin vgp 0 \{i0\}\n"
    append text "xpin vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=$pm_w l=$pm_l m=$input mult=$input\n"
    append text "ipc vpc 0 \{i0/[expr {int([dict get $params in_nf])}]\}\n"
    append text "xppc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$vpc_w l=$vpc_l\n"
    append text "i6l vdd vcasl \{i0*[dict get $legs m6l]/$input\}\n"
    append text "xm6l vcasl vcasl ref 0 sky130_fd_pr__nfet_01v8 w=$unit_w l=$unit_l m=$m6l mult=$m6l\n"
    append text ".subckt units vgp vpc vcasl ref out x vdd\n"
    append text "xpu npu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=$pm_w l=$pm_l\n"
    append text "xpc npc vpc npu vdd sky130_fd_pr__pfet_01v8_lvt w=$pc_w l=$pc_l\n"
    append text "vpu npc x 0\n"
    append text "xdu ndu vcasl ref 0 sky130_fd_pr__nfet_01v8 w=$unit_w l=$unit_l\n"
    append text "vdu out ndu 0\n"
    append text ".ends units\n"
    for {set k 0} {$k < $copies} {incr k} {
        append text "xu$k vgp vpc vcasl ref out x vdd units\n"
    }
    return $text
}

proc ::hand::read_file {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::hand::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::hand::prepare_run {folder name corner params} {
    variable copies
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.dat *.out] { file delete $old }
    write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $folder corner.inc] [corner_header $name $corner]
    write_file [file join $folder params.inc] [spice_params $params]
    write_file [file join $folder fingers.inc] [finger_deck $params]
    write_file [file join $folder units.inc] [unit_deck $params $copies]
}

# Run decks two at a time, keeping ngspice output beside them
proc ::hand::run_decks {jobs} {
    global env
    set env(OMP_NUM_THREADS) 1
    set running {}
    set pending $jobs
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < 2 && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job folder deck
            set here [pwd]
            cd $folder
            set code [catch {open |[list ngspice -b $deck 2>@1] r} channel]
            cd $here
            if {$code} { error "ngspice can't start in $folder: $channel" }
            lappend running [list $channel $folder]
        }
        set running [lassign $running first]
        lassign $first channel folder
        set output [read $channel]
        write_file [file join $folder ngspice.out] $output
        if {[catch {close $channel} message]} {
            error "ngspice failed in $folder: [string range $message 0 300]"
        }
    }
}

# Read named values printed by ngspice
proc ::hand::parse_values {file names} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        set pattern "^[string map {. \\. ( \\( ) \\) # \\#} $name] = (\\S+)\\s*$"
        if {![regexp -line -- $pattern $text -> raw]} {
            error "[file tail $file]: no value for $name"
        }
        if {![number $raw]} {
            error "[file tail $file]: garbled value for $name: $raw"
        }
        dict set values $name [expr {double($raw)}]
    }
    return $values
}

# Read every value whose name matches, exactly count of them
proc ::hand::parse_matching {file pattern count} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set values {}
    foreach {line raw} [regexp -all -inline -line -- "^$pattern = (\\S+)\\s*$" $text] {
        if {![number $raw]} {
            error "[file tail $file]: garbled value in: $line"
        }
        lappend values [expr {double($raw)}]
    }
    if {[llength $values] != $count} {
        error "[file tail $file]: [llength $values] values match $pattern, $count expected"
    }
    return $values
}

# Read a sweep table written by wrdata
proc ::hand::parse_table {file columns} {
    set channel [open $file r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $rows 0]
    set rows [lrange $rows 1 end]
    if {[llength $rows] < 10} { error "[file tail $file]: only [llength $rows] rows" }
    foreach name $columns {
        if {[lsearch -exact $header $name] < 0} {
            error "[file tail $file]: no column $name"
        }
    }
    set width [llength $header]
    set table {}
    foreach name $header { dict set table $name {} }
    set previous {}
    foreach row $rows {
        if {[llength $row] != $width} {
            error "[file tail $file]: row of [llength $row] values, $width expected: $row"
        }
        foreach name $header raw $row {
            if {![number $raw]} { error "[file tail $file]: garbled value $raw in column $name" }
            dict lappend table $name [expr {double($raw)}]
        }
        set sweep [lindex $row 0]
        if {$previous ne {} && $sweep <= $previous} {
            error "[file tail $file]: sweep not increasing at $sweep"
        }
        set previous $sweep
    }
    dict set table h [dict get $table [lindex $header 0]]
    return $table
}

# Interpolate ys at x
proc ::hand::at {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interpolation at $x outside [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Find the first x from start where ys crosses level, {} when none
proc ::hand::crossing {xs ys level {start -1e99}} {
    set previous {}
    foreach x $xs y $ys {
        if {$x < $start} continue
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {($y0 - $level) * ($y - $level) <= 0 && $y != $y0} {
                return [expr {$x0 + ($level - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    return {}
}

proc ::hand::where {xs ys level} {
    set x [crossing $xs $ys $level]
    if {$x eq {}} { error "no crossing of $level" }
    return $x
}

# Pick the largest magnitude with xs in first .. last
proc ::hand::worst_in {xs values first last} {
    set worst {}
    foreach x $xs value $values {
        if {$x < $first || $x > $last} continue
        if {$worst eq {} || abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    if {$worst eq {}} { error "no sweep point in $first .. $last" }
    return $worst
}

# Multiply two lists
proc ::hand::times {first second} {
    return [lmap a $first b $second { expr {$a * $b} }]
}

# Stretch a {low high} pair to hold value
proc ::hand::widen {range value} {
    lassign $range low high
    return [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
}

proc ::hand::column {table name} {
    return [dict get $table $name]
}

# Fit the square law of one M0 finger to two diode points
proc ::hand::square_law {current_a vgs_a current_b vgs_b} {
    set root_a [expr {sqrt($current_a)}]
    set root_b [expr {sqrt($current_b)}]
    set slope [expr {($root_b - $root_a) / ($vgs_b - $vgs_a)}]
    set threshold [expr {$vgs_a - $root_a / $slope}]
    return [list $threshold [expr {2.0 * $slope * $slope}]]
}

# Apply the square law to M0, beta of one finger
proc ::hand::m0_current {threshold beta fingers vgs} {
    return [expr {0.5 * $beta * $fingers * ($vgs - $threshold) ** 2}]
}

# Fit a 1 um triode switch to two gate voltages
proc ::hand::triode_law {conductance_a gate_a conductance_b gate_b source drain_step} {
    set slope [expr {($conductance_a - $conductance_b) / ($gate_a - $gate_b)}]
    set threshold [expr {$gate_a - $source - $drain_step / 2.0 - $conductance_a / $slope}]
    return [list $threshold $slope]
}

proc ::hand::switch_resistance {threshold slope_per_um width vgs} {
    return [expr {1.0 / ($slope_per_um * $width * ($vgs - $threshold))}]
}

# Measure the window margin, negative when the needed range leaves it
proc ::hand::window_margin {window_low window_high needed_low needed_high} {
    set low [expr {$needed_low - $window_low}]
    set high [expr {$window_high - $needed_high}]
    return [expr {min($low, $high)}]
}

# Convert gm1 times leakage into droop in % of I0
proc ::hand::droop_rate {gm_leak time hold_cap current} {
    return [expr {100.0 * abs($gm_leak) * $time / $hold_cap / $current}]
}

# Take the spread of a list
proc ::hand::sigma {values} {
    return [::math::statistics::stdev $values]
}

proc ::hand::mean {values} {
    return [::math::statistics::mean $values]
}

# Turn a drain voltage step into a relative current error
proc ::hand::drain_error {gds current drain reference} {
    return [expr {$gds * ($drain - $reference) / $current}]
}

# Turn the source wiring drop at I0 into a relative current error
proc ::hand::wiring_error {gm current resistance cell_current} {
    return [expr {-$gm * $resistance * $cell_current / $current}]
}

# Estimate the worst node 3 step over the samples of one bench run
proc ::hand::node_budget {systematic common per_source common_sigmas source_sigmas} {
    return [expr {abs($systematic) + $common_sigmas * $common + $source_sigmas * $per_source}]
}

# Swing X up and down against the next H, from the far end of the cells' H
proc ::hand::kick_swing {first last drift supply} {
    set up [expr {min($supply, $last + $drift) - $first}]
    set down [expr {$last - max(0.0, $first - $drift)}]
    return [list $up $down]
}

# Find how long X rests on a rail after drifting distance at current into cap
proc ::hand::rail_time {current time cap distance} {
    return [expr {max(0.0, $time - $cap * $distance / $current)}]
}

# Interpolate leakage magnitude on a log scale between offsets of X from H
proc ::hand::leak_at {offsets leaks offset} {
    set magnitudes [lmap leak $leaks { expr {log(max(abs($leak), 1e-18))} }]
    return [expr {exp([at $offsets $magnitudes $offset])}]
}

# Integrate the leakage while X ramps from start at slope, held at limit
proc ::hand::ramp_charge {offsets leaks start slope time limit {steps 400}} {
    set charge 0.0
    set step [expr {$time / $steps}]
    set previous {}
    for {set k 0} {$k <= $steps} {incr k} {
        set offset [expr {$start + $slope * $k * $step}]
        set offset [expr {$slope >= 0 ? min($offset, $limit) : max($offset, $limit)}]
        set leak [leak_at $offsets $leaks $offset]
        if {$previous ne {}} { set charge [expr {$charge + 0.5 * ($leak + $previous) * $step}] }
        set previous $leak
    }
    return $charge
}

# Sum one hold's leakage onto H: X rests at the cells' far ends and drifts each slot
proc ::hand::round_charge {offsets leaks first last hold current cap alone count span} {
    set rest [::tcl::mathfunc::max {*}[lmap offset [list [expr {$first - $hold}] 0.0 [expr {$last - $hold}]] {
        leak_at $offsets $leaks $offset
    }]]
    set top [lindex $offsets end]
    set bottom [lindex $offsets 0]
    set rising [ramp_charge $offsets $leaks [expr {$last - $hold}] [expr {$current / $cap}] $alone $top]
    set falling [ramp_charge $offsets $leaks [expr {$first - $hold}] [expr {-$current / $cap}] $alone $bottom]
    return [expr {$rest * ($span - $count * $alone) + $count * max($rising, $falling)}]
}

# Take the saturation margin of a device, whatever the sign convention of its type
proc ::hand::saturation_margin {vds vdsat} {
    return [expr {abs($vds) - abs($vdsat)}]
}

# Pick the least of named margins, as {name margin}
proc ::hand::least_margin {margins} {
    if {[llength $margins] == 0 || [llength $margins] % 2} {
        error "margins must be pairs of a name and a value: $margins"
    }
    set least {}
    foreach {name margin} $margins {
        if {![number $margin]} { error "margin of $name is not a number: $margin" }
        if {$least eq {} || $margin < [lindex $least 1]} { set least [list $name $margin] }
    }
    return $least
}

# Take node 3's headroom over M0's Vdsat with node 3 moved by the diode's VREF
proc ::hand::node3_headroom {drains reference nominal vdsat} {
    set lowest [::tcl::mathfunc::min {*}$drains]
    return [expr {$lowest + $reference - $nominal - $vdsat}]
}

# Find the highest X below which the reference keeps both devices saturated by level
proc ::hand::reference_room {xs cascode mirror level} {
    set margins [lmap c $cascode m $mirror { expr {min($c, $m)} }]
    if {[lindex $margins 0] < $level} { return [lindex $xs 0] }
    set x [crossing $xs $margins $level]
    if {$x eq {}} { return [lindex $xs end] }
    return $x
}

# Take the drop of the reference current from X at first to X at last
proc ::hand::reference_drop {xs currents first last} {
    return [expr {[at $xs $currents $first] - [at $xs $currents $last]}]
}

# Turn that drop into the spread it adds to the cells, in % of I0
proc ::hand::added_spread {sigma_hold drop span current} {
    return [expr {100.0 * $sigma_hold * abs($drop) / $span / $current}]
}

# Sigma of the major carry in LSB from the reference legs and the dumped unit
proc ::hand::carry_sigma {unit_sigma leg_units lsb_units divider_sigma} {
    set gain [expr {$unit_sigma * sqrt(2.0 / $leg_units)}]
    return [expr {hypot(($lsb_units - 1) * $gain, $divider_sigma)}]
}

# Sigma in LSB of a step that sets count divider units against the rest
proc ::hand::step_sigma {divider_sigma count} {
    return [expr {sqrt($count) * $divider_sigma}]
}

# Stop when ngspice multiplied the two devices of X's S4 load differently
proc ::hand::x_load {load corner} {
    set nfets [dict get $load xload_n]
    set pfets [dict get $load xload_p]
    if {$nfets != $pfets} {
        error "char.sp at $corner: X's S4 load has $nfets nfets but $pfets pfets"
    }
    return $nfets
}

# Pick the largest magnitude of a list
proc ::hand::worst_magnitude {values} {
    if {![llength $values]} { error "no values to pick from" }
    return [::tcl::mathfunc::max {*}[lmap value $values { expr {abs($value)} }]]
}

# Place the tiles of an order in pitches about the array centre, as {x y q}
# with q the squared radius less its mean over the array
proc ::hand::order_positions {order rows cols} {
    foreach {name count} [list rows $rows cols $cols] {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "order: $name \"$count\" is not a whole count"
        }
    }
    if {![llength $order]} {
        error "order: no tiles"
    }
    if {[llength $order] != $rows * $cols} {
        error "order: [llength $order] tiles, $rows x $cols = [expr {$rows * $cols}] expected"
    }

    # take each tile once, its row and column as plain decimals
    set centre_x [expr {($cols - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set seen {}
    set positions {}
    foreach tile $order {
        if {[llength $tile] != 2 || ![regexp {^(0|[1-9][0-9]*)$} [lindex $tile 0]]
            || ![regexp {^(0|[1-9][0-9]*)$} [lindex $tile 1]]} {
            error "order: tile \"$tile\" is not a row and a column"
        }
        lassign $tile row col
        if {$row >= $rows || $col >= $cols} {
            error "order: tile \"$tile\" is outside the $rows x $cols array"
        }
        if {[dict exists $seen $row,$col]} {
            error "order: tile \"$tile\" stands twice"
        }
        dict set seen $row,$col 1
        set x [expr {$col - $centre_x}]
        set y [expr {$row - $centre_y}]
        lappend positions [list $x $y [expr {$x * $x + $y * $y}]]
    }

    # take the mean squared radius off
    set mean_square [mean [lmap position $positions { lindex $position 2 }]]
    return [lmap position $positions {
        lassign $position x y square
        list $x $y [expr {$square - $mean_square}]
    }]
}

# Take the INL in LSB that a unit gradient leaves through an order: in x,
# in y, in the worst direction and in the bowl
#
# Each figure is the worst over n of the deviation summed over the first n
# tiles. Every sum ends at zero with all tiles on, so the end-point line is
# the ideal one and the running sum is the INL.
proc ::hand::order_inl {order rows cols} {
    variable lsb_units
    variable gradient
    set sum_x 0.0
    set sum_y 0.0
    set sum_q 0.0
    set sums {}
    foreach position [order_positions $order $rows $cols] {
        lassign $position x y q
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_q [expr {$sum_q + $q}]
        lappend sums [list $sum_x $sum_y [expr {hypot($sum_x, $sum_y)}] $sum_q]
    }

    # pick the worst over n and scale to LSB
    set inl {}
    foreach name {x y direction bowl} index {0 1 2 3} {
        set worst [worst_magnitude [lmap sum $sums { lindex $sum $index }]]
        dict set inl $name [expr {$lsb_units * $gradient * $worst}]
    }
    return $inl
}

# Take the tile furthest from the mean current for a unit gradient, in % of
# I0, in the worst direction and in the bowl
proc ::hand::tile_extremes {positions} {
    variable gradient
    set direction [worst_magnitude [lmap position $positions {
        lassign $position x y
        expr {hypot($x, $y)}
    }]]
    set bowl [worst_magnitude [lmap position $positions { lindex $position 2 }]]
    return [list [expr {100.0 * $gradient * $direction}] [expr {100.0 * $gradient * $bowl}]]
}

# Round a bound up at places decimals
#
# The figure is raised by a part in 1e9 first, so a figure that lies on the
# grid gets one step of room. The layout check computes the same figure
# from label positions and may come out a rounding error above this one.
proc ::hand::round_up {value places} {
    if {![number $value]} {
        error "bound of \"$value\" is not a number"
    }
    set scale [expr {10.0 ** $places}]
    return [format %.${places}f [expr {ceil($value * $scale * (1.0 + 1e-9)) / $scale}]]
}
