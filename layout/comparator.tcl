# Comparator layout

set netlist_path [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "build/design/comparator.spice"}]
set output_dir [expr {[info exists env(OUTPUT)] ? $env(OUTPUT) : "build/layout"}]
file mkdir $output_dir

# Rows, left to right
# {device NAME} is one device, {part NAME COUNT} one of COUNT equal parts of it,
# {pair A B} a common-centroid row A B B A of half devices with a dummy at each
# end and every second unit mirrored, so that neighbours face each other with
# like terminals, {matched A B ...} devices in one row with a dummy at each end
# and the second half mirrored, {mirror A B ...} devices whose second half is
# the mirror image of the first, {space UM} the gap that lines a block up with
# its other half in the other row, {mark NAME} a place that later steps refer
# to, and {section NAME} the start of a group of blocks with a channel of its own.
# The chopper drivers stand beside their switches and the preamp tail in two
# halves beside the input pair, over the loads. With the tail between them the
# switch drives ran 125 um and the chopper took 5 ns to cross.
set top_row {
    {section switching}
    {device XMchop_bar_p}
    {device XMdirect_select_up_a} {device XMdirect_select_up_b} {device XMdirect_delay_p} {device XMdirect_late_p}
    {device XMcross_select_up_a} {device XMcross_select_up_b} {device XMcross_delay_p} {device XMcross_late_p}
    {device XMdirect_bar_p} {device XMdirect_drive_p} {device XMcross_bar_p} {device XMcross_drive_p}
    {space 7.04}
    {matched XMswitch_direct_p_p XMswitch_cross_p_p XMswitch_cross_n_p XMswitch_direct_n_p}
    {section amplifier} {space 7.04}
    {mark preamp_start}
    {part XMtail 2} {pair XMinput_p XMinput_n} {part XMtail 2}
    {mark preamp_end}
    {section latching}
    {pair XMlatch_input_p XMlatch_input_n} {pair XMlatch_up_p XMlatch_up_n}
    {device XMlatch_tail} {device XMclock_bar_p}
    {device XMequalize_delay_p} {device XMequalize_late_p} {device XMequalize_nor_up_a} {device XMequalize_nor_up_b}
    {mirror XMset_bar_p XMhold_p_up XMhold_p_keep_up XMhold_n_keep_up XMhold_n_up XMreset_bar_p}
}
set bottom_row {
    {section switching}
    {device XMchop_bar_n}
    {device XMdirect_select_down_a} {device XMdirect_select_down_b} {device XMdirect_delay_n} {device XMdirect_late_n}
    {device XMcross_select_down_a} {device XMcross_select_down_b} {device XMcross_delay_n} {device XMcross_late_n}
    {device XMdirect_bar_n} {device XMdirect_drive_n} {device XMcross_bar_n} {device XMcross_drive_n}
    {space 4.08}
    {matched XMswitch_direct_p_n_outer XMswitch_direct_p_n_inner XMswitch_cross_p_n_outer XMswitch_cross_p_n_inner
        XMswitch_cross_n_n_inner XMswitch_cross_n_n_outer XMswitch_direct_n_n_inner XMswitch_direct_n_n_outer}
    {section amplifier} {space 9.52}
    {mark preamp_start}
    {pair XMload_n XMload_p} {pair XMcross_load_n XMcross_load_p} {mirror XMequalize_p XMequalize_n}
    {mark preamp_end}
    {section latching} {space 21.77}
    {mirror XMreset_internal_p XMreset_decision_p XMreset_decision_n XMreset_internal_n}
    {device XMclock_bar_n} {pair XMlatch_down_n XMlatch_down_p}
    {device XMequalize_delay_n} {device XMequalize_late_n} {device XMequalize_nor_down_a} {device XMequalize_nor_down_b}
    {space 12.25}
    {mirror XMset_bar_n XMhold_p_pull XMhold_p_keep XMhold_n_keep XMhold_n_pull XMreset_bar_n}
}

