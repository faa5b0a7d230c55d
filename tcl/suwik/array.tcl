# suwik::array

namespace eval ::suwik {
    # set strap width, the gap beside every strap and its run past the last via, um
    variable strap_width 1.0
    variable strap_space 1.0
    variable strap_overhang 0.2

    # strap each rail or column layer on the metal above or below
    variable strap_layers {
        metal1 metal2
        metal2 metal3
        metal3 metal2
        metal4 metal3
        metal5 metal4
    }

    # set the narrowest line of each metal, um
    variable min_widths {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 metal5 1.6}

    # Give each via its contact type, its smallest side and the margin by which
    # both metals surround it, um. Magic's DRC asks 0.025 of metal3 round via2
    # and 0.12 of metal5 round via4, and none of the other metals.
    variable vias {
        {metal1 metal2} {via1 0.26 0.03}
        {metal2 metal3} {via2 0.28 0.03}
        {metal3 metal4} {via3 0.32 0.03}
        {metal4 metal5} {via4 1.18 0.12}
    }
}

proc ::suwik::array {args} {
    variable max_side
    set usage "use: suwik::array NAME -cell C -rows R -cols K -order centroid|linear\
        -dummyring N ?-dummy D?"

    # check the arguments before touching Magic
    set name [lindex $args 0]
    if {$name eq "" || [string index $name 0] eq "-"} {
        fail array NAME "missing; $usage"
    }
    check_name array $name
    set options [options array [lrange $args 1 end] \
        {cell "" rows "" cols "" order "" dummyring "" dummy ""}]
    foreach option {cell rows cols order dummyring} {
        if {[dict get $options $option] eq ""} {
            fail array -$option "missing option; $usage"
        }
    }
    set cell [dict get $options cell]
    set kind [dict get $options order]
    set order [switching_order $kind [dict get $options rows] [dict get $options cols] array]
    set rows [expr {[dict get $options rows]}]
    set cols [expr {[dict get $options cols]}]
    set ring [dict get $options dummyring]
    if {![regexp {^[0-9]+$} $ring]} {
        fail array -dummyring "\"$ring\" is not a whole number of rings"
    }
    scan $ring %d ring
    if {$ring > $max_side} {
        fail array -dummyring "$ring is outside 0 to $max_side"
    }
    set dummy [dict get $options dummy]
    if {$dummy eq ""} {
        set dummy ${cell}_dummy
        set check_dummy [expr {$ring > 0}]
    } else {
        set check_dummy 1
    }
    require_magic array

    # refuse a name already taken
    set layout [file join [dict get $::suwik::folders mag] $name.mag]
    set netlist [file join [dict get $::suwik::folders spice] $name.spice]
    set table [file join [dict get $::suwik::folders spice] $name.order]
    if {[cellname list exists $name] ne "0"} {
        fail array NAME "a cell named $name is already in memory"
    }
    foreach path [list $layout $netlist $table] {
        if {[file exists $path]} {
            fail array NAME "$path already exists"
        }
    }

    # read the tile and the dummy
    set tile [read_tile array -cell $cell]
    check_tile $tile
    if {$check_dummy} {
        set filler [read_tile array -dummy $dummy]
        check_dummy $tile $filler $dummy
    } else {
        set filler ""
    }
    set plan [plan_array $tile $filler $order $rows $cols $ring]

    if {[catch {
        draw_array $name $plan
    } message details]} {
        catch {cellname delete $name -noprompt}
        if {[lindex [dict get $details -errorcode] 0] eq "SUWIK"} {
            return -options $details $message
        }
        fail array $name "drawing failed: $message"
    }

    # write all three files, or none
    set title "* $name: $rows x $cols array of $cell in $kind order"
    if {$ring > 0} {
        append title ", dummy ring $ring of $dummy"
    }
    set lines [list $title "" {*}[wrap_line ".subckt $name" [dict get $plan ports]]]
    foreach instance [dict get $plan instances] {
        lappend lines {*}[wrap_line X[dict get $instance instance_name] \
            [list {*}[dict get $instance nets] [dict get $instance cell_name]]]
    }
    lappend lines ".ends $name" ""
    set text [join $lines \n]
    set order_lines [list "# $name: switching order of the $rows x $cols $cell tiles,\
        index row col, row 0 at the bottom and column 0 at the left of the active tiles"]
    set index 0
    foreach entry $order {
        lappend order_lines "$index [join $entry { }]"
        incr index
    }
    lappend order_lines ""
    if {[catch {
        save_views $name $layout [list $netlist $text $table [join $order_lines \n]]
    } message]} {
        foreach path [list $layout $netlist $table] {
            catch {file delete -force $path}
        }
        catch {cellname delete $name -noprompt}
        fail array $name "writing failed: $message"
    }
    return $name
}

