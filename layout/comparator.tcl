# Comparator layout

set netlist_path [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "build/design/comparator.spice"}]
set output_dir [expr {[info exists env(OUTPUT)] ? $env(OUTPUT) : "build/layout"}]
file mkdir $output_dir

# Row order, left to right
# An entry is {device NAME}, {part NAME COUNT} for one of COUNT equal parts of
# a device, {pair A B} for an ABBA row of unit fingers with dummies at both
# ends and every second finger mirrored, so that neighbours face each other
# with like terminals, {matched A B ...} for devices in one row with dummies
# at both ends and the second half mirrored, {mirror A B ...} for devices
# whose second half is the mirror image of the first, {space NAME} for the
# gap that lines a block up with its other half in the other row, {mark NAME}
# for a place that later steps refer to, or {section NAME} for the start of a
# group of blocks with a channel of its own.
# The chopper drivers stand beside their switches and the preamp tail in two
# halves beside the input pair, over the loads. With the tail between them the
# switch drives ran 125 um and the chopper took 5 ns to cross.
set top_row {
    {section switching}
    {device XMchop_bar_p}
    {device XMdirect_select_up_a} {device XMdirect_select_up_b} {device XMdirect_delay_p} {device XMdirect_late_p}
    {device XMcross_select_up_a} {device XMcross_select_up_b} {device XMcross_delay_p} {device XMcross_late_p}
    {device XMdirect_bar_p} {device XMdirect_drive_p} {device XMcross_bar_p} {device XMcross_drive_p}
    {space chopper} {mark chopper_start}
    {matched XMswitch_direct_p_p XMswitch_cross_p_p XMswitch_cross_n_p XMswitch_direct_n_p}
    {mark chopper_end}
    {section amplifier}
    {space preamp} {mark preamp_start}
    {part XMtail 2} {pair XMinput_p XMinput_n} {part XMtail 2}
    {mark preamp_end}
    {section latching}
    {space strongarm} {mark strongarm_start}
    {pair XMlatch_input_p XMlatch_input_n} {pair XMlatch_up_p XMlatch_up_n}
    {device XMlatch_tail} {device XMclock_bar_p}
    {device XMequalize_delay_p} {device XMequalize_late_p} {device XMequalize_nor_up_a} {device XMequalize_nor_up_b}
    {mark strongarm_end}
    {space latch} {mark latch_start}
    {mirror XMset_bar_p XMhold_p_up XMhold_p_keep_up XMhold_n_keep_up XMhold_n_up XMreset_bar_p}
    {mark latch_end}
}
set bottom_row {
    {section switching}
    {device XMchop_bar_n}
    {device XMdirect_select_down_a} {device XMdirect_select_down_b} {device XMdirect_delay_n} {device XMdirect_late_n}
    {device XMcross_select_down_a} {device XMcross_select_down_b} {device XMcross_delay_n} {device XMcross_late_n}
    {device XMdirect_bar_n} {device XMdirect_drive_n} {device XMcross_bar_n} {device XMcross_drive_n}
    {space chopper} {mark chopper_start}
    {matched XMswitch_direct_p_n_outer XMswitch_direct_p_n_inner XMswitch_cross_p_n_outer XMswitch_cross_p_n_inner
        XMswitch_cross_n_n_inner XMswitch_cross_n_n_outer XMswitch_direct_n_n_inner XMswitch_direct_n_n_outer}
    {mark chopper_end}
    {section amplifier}
    {space preamp} {mark preamp_start}
    {pair XMload_n XMload_p} {pair XMcross_load_n XMcross_load_p} {mirror XMequalize_p XMequalize_n}
    {mark preamp_end}
    {section latching}
    {space strongarm} {mark strongarm_start}
    {mirror XMreset_internal_p XMreset_decision_p XMreset_decision_n XMreset_internal_n}
    {device XMclock_bar_n} {pair XMlatch_down_n XMlatch_down_p}
    {device XMequalize_delay_n} {device XMequalize_late_n} {device XMequalize_nor_down_a} {device XMequalize_nor_down_b}
    {mark strongarm_end}
    {space latch} {mark latch_start}
    {mirror XMset_bar_n XMhold_p_pull XMhold_p_keep XMhold_n_keep XMhold_n_pull XMreset_bar_n}
    {mark latch_end}
}

# Sections
# Each section has its own channel, so that a stub crosses only the tracks of
# its own section. In one channel along the whole cell the StrongARM's stubs
# crossed 67 tracks and its decision nets carried 40 fF.
set sections {switching amplifier latching}

# Capacitors over the preamp, left to right, each half the mirror image of the other
set capacitors {XCload_p XCneutral_p XCneutral_n XCload_n}

# Channel tracks
# Each half of a pair has its own track with a ground track after it, so that
# both halves see the same neighbours over the same length and the halves of
# the preamp and latch outputs do not load each other.
# With one track per net in netlist order the halves differed by a few
# femtofarads, and the extracted comparator then decided the same way in both
# chop phases for a 1 mV input.
set paired_tracks {pre_p gate_p INP direct_p_stack cross_p_stack decision_p latch_int_p set_b hold_p OUTP direct direct_b}

# Space the tracks of the preamp, chopper and latch outputs and the switch drives
# At the minimum Metal3 spacing a track couples about 0.2 fF/um to each
# neighbouring ground track, which made most of these nets' load. The direct
# and cross drives get ground tracks as well, because side by side they swing
# in opposite directions at each chop and slowed the switches by nanoseconds.
set sensitive_tracks {pre_p gate_p decision_p latch_int_p direct direct_b}
set sensitive_steps 2

set regions {chopper preamp strongarm latch}
set region_section {chopper switching preamp amplifier strongarm latching latch latching}
set pairs {
    {INP INN} {gate_p gate_n} {pre_p pre_n} {decision_p decision_n}
    {latch_int_p latch_int_n} {set_b reset_b} {OUTP OUTN} {hold_p hold_n}
    {direct cross} {direct_b cross_b} {direct_stack cross_stack}
    {direct_select cross_select} {direct_delayed cross_delayed} {direct_late cross_late}
    {direct_p_stack direct_n_stack} {cross_p_stack cross_n_stack}
}