# Channel edges in um: the top row of each section, the bottom row everywhere
set top_edges {switching 20.96 amplifier 11.72 latching 17.6}
set bottom_edge -0.8

# Metal3 tracks: section, net, track numbers from the channel's foot, span in um
# Each section has its own channel, so that a stub crosses only the tracks of
# its own section. In one channel along the whole cell the StrongARM's stubs
# crossed 67 tracks and its decision nets carried 40 fF.
# Each half of a pair has its own track with a ground track after it, so that
# both halves see the same neighbours over the same length and the halves of
# the preamp and latch outputs do not load each other. With one track per net
# the halves differed by a few femtofarads, and the extracted comparator then
# decided the same way in both chop phases for a 1 mV input.
# The preamp, latch and switch drive tracks stand a free track from their
# ground tracks. At the minimum Metal3 spacing a track couples about 0.2 fF/um
# to each neighbour, which made most of these nets' load. The direct and cross
# drives get ground tracks as well, because side by side they swing in
# opposite directions at each chop and slowed the switches by nanoseconds.
# A net that reaches more than one section passes between them on one track at
# the same height, and a track runs across each mirrored block that it meets.
set tracks {
    switching VSSA {1 5 9 13 17 21 25 27 29 31 33 35 37} -1.2 67.41
    switching VDDA 47 0.0 66.21
    switching direct 3 8.77 69.22
    switching cross 7 8.77 69.22
    switching gate_p 11 35.04 135.56
    switching gate_n 15 35.04 135.56
    switching direct_b 19 19.64 62.18
    switching cross_b 23 19.64 62.18
    switching INP 26 35.04 69.22
    switching INN 28 35.04 69.22
    switching direct_p_stack 30 35.04 69.22
    switching direct_n_stack 32 35.04 69.22
    switching cross_p_stack 34 35.04 69.22
    switching cross_n_stack 36 35.04 69.22
    switching chop_b 38 0.8 15.96
    switching CHOP 39 2.32 5.66
    switching cross_late 39 6.96 21.91
    switching direct_stack 40 3.12 18.29
    switching direct_select 41 3.12 30.9
    switching cross_stack 42 3.12 18.29
    switching cross_select 43 3.12 30.9
    switching direct_late 44 6.96 21.91
    switching direct_delayed 45 7.76 22.92
    switching cross_delayed 46 7.76 22.92
    amplifier VSSA {1 5 9 13 17 20 22} 72.02 175.86
    amplifier VDDA 25 73.22 174.66
    amplifier pre_p 3 82.74 200.64
    amplifier pre_n 7 82.74 200.64
    amplifier gate_p 11 35.04 135.56
    amplifier gate_n 15 35.04 135.56
    amplifier equalize 18 161.3 236.54
    amplifier common 23 74.02 138.96
    amplifier VBP 24 109.72 174.66
    latching VSSA {1 5 9 13 17 22 26 28 30 32 34} 178.26 249.61
    latching VDDA 39 179.46 248.41
    latching pre_p 3 82.74 200.64
    latching pre_n 7 82.74 200.64
    latching decision_p 11 179.46 249.21
    latching decision_n 15 179.46 249.21
    latching equalize 18 161.3 236.54
    latching latch_int_p 20 179.46 216.94
    latching set_b 20 238.35 249.21
    latching latch_int_n 24 179.46 216.94
    latching reset_b 24 238.35 249.21
    latching hold_p 27 238.35 249.21
    latching hold_n 29 238.35 249.21
    latching OUTP 31 238.35 249.21
    latching OUTN 33 238.35 249.21
    latching latch_tail 35 179.46 216.94
    latching latch_b_late 35 220.67 237.55
    latching latch_b 36 179.46 230.75
    latching equalize_stack 36 234.73 237.05
    latching LATCH 37 200.64 235.74
    latching equalize_d1 38 216.99 233.93
}
set pairs {
    {INP INN} {gate_p gate_n} {pre_p pre_n} {decision_p decision_n}
    {latch_int_p latch_int_n} {set_b reset_b} {OUTP OUTN} {hold_p hold_n}
    {direct cross} {direct_b cross_b} {direct_stack cross_stack}
    {direct_select cross_select} {direct_delayed cross_delayed} {direct_late cross_late}
    {direct_p_stack direct_n_stack} {cross_p_stack cross_n_stack}
}