# split a long SPICE line with + continuations
proc ::suwik::wrap_line {head words} {
    set lines {}
    set line $head
    foreach word $words {
        if {[string length $line] + [string length $word] >= 80} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return $lines
}

# Read the size, port labels and port order of a cell in memory. Label boxes
# are in internal units from the cell's lower left corner, and each label is
# classed by the edges it spans.
proc ::suwik::read_tile {command option cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        fail $command $option "\"$cell\" is not a legal cell name"
    }
    if {[cellname list exists $cell] eq "0"} {
        fail $command $option "no cell named $cell is in memory; load it first"
    }

    # Loading a cell whose file was never found stops later loads, so check first.
    set flags [cellname flags $cell]
    if {"available" ni $flags} {
        fail $command $option "Magic knows $cell but never read it ([join $flags {, }])"
    }
    load $cell -silent
    if {[cellname list self] ne $cell} {
        fail $command $option "Magic did not load $cell"
    }

    # Magic won't load another cell while this one is selected, so clear it.
    select top cell
    lassign [box values] left bottom right top
    select clear
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]

    # list the port numbers and their class and use
    set numbers {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        dict set numbers $index [list [port $index name] [port $index class] [port $index use]]
        set index [port $index next]
    }

    # class every port label by the edges it spans
    set labels {}
    foreach label [cell_port_labels $command $option $cell] {
        lassign $label text number layer x1 y1 x2 y2
        set box [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] \
            [expr {$x2 - $left}] [expr {$y2 - $bottom}]]
        lassign $box x1 y1 x2 y2
        set across [expr {$x1 == 0 && $x2 == $width}]
        set upward [expr {$y1 == 0 && $y2 == $height}]
        set class [lindex {tile column rail whole} [expr {2 * $across + $upward}]]
        lappend labels [dict create name $text number $number layer $layer box $box class $class]
    }

    # order the ports, each with the classes of its labels
    set ports {}
    foreach number [lsort -integer [dict keys $numbers]] {
        lassign [dict get $numbers $number] text port_class port_use
        if {[dict exists $ports $text]} {
            continue
        }
        set classes [lsort -unique [lmap label $labels {
            if {[dict get $label name] ne $text} {continue}
            expr {[dict get $label class] eq "tile" ? "tile" : "shared"}
        }]]
        if {[llength $classes] == 0} {
            fail $command $option "Magic gave no label for port $number ($text) of $cell"
        }
        dict set ports $text [dict create class [join $classes /] \
            port_class $port_class port_use $port_use]
    }
    foreach label $labels {
        if {![dict exists $ports [dict get $label name]]} {
            fail $command $option "the [dict get $label name] label of $cell shares port\
                [dict get $label number] with another name"
        }
    }
    return [dict create name $cell width $width height $height labels $labels ports $ports]
}