# Geometry in um
set track_pitch 0.42
set via_end 0.145
set side_offset 0.5
set device_gap 0.8
set well_gap 2.6
set section_gap 4.0

# Space the chopper switches apart
# Every terminal reaches its track on a stub across the channel, and a stub
# beside another switch's stub couples a fraction of a femtofarad to it, enough
# to move the held input by a millivolt at each chopper edge.
set matched_gap 2.0

# Units of a pair face each other with like terminals, so they can sit close.
# Where units of the two devices face each other, the stubs of the two halves
# of a differential net run side by side across the channel. In the top row
# they run its full height, and at 0.6 um they coupled about 3 fF per pair of
# stubs between the preamp outputs, so those units stand further apart.
set facing_gap 0.6
set split_gap [dict create top 2.4 bottom 1.2]
set dummy_gap 1.0

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc draw {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half_x half_y} {
    draw $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string index $text end]
    if {[dict exists $scale $suffix]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $suffix] * 1e6}]
    }
    return [expr {$text * 1e6}]
}

# Read the netlisted schematic
puts "comparator layout: reading $netlist_path"
set ports {}
set handle [open $netlist_path]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set devices [dict create]
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {
        set ports [lrange $words 2 end]
        continue
    }
    set model [lindex $words 5]
    if {$model eq "sg13_lv_nmos" || $model eq "sg13_lv_pmos"} {
        set entry [dict create model $model d [lindex $words 1] g [lindex $words 2] \
            s [lindex $words 3] b [lindex $words 4] ng 1]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            if {$key in {w l}} {dict set entry $key [spice_value $value]}
            if {$key eq "ng"} {dict set entry ng $value}
        }
        dict set devices [lindex $words 0] $entry
    } elseif {[lindex $words 3] eq "cap_cmim"} {
        set entry [dict create model cap_cmim top [lindex $words 1] bottom [lindex $words 2]]
        foreach word [lrange $words 4 end] {
            lassign [split $word =] key value
            if {$key in {w l}} {dict set entry $key [spice_value $value]}
        }
        dict set devices [lindex $words 0] $entry
    }
}
puts "comparator layout: [dict size $devices] devices, ports $ports"

# Split a matched device into units
# The units are as large as an even count allows, because every unit takes
# its own stubs across the channel. With four or more units per device the
# row runs ABBA BAAB and puts one device's unit at each end. Otherwise the
# same device ends the row at both sides, and the dummies stand further off
# so that they load it less.
proc unit_fingers {fingers} {
    for {set unit 8} {$unit >= 1} {incr unit -1} {
        if {$fingers % $unit == 0 && ($fingers / $unit) % 2 == 0} {return $unit}
    }
    error "$fingers fingers can't be split into an even number of units"
}

# Expand rows into drawn units
# A unit is {model w l nf d g s b gap mirrored}, w for one finger. Dummies
# tie every terminal to the bulk.
proc unit_of {name fingers} {
    global devices
    set device [dict get $devices $name]
    dict with device {
        return [list $model [expr {$w / $ng}] $l $fingers $d $g $s $b]
    }
}

proc dummy_of {unit} {
    lassign $unit model w l nf d g s b
    return [list $model $w $l 1 $b $b $b $b]
}

proc expand_row {row side} {
    global devices matched_gap dummy_gap facing_gap split_gap
    set units {}
    set placed {}
    foreach entry $row {
        set kind [lindex $entry 0]
        set names [lrange $entry 1 end]
        if {$kind in {mark space section}} {
            lappend units $entry
            continue
        }
        if {$kind eq "part"} {
            lassign $names name parts
            set names [list $name]
        }
        foreach name $names {
            if {![dict exists $devices $name]} {error "device $name is not in the schematic"}
            if {$name ni $placed} {lappend placed $name}
        }
        if {$kind in {pair matched mirror}} {lappend units [list mark block:[lindex $names 0]:start]}
        switch $kind {
            device {
                set name [lindex $names 0]
                lappend units [unit_of $name [dict get $devices $name ng]]
            }
            part {
                set fingers [dict get $devices $name ng]
                if {$fingers % $parts != 0} {error "$name can't be split into $parts parts"}
                lappend units [unit_of $name [expr {$fingers / $parts}]]
            }
            pair {
                lassign $names first second
                set fingers [dict get $devices $first ng]
                if {[dict get $devices $second ng] != $fingers} {error "$first and $second differ in fingers"}
                set unit_fingers [unit_fingers $fingers]
                set count [expr {$fingers / $unit_fingers}]
                set a [unit_of $first $unit_fingers]
                set b [unit_of $second $unit_fingers]
                set end_gap [expr {$count % 4 == 0 ? "" : $dummy_gap}]
                lappend units [list {*}[dummy_of $a] $end_gap 0]
                set order {}
                for {set k 0} {$k < 2 * $count} {incr k} {
                    set first_in_block [expr {($k / 4) % 2 == 0 ? $a : $b}]
                    set second_in_block [expr {($k / 4) % 2 == 0 ? $b : $a}]
                    lappend order [expr {$k % 4 == 0 || $k % 4 == 3 ? $first_in_block : $second_in_block}]
                }
                for {set k 0} {$k < 2 * $count} {incr k} {
                    set unit [lindex $order $k]
                    set gap [expr {$unit eq [lindex $order $k+1] ? $facing_gap : [dict get $split_gap $side]}]
                    if {$k == 2 * $count - 1} {set gap $end_gap}
                    lappend units [list {*}$unit $gap [expr {$k % 2}]]
                }
                lappend units [list {*}[dummy_of $a] "" 1]
            }
            matched {
                set members {}
                foreach name $names {
                    lappend members [unit_of $name [dict get $devices $name ng]]
                }
                set members [list [dummy_of [lindex $members 0]] {*}$members [dummy_of [lindex $members end]]]
                set half [expr {[llength $members] / 2}]
                set index 0
                foreach unit $members {
                    lappend units [list {*}$unit $matched_gap [expr {$index >= $half}]]
                    incr index
                }
            }
            mirror {
                set half [expr {[llength $names] / 2}]
                set index 0
                foreach name $names {
                    lappend units [list {*}[unit_of $name [dict get $devices $name ng]] "" [expr {$index >= $half}]]
                    incr index
                }
            }
            default {error "unknown row entry $kind"}
        }
        if {$kind in {pair matched mirror}} {lappend units [list mark block:[lindex $names 0]:end]}
    }
    return [list $units $placed]
}