# Capacitors under the preamp loads, left to right
# Each plate rises on Metal4 through the bottom row to the preamp tracks at
# the foot of the channel, at the given distance in um from the preamp's
# centre, where it stands 0.6 um clear of every Metal4 stub of the bottom row.
# Dropped from above, the plates had crossed the top row and the whole channel.
set capacitors {
    XCload_p {13.2 13.9} XCneutral_p {3.9 6.5} XCneutral_n {3.0 6.5} XCload_n {11.3 13.9}
}

# Preamp levels above its top row, upward
# The preamp outputs and gates are joined on Metal3 over their own row, from
# the input pair's drains and gates and the StrongARM input pair's gates, and
# each net leaves for the channel on one stub only. Every stub across the
# channel had carried 2 to 3 fF.
set joined_levels {pre_p 0 gate_p 1 gate_n 2 pre_n 3}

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
set split_gap {top 2.4 bottom 1.2}
set dummy_gap 1.0

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc draw {layer x1 y1 x2 y2} {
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

proc track_y {index} {
    return [expr {$index * $::track_pitch}]
}

proc partner {net} {
    foreach pair $::pairs {
        lassign $pair first second
        if {$net eq $first} {return $second}
        if {$net eq $second} {return $first}
    }
    return $net
}

# Read the netlisted schematic
puts "comparator layout: reading $netlist_path"
set handle [open $netlist_path]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set ports {}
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
    } elseif {[lindex $words 3] eq "cap_cmim"} {
        set entry [dict create model cap_cmim top [lindex $words 1] bottom [lindex $words 2]]
    } else {
        continue
    }
    foreach word [lrange $words 4 end] {
        lassign [split $word =] key value
        if {$key in {w l}} {dict set entry $key [spice_value $value]}
        if {$key eq "ng"} {dict set entry ng $value}
    }
    dict set devices [lindex $words 0] $entry
}
puts "comparator layout: [dict size $devices] devices, ports $ports"

# Units
# A unit is {model w l nf d g s b gap mirrored}, w for one finger. Dummies tie
# every terminal to the bulk. An empty gap is the device gap.
proc unit_of {name fingers gap mirrored} {
    set device [dict get $::devices $name]
    dict with device {
        return [list $model [expr {$w / $ng}] $l $fingers $d $g $s $b $gap $mirrored]
    }
}

proc dummy_of {unit gap mirrored} {
    lassign $unit model w l nf d g s b
    return [list $model $w $l 1 $b $b $b $b $gap $mirrored]
}