# check that every label of the tile can be arrayed
proc ::suwik::check_tile {tile} {
    variable strap_layers
    variable min_widths
    set cell [dict get $tile name]
    if {[dict size [dict get $tile ports]] == 0} {
        fail array -cell "$cell has no port labels"
    }
    foreach label [dict get $tile labels] {
        dict with label {
            lassign $box x1 y1 x2 y2
            if {$class eq "whole"} {
                fail array -cell "the $name label of $cell covers the whole cell, so it is\
                    neither a row rail nor a column"
            }
            if {$class eq "tile" && ($x1 == $x2 || $y1 == $y2)} {
                # The array paints each per-tile label's box, because Magic joins a
                # label in the top cell only to paint of the top cell.
                fail array -cell "the $name label of $cell has no area to paint in the array"
            }
            if {$class eq "tile"} {
                continue
            }
            if {![dict exists $strap_layers $layer]} {
                fail array -cell "the $name $class of $cell is on $layer, which can't be\
                    strapped; use metal1 to metal5"
            }

            # The label sets the width of the line's run out to its strap.
            set thickness [expr {$class eq "rail" ? $y2 - $y1 : $x2 - $x1}]
            set least [dict get $min_widths $layer]
            if {$thickness < [internal $least]} {
                fail array -cell "the $name $class label of $cell is [magic::i2u $thickness] um\
                    wide, under the $least um $layer minimum; draw it over the whole line"
            }
        }
    }
    dict for {text port} [dict get $tile ports] {
        if {[dict get $port class] ni {tile shared}} {
            fail array -cell "port $text of $cell has both a rail or column label and a\
                label inside the cell"
        }
    }
}

# list the port labels of a cell as {text number layer x1 y1 x2 y2}, internal units
proc ::suwik::cell_port_labels {command option cell} {
    # Magic has no command that lists labels with their boxes, so the labels
    # are selected and saved as a scratch cell, whose text is then read.
    # Unexpanded subcells keep their own labels out of the selection.
    select top cell
    unexpand
    set margin [expr {[lindex [box values] 2] - [lindex [box values] 0] + \
        [lindex [box values] 3] - [lindex [box values] 1]}]
    box grow c ${margin}i
    select clear
    select area labels
    set owners [lindex [what -list] 1]
    close [file tempfile scratch suwik_labels]
    try {
        select save $scratch.mag
        select clear
        set handle [open $scratch.mag r]
        set text [read $handle]
        close $handle
    } finally {
        file delete -force $scratch $scratch.mag
    }
    foreach owner $owners {
        if {[lindex $owner 2] ne ""} {
            fail $command $option "a label of subcell [lindex $owner 2] was read as a label of $cell"
        }
    }

    # scale the saved coordinates to internal units
    lassign [tech lambda] lambda_top lambda_bottom
    set file_top 1
    set file_bottom 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> file_top file_bottom
    set factor [expr {double($file_top * $lambda_bottom) / ($file_bottom * $lambda_top)}]

    # read rlabel lines, and flabel lines of labels with a font
    set labels {}
    set pending ""
    set number {-?\d+}
    set corners "($number) ($number) ($number) ($number) $number"
    foreach line [split $text \n] {
        if {[regexp "^rlabel (\\S+)(?: s)? $corners (.+)\$" $line \
                -> layer x1 y1 x2 y2 label_text] ||
                [regexp "^flabel (\\S+)(?: s)? $corners \\S+ $number $number $number $number (.+)\$" \
                $line -> layer x1 y1 x2 y2 label_text]} {
            set pending [list $label_text $layer \
                {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $factor)}}]]
        } elseif {$pending ne "" && [regexp {^port (\d+)} $line -> index]} {
            lassign $pending label_text layer x1 y1 x2 y2
            lappend labels [list $label_text $index $layer $x1 $y1 $x2 $y2]
            set pending ""
        } else {
            set pending ""
        }
    }
    return $labels
}