# Generate each cell once
set cells [dict create]
proc generated_cell {model args} {
    global cells
    set key [list $model {*}$args]
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        set name generated_[dict size $cells]
        magic::gencell sg13g2::$model $name {*}$args
        select cell $name
        dict set cells $key [instance list celldef $name]
        delete
    }
    return [dict get $cells $key]
}

# Gates are contacted on the channel side only, which moves the diffusion off
# the cell's origin, away from the contact, by half the contact's extra reach.
# Under 0.3 um the contact columns reach past the channel, so the gate contact
# moves out to keep its Metal1 spacing to them.
proc gate_reach {w} {
    return [expr {$w < 0.3 ? 0.27 : 0.22}]
}

# The generator widens the diffusion at the contacts of a finger under 0.3 um
# and moves the contacts out, and moves the gate contact out as well when the
# gate is also under 0.3 um long.
proc drawn_reach {w l} {
    return [expr {[gate_reach $w] + ($w < 0.3 && $l < 0.3 ? (0.3 - $w) / 2.0 : 0.0)}]
}

proc column_pitch {w l} {
    return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
}

proc device_cell {model w l nf direction} {
    set contacts [expr {$direction > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    return [generated_cell $model w [format %.3f $w] l [format %.3f $l] nf $nf viagate 0 \
        gate_to_polycont [gate_reach $w] {*}$contacts]
}

# Terminal list: {net x y kind section}
set terminals {}
set marks [dict create]

proc add_terminal {net x y layer} {
    global terminals section
    lappend terminals [list $net $x $y $layer $section]
}

# Place one row of units
# The channel side of every diffusion lines up at edge_y. The top row turns
# its terminals down on Metal2, the bottom row up on Metal4.
proc place_row {row units edges direction} {
    global side_offset device_gap well_gap section_gap marks spacers drawing section
    set x 0.0
    set segments {}
    set ties {}
    set bulk_now ""
    set far_edge [tcl::mathfunc::max {*}[lmap edge [dict values $edges] {expr {$direction * $edge}}]]
    set far_edge [expr {$direction * $far_edge}]
    set index 0
    foreach unit $units {
        switch [lindex $unit 0] {
            section {
                if {$bulk_now ne ""} {
                    lset segments end 1 [expr {$x - $device_gap + 0.3}]
                    set x [expr {$x + $section_gap}]
                }
                set bulk_now ""
                set section [lindex $unit 1]
                if {[dict exists $spacers $row:$section]} {
                    set x [expr {$x + [dict get $spacers $row:$section]}]
                }
                dict set marks $row:${section}_start $x
                set edge_y [dict get $edges $section]
                continue
            }
            mark {
                dict set marks $row:[lindex $unit 1] $x
                continue
            }
            space {
                if {[dict exists $spacers $row:[lindex $unit 1]]} {
                    set x [expr {$x + [dict get $spacers $row:[lindex $unit 1]]}]
                }
                continue
            }
        }
        lassign $unit model w l nf d g s b gap mirrored
        if {$gap eq ""} {set gap $device_gap}
        if {$b ne $bulk_now} {
            if {$bulk_now ne ""} {
                lset segments end 1 [expr {$x - $device_gap + 0.3}]
                set x [expr {$x + $well_gap}]
            }
            lappend segments [list $x 0 $b [list [list $x $section]] $edge_y]
            set x [expr {$x + $device_gap}]
            set bulk_now $b
        }

        # A mirrored device has its gate stub on the left and its drain on the right
        set pitch [column_pitch $w $l]
        if {$mirrored eq "1"} {
            set side_x $x
            set first_column [expr {$x + $side_offset}]
        } else {
            set first_column $x
            set side_x [expr {$x + $nf * $pitch + $side_offset}]
        }
        set last_column [expr {$first_column + $nf * $pitch}]
        set next_x [expr {max($side_x, $last_column) + $gap}]
        set top [expr {$edge_y + $direction * ($w / 2.0 + max($w / 2.0, 0.26) + 0.8)}]
        if {$direction * ($top - $far_edge) > 0} {set far_edge $top}

        set center_x [expr {$first_column + $nf / 2.0 * $pitch}]
        set center_y [expr {$edge_y + $direction * $w / 2.0}]
        if {$drawing} {
            set cell [device_cell $model $w $l $nf $direction]
            box 0 0 0 0
            getcell $cell child 0 0 parent [um $center_x] [um [expr {$center_y - $direction * ([drawn_reach $w $l] - 0.03) / 2.0}]]
            identify device_${row}_$index
            incr index
        }

        # Source and drain columns alternate from the drain
        # Narrow columns get more Metal1 on the far side for the area rule. The
        # drain columns of a unit are strapped on Metal2 beyond the far side
        # of the diffusion and leave on one stub, away from the gate stub. A
        # column on the bulk's net runs straight to the well tap on Metal1.
        # Both keep the number of stubs across the channel down.
        set strap_y [expr {$center_y + $direction * (max($w / 2.0, 0.26) + 0.35)}]
        set drain_columns {}
        for {set i 0} {$i <= $nf} {incr i} {
            set from_drain [expr {$mirrored eq "1" ? $nf - $i : $i}]
            set column_x [expr {$first_column + $i * $pitch}]
            draw metal1 [expr {$column_x - 0.13}] [expr {$center_y - $direction * 0.105}] \
                [expr {$column_x + 0.13}] [expr {$center_y + $direction * max(0.25, $w / 2.0 - 0.045)}]
            if {$from_drain % 2 == 0} {
                lappend drain_columns $column_x
            } elseif {$s eq $b} {
                lappend ties [list $column_x $center_y]
            } else {
                add_terminal $s $column_x $center_y source
            }
        }
        if {$d eq $b} {
            foreach column_x $drain_columns {lappend ties [list $column_x $center_y]}
        } else {
            add_terminal $d [lindex $drain_columns [expr {$mirrored eq "1" ? "end" : 0}]] $center_y drain
        }
        if {[llength $drain_columns] > 1 && $d ne $b} {
            foreach column_x $drain_columns {
                draw metal2 [expr {$column_x - 0.1}] $center_y [expr {$column_x + 0.1}] [expr {$strap_y + $direction * 0.1}]
            }
            draw metal2 [expr {[lindex $drain_columns 0] - 0.1}] [expr {$strap_y - 0.1}] \
                [expr {[lindex $drain_columns end] + 0.1}] [expr {$strap_y + 0.1}]
        }

        # Join the channel-side gate contacts and take the gate out beside the device
        set gate_y [expr {$edge_y - $direction * [drawn_reach $w $l]}]
        set bar_low [expr {min($side_x, $first_column + $pitch / 2.0 - 0.1)}]
        set bar_high [expr {max($side_x, $last_column - $pitch / 2.0 + 0.1)}]
        draw metal1 $bar_low [expr {$gate_y - 0.08}] $bar_high [expr {$gate_y + 0.08}]
        square metal1 $side_x $gate_y 0.105 0.145
        square via1 $side_x $gate_y 0.1 0.1
        square metal2 $side_x $gate_y 0.1 0.145
        add_terminal $g $side_x $gate_y side
        set x $next_x
    }
    lset segments end 1 [expr {$x - $device_gap + 0.3}]
    dict set marks $row:${section}_end $x
    return [list $segments $far_edge $x $ties]
}

# Draw the well taps along the far side of a row
# A column tied to the tap keeps only the generator's short Metal2 pad, which
# is lengthened to the area rule.
proc draw_taps {segments far_edge direction ties} {
    set tap_low [expr {$far_edge + $direction * 0.5}]
    set tap_high [expr {$tap_low + $direction * 0.3}]
    set tap_mid [expr {($tap_low + $tap_high) / 2.0}]
    foreach tie $ties {
        lassign $tie x y
        draw metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tap_mid
        draw metal2 [expr {$x - 0.1}] [expr {$y - $direction * 0.6}] [expr {$x + 0.1}] [expr {$y + $direction * 0.12}]
    }
    foreach segment $segments {
        lassign $segment start end bulk stubs
        if {$direction > 0} {
            draw nsd [expr {$start - 0.3}] $tap_low $end $tap_high
            draw nsc [expr {$start - 0.23}] [expr {$tap_mid - 0.08}] [expr {$end - 0.07}] [expr {$tap_mid + 0.08}]
        } else {
            draw psd [expr {$start - 0.3}] $tap_low $end $tap_high
            draw psc [expr {$start - 0.23}] [expr {$tap_mid - 0.08}] [expr {$end - 0.07}] [expr {$tap_mid + 0.08}]
        }
        draw metal1 [expr {$start - 0.28}] [expr {$tap_mid - 0.08}] [expr {$end - 0.02}] [expr {$tap_mid + 0.08}]
        foreach stub $stubs {
            lassign $stub stub_x ::section
            square metal1 $stub_x $tap_mid 0.105 0.145
            square via1 $stub_x $tap_mid 0.1 0.1
            square metal2 $stub_x $tap_mid 0.1 0.145
            add_terminal $bulk $stub_x $tap_mid side
        }
    }
    return $tap_high
}

# Build the cell
load comparator -force
box 0 0 0 0
lassign [expand_row $top_row top] top_units top_names
lassign [expand_row $bottom_row bottom] bottom_units bottom_names
set drawn [concat $top_names $bottom_names $capacitors]
foreach name [dict keys $devices] {
    if {$name ni $drawn} {error "device $name has no place in the rows"}
}
set nets {}
foreach unit [concat $top_units $bottom_units] {
    foreach net [lrange $unit 4 7] {
        if {$net ni $nets && [lindex $unit 0] ni {mark space section}} {lappend nets $net}
    }
}
foreach name $capacitors {
    foreach net [list [dict get $devices $name top] [dict get $devices $name bottom]] {
        if {$net ni $nets} {lappend nets $net}
    }
}

proc partner {net} {
    global pairs
    foreach pair $pairs {
        lassign $pair first second
        if {$net eq $first} {return $second}
        if {$net eq $second} {return $first}
    }
    return $net
}

# Place the capacitors under the preamp loads
# The two halves are mirror images, each capacitor with its TopVia1 on the
# outer side. Each plate rises on Metal4 through the bottom row to the preamp
# lanes at the foot of the channel, and shifts outward first until it stands
# 0.6 um clear of every Metal4 stub of the bottom row. Dropped from above, the
# plates had crossed the top row and the whole channel.
proc clear_at {x} {
    global bottom_terminals terminals
    foreach terminal [concat $bottom_terminals $terminals] {
        if {abs([lindex $terminal 1] - $x) < 0.6} {return 0}
    }
    return 1
}

# Find the smallest outward shift that clears a drop
proc free_offset {center offset side} {
    while {![clear_at [expr {$center + $side * $offset}]]} {
        set offset [expr {$offset + 0.1}]
    }
    return $offset
}

proc drop_point {net x y stub_x} {
    square via4 $x $y 0.1 0.1
    square metal4 $x $y 0.1 0.145
    draw metal4 [expr {min($x, $stub_x) - 0.1}] [expr {$y - 0.145}] [expr {max($x, $stub_x) + 0.1}] [expr {$y + 0.145}]
    add_terminal $net $stub_x $y plate
}

proc place_capacitors {bottom_tap} {
    global capacitors devices marks drawing
    set center [expr {([dict get $marks bottom:preamp_start] + [dict get $marks bottom:preamp_end]) / 2.0}]
    set count [expr {[llength $capacitors] / 2}]
    set left [lreverse [lrange $capacitors 0 [expr {$count - 1}]]]
    set right [lrange $capacitors $count end]
    set edge 0.5
    foreach left_name $left right_name $right {
        set entry [dict get $devices $left_name]
        set half [expr {max([dict get $entry w], [dict get $entry l]) / 2.0}]
        set cap_offset [expr {$edge + $half + 0.6}]
        set via_offset [expr {$cap_offset + $half + 1.6}]
        set cap_y [expr {$bottom_tap - 2.1 - $half}]
        set plate_high [expr {$cap_y + [dict get $entry l] / 2.0 + 0.6}]
        foreach side {-1 1} name [list $left_name $right_name] {
            set entry [dict get $devices $name]
            set cap_x [expr {$center + $side * $cap_offset}]
            set via_x [expr {$center + $side * $via_offset}]
            if {$drawing} {
                set cell [generated_cell cap_cmim w [format %.3f [dict get $entry w]] l [format %.3f [dict get $entry l]]]
                box 0 0 0 0
                getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
                identify capacitor_$name
            }

            draw metal5 [expr {$cap_x - 0.3}] $plate_high [expr {$cap_x + 0.3}] [expr {$plate_high + 1.0}]
            set plate_stub [free_offset $center $cap_offset $side]
            drop_point [dict get $entry bottom] $cap_x [expr {$plate_high + 0.7}] [expr {$center + $side * $plate_stub}]

            draw metal6 [expr {$cap_x - $half}] [expr {$cap_y - $half}] [expr {$cap_x + $half}] [expr {$cap_y + $half}]
            draw metal6 $cap_x [expr {$cap_y - 0.85}] [expr {$via_x + $side * 0.9}] [expr {$cap_y + 0.85}]
            square via5 $via_x $cap_y 0.45 0.45
            square metal5 $via_x $cap_y 0.5 0.5
            set via_stub [free_offset $center $via_offset $side]
            drop_point [dict get $entry top] $via_x $cap_y [expr {$center + $side * $via_stub}]
        }
        set edge [expr {$via_offset + 2.6}]
    }
}

# Pack spans onto shared lanes
proc pack {groups} {
    global spans
    set lanes {}
    set ends {}
    foreach group [lsort -real -index 1 $groups] {
        lassign $group name low high
        set placed 0
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            if {[lindex $ends $i] + 1.0 < $low} {
                lset lanes $i [concat [lindex $lanes $i] [list $name]]
                lset ends $i $high
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend lanes [list $name]
            lappend ends $high
        }
    }
    return $lanes
}

# Join the preamp's top row above the channel
# The preamp outputs and gates are joined on Metal3 levels over their own
# row, from the input pair's drains and gates and the StrongARM input pair's
# gates, and each net leaves for the channel on one stub only. Every stub
# across the channel had carried 2 to 3 fF. The halves of each pair take
# mirrored levels, with the preamp outputs outermost, and nets whose reaches
# are apart share a level.
set joined_nets {pre_p pre_n gate_p gate_n}
proc join_preamp {edge_y} {
    global top_terminals marks joins joined_nets
    set low [dict get $marks top:preamp_start]
    set high [dict get $marks top:preamp_end]
    set groups [dict create]
    set kept {}
    foreach terminal $top_terminals {
        lassign $terminal net x y kind
        if {$kind ni {drain side} || $x < $low || $x > $high || $net ni $joined_nets} {
            lappend kept $terminal
            continue
        }
        if {![dict exists $groups $net]} {lappend kept $terminal}
        dict lappend groups $net $terminal
    }
    set top_terminals $kept

    # Pack each half onto levels
    set halves {first {} second {}}
    dict for {net members} $groups {
        if {[llength $members] < 2} continue
        set xs [lmap terminal $members {lindex $terminal 1}]
        set group [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set half [expr {[lsearch -exact [lmap pair $::pairs {lindex $pair 0}] $net] >= 0 ? "first" : "second"}]
        dict lappend halves $half $group
    }
    set outer {}
    foreach half {first second} {
        set groups_here [dict get $halves $half]
        set outermost [lsearch -index 0 -inline $groups_here [expr {$half eq "first" ? "pre_p" : "pre_n"}]]
        set rest [lsearch -index 0 -all -inline -not $groups_here [lindex $outermost 0]]
        set lanes [pack $rest]
        if {$outermost ne ""} {set lanes [list [list [lindex $outermost 0]] {*}$lanes]}
        dict set outer $half $lanes
    }
    set levels [concat [dict get $outer first] [lreverse [dict get $outer second]]]
    set level_of [dict create]
    set index 0
    foreach lane $levels {
        foreach net $lane {dict set level_of $net [expr {$edge_y + 0.5 + $index * 1.2}]}
        incr index
    }

    # Run the risers of both halves to the pair's outer level
    # Both halves then cross the same levels.
    set joins {}
    dict for {net level_y} $level_of {
        set partner_y [expr {[dict exists $level_of [partner $net]] ? [dict get $level_of [partner $net]] : $level_y}]
        lappend joins [list $net $level_y [expr {min($level_y, $partner_y)}] [expr {max($level_y, $partner_y)}] [dict get $groups $net]]
    }
}

proc draw_joins {} {
    global joins via_end
    foreach join $joins {
        lassign $join net level_y reach_low reach_high members
        set xs [lmap terminal $members {lindex $terminal 1}]
        draw metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level_y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level_y + 0.1}]
        foreach terminal $members {
            lassign $terminal name x y
            draw metal2 [expr {$x - 0.1}] [expr {min($y, $reach_low) - $via_end}] [expr {$x + 0.1}] [expr {max($y, $reach_high) + $via_end}]
            square via2 $x $level_y 0.1 0.1
        }
    }
}

# Place rows, wells, taps and capacitors
# The bottom row lies at the same height in every section, and the top row
# sits above its own section's channel. Both rows keep one line of taps.
proc place_all {top_edges bottom_edge} {
    global terminals top_units bottom_units top_terminals bottom_terminals cap_terminals
    global top_tap sections section
    set terminals {}
    lassign [place_row top $top_units $top_edges 1] top_segments top_far top_end top_ties
    set top_tap [draw_taps $top_segments $top_far 1 $top_ties]
    foreach segment $top_segments {
        lassign $segment start end bulk stubs edge_y
        draw nwell [expr {$start - 0.6}] [expr {$edge_y - 0.5}] [expr {$end + 0.3}] [expr {$top_tap + 0.4}]
    }
    set top_terminals $terminals

    set terminals {}
    set bottom_edges [dict create]
    foreach name $sections {dict set bottom_edges $name $bottom_edge}
    lassign [place_row bottom $bottom_units $bottom_edges -1] bottom_segments bottom_far bottom_end bottom_ties
    set bottom_stubs [concat {*}[lmap segment $bottom_segments {lindex $segment 3}]]
    set bottom_segments [list [list [lindex $bottom_segments 0 0] [lindex $bottom_segments end 1] VSSA $bottom_stubs]]
    set bottom_tap [draw_taps $bottom_segments $bottom_far -1 $bottom_ties]
    set bottom_terminals $terminals

    set terminals {}
    set section amplifier
    place_capacitors $bottom_tap
    set cap_terminals $terminals

    join_preamp [dict get $top_edges amplifier]
}

# Line the sections and matched blocks up in both rows
# A section starts at the same place in both rows. Each block starts at the
# same place in both rows and the narrower half is centred over the wider, so
# that the blocks' mirror axes coincide.
puts "comparator layout: planning the rows"
set drawing 0
set spacers [dict create]
set planned_edges [dict create]
foreach name $sections {dict set planned_edges $name 10.0}
set alignments {}
foreach name $sections {
    lappend alignments [list $name $name]
    foreach region $regions {
        if {[dict get $region_section $region] eq $name} {lappend alignments [list $region ""]}
    }
}
foreach alignment $alignments {
    lassign $alignment region section_name
    place_all $planned_edges -1.0
    set start [expr {max([dict get $marks top:${region}_start], [dict get $marks bottom:${region}_start])}]
    if {$section_name ne ""} {
        foreach row {top bottom} {
            dict set spacers $row:$region [expr {$start - [dict get $marks $row:${region}_start]}]
        }
        continue
    }
    set widths {}
    foreach row {top bottom} {
        lappend widths [expr {[dict get $marks $row:${region}_end] - [dict get $marks $row:${region}_start]}]
    }
    set widest [tcl::mathfunc::max {*}$widths]
    foreach row {top bottom} width $widths {
        dict set spacers $row:$region [expr {$start - [dict get $marks $row:${region}_start] + ($widest - $width) / 2.0}]
    }
}
place_all $planned_edges -1.0

# Find the reach of each net in each section
# A net that reaches more than one section, other than the supplies, passes
# between them on one track at the same height in every channel.
proc key {section net} {
    return "$section $net"
}
set all_terminals [concat $top_terminals $bottom_terminals $cap_terminals]
set spans [dict create]
set section_reach [dict create]
set net_sections [dict create]
foreach terminal $all_terminals {
    lassign $terminal net x y kind section
    foreach item [list [list spans [key $section $net]] [list section_reach $section]] {
        lassign $item table name
        if {[dict exists [set $table] $name]} {
            lassign [dict get [set $table] $name] low high
            dict set $table $name [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set $table $name [list $x $x]
        }
    }
    if {![dict exists $net_sections $net] || $section ni [dict get $net_sections $net]} {
        dict lappend net_sections $net $section
    }
}
set passing {}
dict for {net reached} $net_sections {
    if {[llength $reached] > 1 && $net ni {VSSA VDDA}} {lappend passing $net}
}

# Join a passing net's reaches into one span and share it with each section
foreach net $passing {
    set low 1e9
    set high -1e9
    foreach name [dict get $net_sections $net] {
        lassign [dict get $spans [key $name $net]] section_low section_high
        set low [expr {min($low, $section_low)}]
        set high [expr {max($high, $section_high)}]
    }
    foreach name $sections {
        lassign [dict get $section_reach $name] section_low section_high
        if {$high >= $section_low && $low <= $section_high} {
            dict set spans [key $name $net] [list $low $high]
            if {$name ni [dict get $net_sections $net]} {dict lappend net_sections $net $name}
        }
    }
}

# Give both halves of a pair the same span
dict for {name span} $spans {
    lassign $name section net
    set other [key $section [partner $net]]
    if {$other eq $name || ![dict exists $spans $other]} continue
    lassign $span low_first high_first
    lassign [dict get $spans $other] low_second high_second
    set joined [list [expr {min($low_first, $low_second)}] [expr {max($high_first, $high_second)}]]
    dict set spans $name $joined
    dict set spans $other $joined
}

# Run tracks across the matched blocks they meet
# The blocks are drawn as their own mirror images, and a track that stopped
# inside one would cross the stubs of one half only. Every stub of the top row
# runs down across the channel, so a track that meets a top block runs across
# it. A bottom stub rises only to its own lane, so a track runs across a
# bottom block only where its own net or partner has a stub there. Extending
# every track over the whole width of both rows had carried the preamp's gate
# tracks across the loads.
proc has_terminal {terminals net low high} {
    foreach terminal $terminals {
        lassign $terminal name x
        if {($name eq $net || $name eq [partner $net]) && $x >= $low && $x <= $high} {return 1}
    }
    return 0
}
set reach $spans
dict for {name span} $reach {
    lassign $name section net
    if {$net in {VSSA VDDA}} continue
    lassign $span low high
    foreach row {top bottom} {
        foreach block_key [dict keys $marks $row:block:*:start] {
            set region_low [dict get $marks $block_key]
            set region_high [dict get $marks [string range $block_key 0 end-5]end]
            if {$high <= $region_low || $low >= $region_high} continue
            if {$row eq "bottom" && ![has_terminal $bottom_terminals $net $region_low $region_high]} continue
            foreach other [dict keys $spans "* $net"] {
                lassign [dict get $spans $other] low_now high_now
                dict set spans $other [list [expr {min($low_now, $region_low)}] [expr {max($high_now, $region_high)}]]
            }
        }
    }
}

# Pack the tracks
# Nets whose spans are apart share a track. From the bottom up each channel
# holds ground, the pairs with a ground track after each half, the other nets
# and the supply, so that the many ground and supply stubs stay short. The
# passing pairs come first, at the same height in every section they reach,
# and the lane of the first net in paired_tracks, which the bottom row loads
# most, lies lowest. A lane takes the lowest free tracks of its sections.
set occupied [dict create]
foreach name $sections {dict set occupied $name {0 1}}
proc take_tracks {names size} {
    global occupied
    for {set start 1} {$start < 1000} {incr start} {
        set free 1
        foreach name $names {
            foreach index [dict get $occupied $name] {
                if {$index >= $start && $index < $start + $size} {set free 0}
            }
        }
        if {$free} {
            foreach name $names {
                for {set index $start} {$index < $start + $size} {incr index} {dict lappend occupied $name $index}
            }
            return $start
        }
    }
    error "no free tracks for a lane of $size"
}
proc track_at {index} {
    global channel_low track_pitch
    return [expr {$channel_low + $index * $track_pitch}]
}
set channel_low 0.0
set track_y [dict create]
foreach name $sections {dict set track_y [key $name VSSA] [list [track_at 1]]}

proc lay_pairs {lane_sections groups} {
    global paired_tracks sensitive_tracks sensitive_steps track_y
    set lanes [pack $groups]
    set first_lane 0
    for {set i 0} {$i < [llength $lanes]} {incr i} {
        if {[lindex $paired_tracks 0] in [lindex $lanes $i]} {set first_lane $i}
    }
    foreach lane [list [lindex $lanes $first_lane] {*}[lreplace $lanes $first_lane $first_lane]] {
        set steps 1
        foreach net $lane {
            if {$net in $sensitive_tracks} {set steps $sensitive_steps}
        }
        set start [take_tracks $lane_sections [expr {4 * $steps}]]
        set offsets [list [expr {$steps - 1}] [expr {2 * $steps - 1}] [expr {3 * $steps - 1}] [expr {4 * $steps - 1}]]
        lassign [lmap offset $offsets {track_at [expr {$start + $offset}]}] y_first shield_first y_second shield_second
        foreach name $lane_sections {
            dict lappend track_y [key $name VSSA] $shield_first $shield_second
            foreach net $lane {
                dict lappend track_y [key $name $net] $y_first
                dict lappend track_y [key $name [partner $net]] $y_second
            }
        }
    }
}

proc pair_groups {section nets} {
    global paired_tracks spans
    set groups {}
    foreach net $paired_tracks {
        if {$net in $nets && [dict exists $spans [key $section $net]]} {
            lappend groups [list $net {*}[dict get $spans [key $section $net]]]
        }
    }
    return $groups
}

foreach net $paired_tracks {
    if {$net in $passing} {
        lay_pairs [dict get $net_sections $net] [pair_groups [lindex [dict get $net_sections $net] 0] [list $net]]
    }
}
set paired {}
foreach net $paired_tracks {lappend paired $net [partner $net]}

# Lay a passing net without a partner on one track through all its sections
foreach net $passing {
    if {$net in $paired} continue
    set y [track_at [take_tracks [dict get $net_sections $net] 1]]
    foreach name [dict get $net_sections $net] {dict lappend track_y [key $name $net] $y}
}
set track_total 0
set top_edges [dict create]
foreach name $sections {
    set local {}
    dict for {span_key span} $spans {
        lassign $span_key section net
        if {$section eq $name && $net ni $passing && $net ni {VSSA VDDA}} {lappend local $net}
    }
    lay_pairs [list $name] [pair_groups $name $local]
    set singles {}
    foreach net $local {
        if {$net ni $paired} {lappend singles [list $net {*}[dict get $spans [key $name $net]]]}
    }
    foreach lane [pack $singles] {
        set y [track_at [take_tracks [list $name] 1]]
        foreach net $lane {dict lappend track_y [key $name $net] $y}
    }
    set top_index [tcl::mathfunc::max {*}[dict get $occupied $name]]
    dict set occupied $name [concat [dict get $occupied $name] [expr {$top_index + 1}]]
    dict set track_y [key $name VDDA] [list [track_at [expr {$top_index + 1}]]]
    lassign [dict get $section_reach $name] low high
    dict set spans [key $name VSSA] [list [expr {$low - 1.2}] [expr {$high + 1.2}]]
    dict set spans [key $name VDDA] [list $low $high]
    dict set top_edges $name [expr {[track_at [expr {$top_index + 2}]] + 0.8}]
    set track_total [expr {$track_total + $top_index + 1}]
    puts [format "comparator layout: %s channel of %d tracks" $name [expr {$top_index + 1}]]
}
set bottom_edge [expr {$channel_low - 0.8}]
foreach net $sensitive_tracks {
    foreach member [list $net [partner $net]] {
        set length 0.0
        foreach span_key [dict keys $spans "* $member"] {
            lassign [dict get $spans $span_key] low high
            set length [expr {max($length, $high - $low)}]
        }
        puts [format "comparator layout: %s track %.1f um" $member $length]
    }
}

# Draw everything
puts "comparator layout: placing the devices"
set drawing 1
place_all $top_edges $bottom_edge

draw_joins

# Lay the Metal3 tracks
# A passing net's track is drawn once over its whole span.
set drawn_tracks {}
dict for {span_key span} $spans {
    lassign $span low high
    foreach y [dict get $track_y $span_key] {
        set track [list [format %.3f $low] [format %.3f $high] [format %.3f $y]]
        if {$track in $drawn_tracks} continue
        lappend drawn_tracks $track
        draw metal3 [expr {$low - 0.2}] [expr {$y - 0.1}] [expr {max($high + 0.2, $low + 0.6)}] [expr {$y + 0.1}]
    }
}

# Drop the top row on Metal2
# A stub of one half of a pair runs on to its partner's track, so that both
# halves pass the same neighbours over the same length. With the n stubs
# ending one track short, direct_b and cross_b coupled 0.1 fF more to gate_p,
# enough to kick the held gates by a millivolt at each chop.
proc pair_tracks {section net} {
    global track_y
    set tracks [dict get $track_y [key $section $net]]
    set other [key $section [partner $net]]
    if {$other ne [key $section $net] && [dict exists $track_y $other]} {
        lappend tracks {*}[dict get $track_y $other]
    }
    return $tracks
}

foreach terminal $top_terminals {
    lassign $terminal net x y kind section
    set ty [tcl::mathfunc::max {*}[dict get $track_y [key $section $net]]]
    set reach [tcl::mathfunc::min $ty {*}[pair_tracks $section $net]]
    draw metal2 [expr {$x - 0.1}] [expr {$reach - $via_end}] [expr {$x + 0.1}] $y
    square via2 $x $ty 0.1 0.1
}

# Raise the bottom row on Metal4
# The pads under each via stack are lengthened to the area rule of Metal2 and Metal3.
foreach terminal $bottom_terminals {
    lassign $terminal net x y kind section
    set ty [tcl::mathfunc::min {*}[dict get $track_y [key $section $net]]]
    draw metal2 [expr {$x - 0.1}] [expr {$y - 0.26}] [expr {$x + 0.1}] [expr {$y + 0.5}]
    draw metal3 [expr {$x - 0.1}] [expr {$y - 0.26}] [expr {$x + 0.1}] [expr {$y + 0.5}]
    square via2 $x $y 0.1 0.1
    square via3 $x $y 0.1 0.1
    set reach [tcl::mathfunc::max $ty {*}[pair_tracks $section $net]]
    draw metal4 [expr {$x - 0.1}] [expr {$y - $via_end}] [expr {$x + 0.1}] [expr {$reach + $via_end}]
    square via3 $x $ty 0.1 0.1
}

# Raise the capacitor plates on Metal4
foreach terminal $cap_terminals {
    lassign $terminal net x y kind section
    set ty [tcl::mathfunc::min {*}[dict get $track_y [key $section $net]]]
    set reach [tcl::mathfunc::max $ty {*}[pair_tracks $section $net]]
    draw metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$reach + $via_end}]
    square via3 $x $ty 0.1 0.1
}