proc expand_row {row side} {
    global devices
    set units {}
    foreach entry $row {
        set names [lrange $entry 1 end]
        switch [lindex $entry 0] {
            section - space - mark {
                lappend units $entry
            }
            device {
                set name [lindex $names 0]
                lappend units [unit_of $name [dict get $devices $name ng] "" 0]
            }
            part {
                lassign $names name parts
                lappend units [unit_of $name [expr {[dict get $devices $name ng] / $parts}] "" 0]
            }
            pair {
                lassign $names a b
                set fingers [expr {[dict get $devices $a ng] / 2}]
                if {[dict get $devices $b ng] != [dict get $devices $a ng] || [dict get $devices $a ng] % 2} {
                    error "$a and $b need the same even number of fingers"
                }
                set split [dict get $::split_gap $side]
                lappend units [dummy_of [unit_of $a 1 "" 0] $::dummy_gap 0]
                lappend units [unit_of $a $fingers $split 0] [unit_of $b $fingers $::facing_gap 1]
                lappend units [unit_of $b $fingers $split 0] [unit_of $a $fingers $::dummy_gap 1]
                lappend units [dummy_of [unit_of $a 1 "" 0] "" 1]
            }
            matched {
                set members [lmap name $names {unit_of $name [dict get $devices $name ng] $::matched_gap 0}]
                set members [list [dummy_of [lindex $members 0] $::matched_gap 0] {*}$members \
                    [dummy_of [lindex $members end] $::matched_gap 0]]
                set half [expr {[llength $members] / 2}]
                for {set k 0} {$k < [llength $members]} {incr k} {
                    lappend units [lreplace [lindex $members $k] end end [expr {$k >= $half}]]
                }
            }
            mirror {
                set half [expr {[llength $names] / 2}]
                for {set k 0} {$k < [llength $names]} {incr k} {
                    set name [lindex $names $k]
                    lappend units [unit_of $name [dict get $devices $name ng] "" [expr {$k >= $half}]]
                }
            }
            default {error "unknown row entry [lindex $entry 0]"}
        }
    }
    return $units
}

# Generate each device cell once
# Gates are contacted on the channel side only, which moves the diffusion off
# the cell's origin, away from the contact, by half the contact's extra reach.
# Under 0.3 um the contact columns reach past the channel, so the gate contact
# moves out to keep its Metal1 spacing to them. The generator also widens the
# diffusion at the contacts of a finger under 0.3 um and moves the contacts
# out, and moves the gate contact out as well when the gate is under 0.3 um.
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

proc gate_reach {w} {
    return [expr {$w < 0.3 ? 0.27 : 0.22}]
}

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

# Terminals: {net x y kind section}
set terminals {}
set marks [dict create]
proc add_terminal {net x y kind} {
    lappend ::terminals [list $net $x $y $kind $::section]
}