# check that the dummy carries the tile's rails and columns and nothing else
proc ::suwik::check_dummy {tile filler dummy} {
    if {[dict get $filler width] != [dict get $tile width] ||
            [dict get $filler height] != [dict get $tile height]} {
        set size [lmap cell [list $filler $tile] {
            format "%s x %s um" [magic::i2u [dict get $cell width]] [magic::i2u [dict get $cell height]]
        }]
        fail array -dummy "$dummy is [lindex $size 0], the tile [lindex $size 1]"
    }
    set cell [dict get $tile name]
    set shared {}
    foreach label [dict get $tile labels] {
        if {[dict get $label class] ne "tile"} {
            dict set shared [list [dict get $label name] [dict get $label layer] \
                [dict get $label box]] [dict get $label class]
        }
    }
    set found {}
    foreach label [dict get $filler labels] {
        set text [dict get $label name]
        if {![dict exists [dict get $tile ports] $text]} {
            fail array -dummy "$dummy has a port $text that $cell lacks"
        }
        if {[dict get $tile ports $text class] eq "tile"} {
            fail array -dummy "$dummy has the per-tile port $text"
        }
        set key [list $text [dict get $label layer] [dict get $label box]]
        if {![dict exists $shared $key]} {
            fail array -dummy "the $text label of $dummy does not match a rail or column of $cell"
        }
        lappend found $key
    }
    dict for {key class} $shared {
        if {$key ni $found} {
            lassign $key text layer
            fail array -dummy "$dummy lacks the $text $class on $layer that $cell has"
        }
    }
}

# convert um to whole internal units
proc ::suwik::internal {value} {
    return [expr {round([magic::u2i $value])}]
}

# find the via between a rail or column layer and its strap layer
proc ::suwik::strap_via {layer} {
    variable strap_layers
    variable vias
    set strap [dict get $strap_layers $layer]
    set pair [lsort [list $layer $strap]]
    lassign [dict get $vias $pair] type side margin
    return [list $strap $type [internal $side] [internal $margin]]
}

# order straps outward so that no line crosses a strap on its own layer
proc ::suwik::strap_sequence {lines kind cell} {
    set sequence {}
    while {[llength $lines] > 0} {
        set chosen ""
        foreach line $lines {
            set strap [dict get $line strap]
            set blocked 0
            foreach other $lines {
                if {$other ne $line && [dict get $other layer] eq $strap} {
                    set blocked 1
                }
            }
            if {!$blocked} {
                set chosen $line
                break
            }
        }
        if {$chosen eq ""} {
            set layers [lsort -unique [lmap line $lines {dict get $line layer}]]
            fail array -cell "the $kind of $cell on [join $layers { and }] can't all be\
                strapped without one crossing a strap on its own layer"
        }
        lappend sequence $chosen
        set lines [lsearch -all -inline -not -exact $lines $chosen]
    }
    return $sequence
}

# List the rails (kind rail) or columns (kind column) of a tile from the
# array outward. Each gives its layer, its strap's layer, width and via, and
# the low and high edges of the line and of its via pad across the line, in
# internal units from the tile's edge.
proc ::suwik::plan_lines {tile kind} {
    variable strap_width
    set cell [dict get $tile name]
    set lines {}
    foreach label [dict get $tile labels] {
        if {[dict get $label class] ne $kind} {
            continue
        }
        lassign [dict get $label box] x1 y1 x2 y2
        lassign [expr {$kind eq "rail" ? [list $y1 $y2] : [list $x1 $x2]}] low high
        set layer [dict get $label layer]
        lassign [strap_via $layer] strap via side margin

        # pad a line too narrow for the via
        set pad_low $low
        set pad_high $high
        set need [expr {$side + 2 * $margin}]
        if {$high - $low < $need} {
            set pad_low [expr {$low - ($need - ($high - $low)) / 2}]
            set pad_high [expr {$pad_low + $need}]
        }
        set width [expr {max([internal $strap_width], $need)}]
        set line [dict create name [dict get $label name] layer $layer strap $strap \
            via $via margin $margin low $low high $high pad_low $pad_low pad_high $pad_high \
            width $width]
        if {$line ni $lines} {
            lappend lines $line
        }
    }

    # refuse lines of two ports that meet, here or in the next tile, and pads that would
    set pitch [dict get $tile [expr {$kind eq "rail" ? "height" : "width"}]]
    set next [expr {$kind eq "rail" ? "row" : "column"}]
    foreach line $lines {
        foreach other $lines {
            if {[dict get $other name] eq [dict get $line name] ||
                    [dict get $other layer] ne [dict get $line layer]} {
                continue
            }
            foreach shift [list [expr {-$pitch}] 0 $pitch] {
                set where [expr {$shift == 0 ? "" : " of the next $next"}]
                set low [expr {[dict get $other low] + $shift}]
                set high [expr {[dict get $other high] + $shift}]
                if {[dict get $line low] <= $high && [dict get $line high] >= $low} {
                    fail array -cell "the [dict get $line name] $kind of $cell touches the\
                        [dict get $other name] $kind$where"
                }
                if {[dict get $line pad_low] <= $high && [dict get $line pad_high] >= $low} {
                    fail array -cell "the via pad of the [dict get $line name] $kind of $cell\
                        would touch the [dict get $other name] $kind$where"
                }
            }
        }
    }
    return [strap_sequence $lines ${kind}s $cell]
}