# Strap each section's ground tracks together at both ends
foreach name $sections {
    lassign [dict get $section_reach $name] low high
    set ys [dict get $track_y [key $name VSSA]]
    foreach x [list [expr {$low - 1.0}] [expr {$high + 1.0}]] {
        draw metal2 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - $via_end}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + $via_end}]
        foreach y $ys {square via2 $x $y 0.1 0.1}
    }
}

# Join the supply tracks of neighbouring sections
# Each supply track runs on into the gap, where a Metal2 jog between the two
# straps joins it to the next section's track.
foreach left [lrange $sections 0 end-1] right [lrange $sections 1 end] {
    set jog_x [expr {([lindex [dict get $section_reach $left] 1] + [lindex [dict get $section_reach $right] 0]) / 2.0}]
    set left_y [lindex [dict get $track_y [key $left VDDA]] 0]
    set right_y [lindex [dict get $track_y [key $right VDDA]] 0]
    draw metal3 [expr {[lindex [dict get $section_reach $left] 1] + 0.2}] [expr {$left_y - 0.1}] [expr {$jog_x + $via_end}] [expr {$left_y + 0.1}]
    draw metal3 [expr {$jog_x - $via_end}] [expr {$right_y - 0.1}] [expr {[lindex [dict get $section_reach $right] 0] - 0.2}] [expr {$right_y + 0.1}]
    draw metal2 [expr {$jog_x - 0.1}] [expr {min($left_y, $right_y) - $via_end}] [expr {$jog_x + 0.1}] [expr {max($left_y, $right_y) + $via_end}]
    square via2 $jog_x $left_y 0.1 0.1
    square via2 $jog_x $right_y 0.1 0.1
}

# Label the ports on their tracks
set port_index 1
foreach net $ports {
    set span_key [lindex [dict keys $spans "* $net"] 0]
    if {$span_key eq ""} {error "port $net reaches no device"}
    lassign [dict get $spans $span_key] low high
    set y [lindex [dict get $track_y $span_key] 0]
    draw metal3 $low [expr {$y - 0.1}] [expr {$low + 0.2}] [expr {$y + 0.1}]
    label $net c metal3
    port make $port_index
    incr port_index
}

# Check and write
select top cell
set bounds [box values]
puts "comparator layout: bounds $bounds um"
drc catchup
puts "comparator layout: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {puts "  [llength $boxes] x $why: [lrange $boxes 0 1]"}
gds write $output_dir/comparator.gds
puts "comparator layout: wrote $output_dir/comparator.gds"
quit -noprompt