# Place one row of units
# The channel side of every diffusion lines up at the section's edge. The top
# row turns its terminals down on Metal2, the bottom row up on Metal4.
proc place_row {row units edges direction} {
    global side_offset device_gap well_gap section_gap marks section
    set x 0.0
    set segments {}
    set ties {}
    set bulk_now ""
    set far_edge [expr {$direction * [tcl::mathfunc::max {*}[lmap edge [dict values $edges] {expr {$direction * $edge}}]]}]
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
                set edge_y [dict get $edges $section]
                continue
            }
            space {
                set x [expr {$x + [lindex $unit 1]}]
                continue
            }
            mark {
                dict set marks $row:[lindex $unit 1] $x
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
        if {$mirrored} {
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
        set cell [device_cell $model $w $l $nf $direction]
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $center_x] [um [expr {$center_y - $direction * ([drawn_reach $w $l] - 0.03) / 2.0}]]
        identify device_${row}_$index
        incr index

        # Source and drain columns alternate from the drain
        # Narrow columns get more Metal1 on the far side for the area rule. The
        # drain columns of a unit are strapped on Metal2 beyond the far side
        # of the diffusion and leave on one stub, away from the gate stub. A
        # column on the bulk's net runs straight to the well tap on Metal1.
        # Both keep the number of stubs across the channel down.
        set strap_y [expr {$center_y + $direction * (max($w / 2.0, 0.26) + 0.35)}]
        set drain_columns {}
        for {set i 0} {$i <= $nf} {incr i} {
            set from_drain [expr {$mirrored ? $nf - $i : $i}]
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
            add_terminal $d [lindex $drain_columns [expr {$mirrored ? "end" : 0}]] $center_y drain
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
    return [list $segments $far_edge $ties]
}

# Draw the well taps along the far side of a row
# A column tied to the tap keeps only the generator's short Metal2 pad, which
# is lengthened to the area rule.
proc draw_taps {segments far_edge direction ties} {
    set tap_low [expr {$far_edge + $direction * 0.5}]
    set tap_high [expr {$tap_low + $direction * 0.3}]
    set tap_mid [expr {($tap_low + $tap_high) / 2.0}]
    set diffusion [expr {$direction > 0 ? {nsd nsc} : {psd psc}}]
    foreach tie $ties {
        lassign $tie x y
        draw metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $tap_mid
        draw metal2 [expr {$x - 0.1}] [expr {$y - $direction * 0.6}] [expr {$x + 0.1}] [expr {$y + $direction * 0.12}]
    }
    foreach segment $segments {
        lassign $segment start end bulk stubs
        draw [lindex $diffusion 0] [expr {$start - 0.3}] $tap_low $end $tap_high
        draw [lindex $diffusion 1] [expr {$start - 0.23}] [expr {$tap_mid - 0.08}] [expr {$end - 0.07}] [expr {$tap_mid + 0.08}]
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
set top_units [expand_row $top_row top]
set bottom_units [expand_row $bottom_row bottom]
set drawn [dict keys $capacitors]
foreach unit [concat $top_row $bottom_row] {
    if {[lindex $unit 0] in {device part pair matched mirror}} {lappend drawn {*}[lrange $unit 1 end]}
}
foreach name [dict keys $devices] {
    if {$name ni $drawn} {error "device $name has no place in the rows"}
}

# Top row, its n-wells and taps
puts "comparator layout: placing the devices"
lassign [place_row top $top_units $top_edges 1] top_segments top_far top_ties
set top_tap [draw_taps $top_segments $top_far 1 $top_ties]
foreach segment $top_segments {
    lassign $segment start end bulk stubs edge_y
    draw nwell [expr {$start - 0.6}] [expr {$edge_y - 0.5}] [expr {$end + 0.3}] [expr {$top_tap + 0.4}]
}
set top_terminals $terminals

# Bottom row, with one line of taps along its whole length
set terminals {}
set bottom_edges [dict map {name edge} $top_edges {set bottom_edge}]
lassign [place_row bottom $bottom_units $bottom_edges -1] bottom_segments bottom_far bottom_ties
set bottom_stubs [concat {*}[lmap segment $bottom_segments {lindex $segment 3}]]
set bottom_segments [list [list [lindex $bottom_segments 0 0] [lindex $bottom_segments end 1] VSSA $bottom_stubs]]
set bottom_tap [draw_taps $bottom_segments $bottom_far -1 $bottom_ties]
set bottom_terminals $terminals

# Capacitors
# The two halves are mirror images, each capacitor with its TopVia1 on the outer side.
proc drop_point {net x y stub_x} {
    square via4 $x $y 0.1 0.1
    square metal4 $x $y 0.1 0.145
    draw metal4 [expr {min($x, $stub_x) - 0.1}] [expr {$y - 0.145}] [expr {max($x, $stub_x) + 0.1}] [expr {$y + 0.145}]
    add_terminal $net $stub_x $y plate
}

set terminals {}
set section amplifier
set center [expr {([dict get $marks bottom:preamp_start] + [dict get $marks bottom:preamp_end]) / 2.0}]
set names [dict keys $capacitors]
set count [expr {[llength $names] / 2}]
set edge 0.5
foreach left [lreverse [lrange $names 0 $count-1]] right [lrange $names $count end] {
    set entry [dict get $devices $left]
    set half [expr {max([dict get $entry w], [dict get $entry l]) / 2.0}]
    set cap_offset [expr {$edge + $half + 0.6}]
    set via_offset [expr {$cap_offset + $half + 1.6}]
    set cap_y [expr {$bottom_tap - 2.1 - $half}]
    set plate_high [expr {$cap_y + [dict get $entry l] / 2.0 + 0.6}]
    foreach side {-1 1} name [list $left $right] {
        set entry [dict get $devices $name]
        lassign [dict get $capacitors $name] plate_stub via_stub
        set cap_x [expr {$center + $side * $cap_offset}]
        set via_x [expr {$center + $side * $via_offset}]
        set cell [generated_cell cap_cmim w [format %.3f [dict get $entry w]] l [format %.3f [dict get $entry l]]]
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
        identify capacitor_$name

        draw metal5 [expr {$cap_x - 0.3}] $plate_high [expr {$cap_x + 0.3}] [expr {$plate_high + 1.0}]
        drop_point [dict get $entry bottom] $cap_x [expr {$plate_high + 0.7}] [expr {$center + $side * $plate_stub}]
        draw metal6 [expr {$cap_x - $half}] [expr {$cap_y - $half}] [expr {$cap_x + $half}] [expr {$cap_y + $half}]
        draw metal6 $cap_x [expr {$cap_y - 0.85}] [expr {$via_x + $side * 0.9}] [expr {$cap_y + 0.85}]
        square via5 $via_x $cap_y 0.45 0.45
        square metal5 $via_x $cap_y 0.5 0.5
        drop_point [dict get $entry top] $via_x $cap_y [expr {$center + $side * $via_stub}]
    }
    set edge [expr {$via_offset + 2.6}]
}
set cap_terminals $terminals

# Join the preamp's top row above the channel
# Both halves of a pair rise to the pair's outer level, so that they cross the same levels.
set low [dict get $marks top:preamp_start]
set high [dict get $marks top:preamp_end]
set kept {}
set members [dict create]
foreach terminal $top_terminals {
    lassign $terminal net x y kind
    if {$kind in {drain side} && $x >= $low && $x <= $high && [dict exists $joined_levels $net]} {
        if {![dict exists $members $net]} {lappend kept $terminal}
        dict lappend members $net $terminal
    } else {
        lappend kept $terminal
    }
}
set top_terminals $kept
proc level_y {net} {
    return [expr {[dict get $::top_edges amplifier] + 0.5 + [dict get $::joined_levels $net] * 1.2}]
}
foreach net [dict keys $joined_levels] {
    set level_y [level_y $net]
    set partner_y [level_y [partner $net]]
    set xs [lmap terminal [dict get $members $net] {lindex $terminal 1}]
    draw metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level_y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level_y + 0.1}]
    foreach terminal [dict get $members $net] {
        lassign $terminal name x y
        draw metal2 [expr {$x - 0.1}] [expr {min($y, $level_y, $partner_y) - $via_end}] \
            [expr {$x + 0.1}] [expr {max($y, $level_y, $partner_y) + $via_end}]
        square via2 $x $level_y 0.1 0.1
    }
}

# Lay the Metal3 tracks
set track_of [dict create]
set section_reach [dict create]
foreach {section net indices low high} $tracks {
    dict set track_of "$section $net" [lmap index $indices {track_y $index}]
    if {$net eq "VDDA"} {dict set section_reach $section [list $low $high]}
    foreach index $indices {
        set y [track_y $index]
        draw metal3 [expr {$low - 0.2}] [expr {$y - 0.1}] [expr {max($high + 0.2, $low + 0.6)}] [expr {$y + 0.1}]
    }
}

# Tracks of a net and its partner in one section
# A stub of one half of a pair runs on to its partner's track, so that both
# halves pass the same neighbours over the same length. With the n stubs
# ending one track short, direct_b and cross_b coupled 0.1 fF more to gate_p,
# enough to kick the held gates by a millivolt at each chop.
proc pair_tracks {section net} {
    set tracks [dict get $::track_of "$section $net"]
    if {[partner $net] ne $net} {lappend tracks {*}[dict get $::track_of "$section [partner $net]"]}
    return $tracks
}

# Drop the top row on Metal2
foreach terminal $top_terminals {
    lassign $terminal net x y kind section
    set ty [tcl::mathfunc::max {*}[dict get $track_of "$section $net"]]
    set reach [tcl::mathfunc::min $ty {*}[pair_tracks $section $net]]
    draw metal2 [expr {$x - 0.1}] [expr {$reach - $via_end}] [expr {$x + 0.1}] $y
    square via2 $x $ty 0.1 0.1
}

# Raise the bottom row and the capacitor plates on Metal4
# The pads under each via stack of the bottom row are lengthened to the area rule of Metal2 and Metal3.
foreach terminal [concat $bottom_terminals $cap_terminals] {
    lassign $terminal net x y kind section
    set ty [tcl::mathfunc::min {*}[dict get $track_of "$section $net"]]
    set reach [tcl::mathfunc::max $ty {*}[pair_tracks $section $net]]
    if {$kind eq "plate"} {
        draw metal4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$reach + $via_end}]
    } else {
        draw metal2 [expr {$x - 0.1}] [expr {$y - 0.26}] [expr {$x + 0.1}] [expr {$y + 0.5}]
        draw metal3 [expr {$x - 0.1}] [expr {$y - 0.26}] [expr {$x + 0.1}] [expr {$y + 0.5}]
        square via2 $x $y 0.1 0.1
        square via3 $x $y 0.1 0.1
        draw metal4 [expr {$x - 0.1}] [expr {$y - $via_end}] [expr {$x + 0.1}] [expr {$reach + $via_end}]
    }
    square via3 $x $ty 0.1 0.1
}