# Plan the straps of the rails or columns as shapes {layer along1 across1
# along2 across2}, where along runs with the lines and across between them.
proc ::suwik::plan_straps {tile kind length count} {
    variable strap_space
    variable strap_overhang
    set space [internal $strap_space]
    set overhang [internal $strap_overhang]
    set pitch [dict get $tile [expr {$kind eq "rail" ? "height" : "width"}]]
    set last [expr {($count - 1) * $pitch}]
    set shapes {}
    set cuts {}
    set pins {}
    set low_edge [expr {-$space}]
    set high_edge [expr {$length + $space}]
    foreach line [plan_lines $tile $kind] {
        set width [dict get $line width]
        set spans [list [list [expr {$low_edge - $width}] $low_edge]]
        set low_edge [expr {$low_edge - $width - $space}]
        if {$kind eq "rail"} {
            lappend spans [list $high_edge [expr {$high_edge + $width}]]
            set high_edge [expr {$high_edge + $width + $space}]
        }
        dict with line {
            foreach span $spans {
                lassign $span along1 along2
                set strap_shape [list $strap $along1 [expr {$pad_low - $overhang}] \
                    $along2 [expr {$last + $pad_high + $overhang}]]
                lappend shapes $strap_shape
                if {![dict exists $pins $name]} {
                    dict set pins $name $strap_shape
                }

                # run each line out across its strap and put a via on it
                lassign [expr {$along1 < 0 ? [list $along1 0] : [list $length $along2]}] \
                    reach1 reach2
                for {set i 0} {$i < $count} {incr i} {
                    set offset [expr {$i * $pitch}]
                    lappend shapes \
                        [list $layer $reach1 [expr {$offset + $low}] $reach2 [expr {$offset + $high}]] \
                        [list $layer $along1 [expr {$offset + $pad_low}] \
                            $along2 [expr {$offset + $pad_high}]]
                    lappend cuts [list $via [expr {$along1 + $margin}] \
                        [expr {$offset + $pad_low + $margin}] \
                        [expr {$along2 - $margin}] [expr {$offset + $pad_high - $margin}]]
                }
            }
        }
    }
    return [list $shapes $cuts $pins]
}

# lay out instances, straps, vias and labels; nothing is drawn yet
proc ::suwik::plan_array {tile filler order rows cols ring} {
    set cell [dict get $tile name]
    set width [dict get $tile width]
    set height [dict get $tile height]
    set count [llength $order]
    set total_rows [expr {$rows + 2 * $ring}]
    set total_cols [expr {$cols + 2 * $ring}]

    # number the ports, a per-tile port once per active tile
    set ports {}
    dict for {text port} [dict get $tile ports] {
        if {[dict get $port class] eq "tile"} {
            for {set k 0} {$k < $count} {incr k} {
                lappend ports "$text\[$k\]"
            }
        } else {
            lappend ports $text
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        fail array -cell "a numbered per-tile port of $cell repeats another port of $cell"
    }

    # place the tiles, active ones by thermometer index
    set indices {}
    set k 0
    foreach entry $order {
        lassign $entry row col
        dict set indices [expr {$row + $ring}],[expr {$col + $ring}] $k
        incr k
    }
    set instances {}
    set labels {}
    set pins {}
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set col 0} {$col < $total_cols} {incr col} {
            set x [expr {$col * $width}]
            set y [expr {$row * $height}]
            if {![dict exists $indices $row,$col]} {
                lappend instances [dict create instance_name dummy_${row}_$col \
                    cell_name [dict get $filler name] x $x y $y \
                    nets [dict keys [dict get $filler ports]]]
                continue
            }
            set k [dict get $indices $row,$col]
            set nets {}
            dict for {text port} [dict get $tile ports] {
                lappend nets [expr {[dict get $port class] eq "tile" ? "$text\[$k\]" : $text}]
            }
            lappend instances [dict create instance_name tile_${row}_$col \
                cell_name $cell x $x y $y nets $nets]

            # label the tile's own pins where the tile has them
            foreach label [dict get $tile labels] {
                if {[dict get $label class] ne "tile"} {
                    continue
                }
                lassign [dict get $label box] x1 y1 x2 y2
                set text [dict get $label name]
                set pin [list [dict get $label layer] \
                    [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
                lappend pins $pin
                lappend labels [list "$text\[$k\]" {*}$pin [dict get $tile ports $text]]
            }
        }
    }

    # strap rails at both sides and columns below
    set right [expr {$total_cols * $width}]
    set top [expr {$total_rows * $height}]
    lassign [plan_straps $tile rail $right $total_rows] shapes cuts strap_pins
    lassign [plan_straps $tile column $top $total_cols] column_shapes column_cuts column_pins
    foreach shape $column_shapes {
        lassign $shape layer along1 across1 along2 across2
        lappend shapes [list $layer $across1 $along1 $across2 $along2]
    }
    foreach cut $column_cuts {
        lassign $cut via along1 across1 along2 across2
        lappend cuts [list $via $across1 $along1 $across2 $along2]
    }
    dict for {text shape} $column_pins {
        if {![dict exists $strap_pins $text]} {
            lassign $shape layer along1 across1 along2 across2
            dict set strap_pins $text [list $layer $across1 $along1 $across2 $along2]
        }
    }

    # label each shared port once, on its first strap
    dict for {text shape} $strap_pins {
        lappend labels [list $text {*}$shape [dict get $tile ports $text]]
    }
    return [dict create ports $ports instances $instances shapes [list {*}$shapes {*}$pins] \
        cuts $cuts labels $labels]
}

# draw a planned array in a new cell
proc ::suwik::draw_array {name plan} {
    cellname create $name
    load $name -silent

    # place and name the tiles
    foreach instance [dict get $plan instances] {
        dict with instance {
            box values ${x}i ${y}i ${x}i ${y}i
            getcell $cell_name
            identify $instance_name
        }
    }

    # paint metal first and vias over it
    foreach shape [list {*}[dict get $plan shapes] {*}[dict get $plan cuts]] {
        lassign $shape layer x1 y1 x2 y2
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        paint $layer
    }

    # make the port labels in port order
    set numbers {}
    set number 1
    foreach port [dict get $plan ports] {
        dict set numbers $port $number
        incr number
    }
    foreach label [dict get $plan labels] {
        lassign $label text layer x1 y1 x2 y2 port
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        label $text c $layer
        port make [dict get $numbers $text]
        foreach option {port_class port_use} {
            set value [dict get $port $option]
            if {$value ne "default"} {
                port [string range $option 5 end] $value
            }
        }
    }

    # Magic reports a failed port command without an error, so read the ports back.
    set made {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend made [port $index name]
        set index [port $index next]
    }
    if {$made ne [dict get $plan ports]} {
        error "the ports made were $made"
    }
    select clear
}