# Strap each section's ground tracks together at both ends
# A section reaches as far as its supply track.
set sections [dict keys $top_edges]
foreach name $sections {
    set ys [dict get $track_of "$name VSSA"]
    lassign [dict get $section_reach $name] low high
    foreach x [list [expr {$low - 1.0}] [expr {$high + 1.0}]] {
        draw metal2 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - $via_end}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + $via_end}]
        foreach y $ys {square via2 $x $y 0.1 0.1}
    }
}

# Join the supply tracks of neighbouring sections
# Each supply track runs on into the gap, where a Metal2 jog joins it to the next section's track.
foreach left [lrange $sections 0 end-1] right [lrange $sections 1 end] {
    set left_end [lindex [dict get $section_reach $left] 1]
    set right_start [lindex [dict get $section_reach $right] 0]
    set jog_x [expr {($left_end + $right_start) / 2.0}]
    set left_y [dict get $track_of "$left VDDA"]
    set right_y [dict get $track_of "$right VDDA"]
    draw metal3 [expr {$left_end + 0.2}] [expr {$left_y - 0.1}] [expr {$jog_x + $via_end}] [expr {$left_y + 0.1}]
    draw metal3 [expr {$jog_x - $via_end}] [expr {$right_y - 0.1}] [expr {$right_start - 0.2}] [expr {$right_y + 0.1}]
    draw metal2 [expr {$jog_x - 0.1}] [expr {min($left_y, $right_y) - $via_end}] [expr {$jog_x + 0.1}] [expr {max($left_y, $right_y) + $via_end}]
    square via2 $jog_x $left_y 0.1 0.1
    square via2 $jog_x $right_y 0.1 0.1
}

# Label the ports on their first tracks
set port_index 1
foreach net $ports {
    set row [lsearch -exact -inline -index 0 [lmap {section name indices low high} $tracks {list $name $indices $low}] $net]
    if {$row eq ""} {error "port $net reaches no track"}
    lassign $row name indices low
    set y [track_y [lindex $indices 0]]
    draw metal3 $low [expr {$y - 0.1}] [expr {$low + 0.2}] [expr {$y + 0.1}]
    label $net c metal3
    port make $port_index
    incr port_index
}

# Check and write
select top cell
puts "comparator layout: bounds [box values] um"
drc catchup
puts "comparator layout: Magic DRC count [drc list count total]"
foreach {why boxes} [drc listall why] {puts "  [llength $boxes] x $why: [lrange $boxes 0 1]"}
gds write $output_dir/comparator.gds
puts "comparator layout: wrote $output_dir/comparator.gds"
quit -noprompt
