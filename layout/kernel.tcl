# muniir kernel: switch row between two common-centroid MIM arrays

# unit counts and sizes (um): two MIM sizes, the smaller one for the rotating capacitors
set rotating_units 2
set rotating_size 16.8
set history_fixed_units 10
set history_switched_units 11
set history_size 22.5

set output build/layout/kernel.gds

# grid of MIM units (um); rows keep 1.2 um between bottom plates
set pitch_x 25.56
set plate_gap 1.2
set columns 10

# switch row, y above the axis (the n half mirrors it)
set bus_pitch 1.6
set bus_width 0.8
set nfet_base 7.0
set pfet_base 20.1
set array_base 28.0
set phase_base 29.2
set phase_pitch 0.68
set phase_width 0.34
set slot_offsets {-10.5 -6.9 -3.3 2.7 6.3}
set slot_pitch 3.6
set gate_legs 6
set strip_offset 0.75
set strip_width 0.8

set buses {vinp ch1p ch2p ch3p ch3n ch2n ch1n vinn}
set phases {}
foreach pair {0 1 2 3 4} {
    foreach s {1 0} {
        lappend phases p${pair}s$s p${pair}s${s}_b
    }
}
lappend phases pre pre_b short short_b
set history {ch1p ch1n ch2p ch2n ch3p ch3n}

# mode lines: below the phase stack, across the mode gates alone
set mode_lines {mode mode_b}

# history parts in the order that they fill the array
set parts {}
foreach pair {1 2 3} {
    lappend parts ch${pair}p ch${pair}n ch${pair}p_sw ch${pair}n_sw
}

# ports in the schematic's order
set ports [list vinp vinn ch3p ch3n]
foreach pair {0 1 2 3 4} {
    lappend ports p${pair}s1 p${pair}s1_b p${pair}s0 p${pair}s0_b
}
lappend ports pre pre_b short short_b mode mode_b vcm vdd vss

# drawing helpers, in um

proc units {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc square {layer x y size} {
    pad $layer $x $y $size $size
}

# contact cuts with their metal pads; via2 and via3 pads follow the
# minimum area of met3 and met4
proc via {level x y} {
    switch $level {
        1 { pad metal1 $x $y 0.26 0.32; pad metal2 $x $y 0.26 0.32; square via1 $x $y 0.26 }
        2 { square metal2 $x $y 0.38; square metal3 $x $y 0.5; square via2 $x $y 0.28 }
        3 { square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32 }
        4 { square metal4 $x $y 1.3; square metal5 $x $y 1.6; square via4 $x $y 1.18 }
    }
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc hline {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pin {name layer x y {index ""}} {
    box [units $x] [units $y] [units $x] [units $y]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# place a kit device with its bounding box's lower left corner at x y
proc device {name kind x y args} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    move to [units $x] [units $y]
    select clear
}

cellname rename (UNNAMED) kernel
snap internal

# floorplan

# Rows of a half from the axis outward: the rotating row, a dummy row of the
# small size and one of the large size where the two sizes meet, the history
# rows, and an outer dummy row.
set rotating_rows [expr {$rotating_units / 2}]
set history_rows [expr {int(ceil(3.0 * ($history_fixed_units + $history_switched_units) / $columns))}]
set first_history [expr {$rotating_rows + 2}]
set row_sizes {}
for {set r 0} {$r <= $rotating_rows} {incr r} {
    lappend row_sizes $rotating_size
}
for {set r 0} {$r < $history_rows + 2} {incr r} {
    lappend row_sizes $history_size
}
set rows [llength $row_sizes]
set all_columns [expr {$columns + 2}]

# the kit's MIM cell is its capacitor plus 1.86 um in x and 0.4 um in y
proc half_width {size} {
    return [expr {($size + 1.86) / 2.0}]
}

proc half_height {size} {
    return [expr {($size + 0.4) / 2.0}]
}

proc column_x {column} {
    global pitch_x
    return [expr {12.035 + $column * $pitch_x}]
}

set row_centres {}
set bottom $array_base
foreach size $row_sizes {
    lappend row_centres [expr {$bottom + [half_height $size]}]
    set bottom [expr {$bottom + 2 * [half_height $size] + $plate_gap}]
}

proc row_y {row} {
    global row_centres
    return [lindex $row_centres $row]
}

proc mirror {half y} {
    return [expr {$half eq "p" ? $y : -$y}]
}

# MIM units

# Each unit is placed by its column's x and its row's centre y, with its right
# edge at x + 12.035 whatever its size, so that the bottom plate's met4 strip
# (x 11.535..12.015) lies on the column's vss line. The top plate (met4) of a
# large unit is the square x -11.64..10.18 and that of a small one starts
# further right. A via4 on the top plate stays 1.5 um inside its edge, since
# Magic cuts the plate's contact around the via and rejects a sliver under 0.32 um.
set unit_count 0
proc unit {size x y} {
    global unit_count
    incr unit_count
    device c$unit_count sky130_fd_pr__cap_mim_m3_1 [expr {$x + 12.035 - 2 * [half_width $size]}] \
        [expr {$y - [half_height $size]}] w $size l $size
}

# dummy: top plate tied to its own bottom plate
proc dummy {size x y} {
    unit $size $x $y
    rect metal4 [expr {$x + 10.0}] [expr {$y - 3.0}] [expr {$x + 11.7}] [expr {$y + 3.0}]
}

# rotating nodes: one column each, A and B of a pair side by side
set nodes {}
foreach pair {0 1 2 3 4} {
    lappend nodes a$pair b$pair
}

# History units fill the columns of the upper half in turn, from the axis
# outward, one part after another; unit (c, r) below the axis mirrors
# (columns+1-c, r) above it, so every part is point-symmetric about the
# array's centre. With an odd count the upper half holds one unit more of
# each p part than of its n partner, and the image of that last unit goes to
# the partner, so each pair still has equal counts and is point-symmetric as
# a pair.
proc part_units {part} {
    global history_fixed_units history_switched_units
    return [expr {[string match *_sw $part] ? $history_switched_units : $history_fixed_units}]
}

proc partner {part} {
    regexp {^(ch[0-9])([pn])(.*)$} $part -> stem half rest
    return $stem[expr {$half eq "p" ? "n" : "p"}]$rest
}

set slots {}
for {set c 1} {$c <= $columns} {incr c} {
    for {set r $first_history} {$r < $first_history + $history_rows} {incr r} {
        lappend slots [list $c $r]
    }
}
set owner [dict create]
set index 0
foreach part $parts {
    set units [part_units $part]
    set lower [expr {$units / 2}]
    set count [expr {[string match ch?p* $part] ? $units - $lower : $lower}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $slots $index] c r
        dict set owner p,$c,$r $part
        set image [expr {$i == $lower ? [partner $part] : $part}]
        dict set owner n,[expr {$columns + 1 - $c}],$r $image
        incr index
    }
}

# Each history unit reaches a met5 wire on a channel: the gap at its left or
# right (gap b lies between columns b and b+1), or its own column where its
# part is the outermost one there, so that the wire passes only over that
# part's plates and the dummies beyond. A channel carries one part, so no
# history wire crosses a plate of another net. A half holds twelve parts and
# has only eleven gaps, so the channels are found by a short search over the
# groups of units that a part has in a column.
proc column_groups {half} {
    global owner columns first_history history_rows
    set groups {}
    for {set c 1} {$c <= $columns} {incr c} {
        set stack {}
        for {set r $first_history} {$r < $first_history + $history_rows} {incr r} {
            if {[dict exists $owner $half,$c,$r]} {
                set part [dict get $owner $half,$c,$r]
                if {[lindex $stack end] ne $part} {
                    lappend stack $part
                }
            }
        }
        foreach part $stack {
            lappend groups [list $c $part [expr {$part eq [lindex $stack end]}]]
        }
    }
    return $groups
}

proc channels {groups {taken {}}} {
    if {![llength $groups]} {
        return [list ok {}]
    }
    lassign [lindex $groups 0] c part outermost
    set options [list gap,[expr {$c - 1}] gap,$c]
    if {$outermost} {
        lappend options column,$c
    }
    foreach option $options {
        if {[dict exists $taken $option] && [dict get $taken $option] ne $part} {
            continue
        }
        set next $taken
        dict set next $option $part
        lassign [channels [lrange $groups 1 end] $next] status rest
        if {$status eq "ok"} {
            return [list ok [linsert $rest 0 $option]]
        }
    }
    return [list failed {}]
}

set route [dict create]
foreach half {p n} {
    set groups [column_groups $half]
    lassign [channels $groups] status chosen
    if {$status ne "ok"} {
        error "no channel plan for the history units of the $half half"
    }
    foreach group $groups channel $chosen {
        lassign $group c part
        dict set route $half,$c,$part $channel
    }
}

proc wire_x {b} {
    return [expr {[column_x $b] + 11.905}]
}

set array_top [expr {[row_y [expr {$rows - 1}]] + [half_height $history_size]}]

proc channel_x {channel} {
    lassign [split $channel ,] kind b
    return [expr {$kind eq "gap" ? [wire_x $b] : [column_x $b] + 8.0}]
}

# collection lines beyond the outer dummy row
proc collection_y {half part} {
    global array_top parts
    return [mirror $half [expr {$array_top + 3.0 + 3.5 * [lsearch $parts $part]}]]
}

# Mode gates stand left of the array at the slot pitch, ch1's nearest, each
# p gate in the p half and its n partner below it. Leg i of a pair's gate
# sits at gate_x; the four trunks of a pair (history and switched part, p and
# n) fall between the legs' source strips, over the gate they serve.
proc gate_x {pair leg} {
    global slot_offsets slot_pitch gate_legs
    set slot [expr {1 + $gate_legs * ($pair - 1) + $leg}]
    return [expr {[column_x 0] + [lindex $slot_offsets 0] - $slot_pitch * $slot}]
}

set trunk_x [dict create]
foreach pair {1 2 3} {
    foreach part [list ch${pair}p ch${pair}p_sw ch${pair}n_sw ch${pair}n] leg {1 2 3 4} {
        dict set trunk_x $part [expr {[gate_x $pair $leg] + 0.73}]
    }
}

foreach half {p n} {
    set low [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set y [mirror $half [row_y $r]]
        set size [lindex $row_sizes $r]
        for {set c 0} {$c < $all_columns} {incr c} {
            set x [column_x $c]
            if {$c == 0 || $c == $all_columns - 1 || $r == $rows - 1} {
                dummy $size $x $y
            } elseif {$r < $rotating_rows} {
                unit $size $x $y
            } elseif {[dict exists $owner $half,$c,$r]} {
                set part [dict get $owner $half,$c,$r]
                unit $size $x $y
                set channel [dict get $route $half,$c,$part]
                if {$channel eq "gap,[expr {$c - 1}]"} {
                    via 4 [expr {$x - 9.5}] $y
                    hline metal5 $y 1.6 [channel_x $channel] [expr {$x - 9.5}]
                } elseif {$channel eq "gap,$c"} {
                    via 4 [expr {$x + 8.0}] $y
                    hline metal5 $y 1.6 [expr {$x + 8.0}] [channel_x $channel]
                } else {
                    via 4 [expr {$x + 8.0}] $y
                }
                if {![dict exists $low $channel]} {
                    dict set low $channel [list $part $y]
                }
            } else {
                dummy $size $x $y
            }
        }
    }

    # wires out to the collection lines
    dict for {channel start} $low {
        lassign $start part y
        set end [collection_y $half $part]
        vline metal5 [channel_x $channel] 1.6 [expr {$y - [mirror $half 0.8]}] $end
        via 4 [channel_x $channel] $end
    }
    dict for {part tx} $trunk_x {
        set cy [collection_y $half $part]
        hline metal4 $cy 2.0 [expr {$tx - 1.0}] [expr {[wire_x $columns] + 1.0}]
        via 4 $tx $cy
    }

    # bottom plates: join the met4 strips of each column into one vss line
    for {set c 0} {$c < $all_columns} {incr c} {
        set x [expr {[column_x $c] + 11.775}]
        vline metal4 $x 0.48 [mirror $half [row_y 0]] [mirror $half [row_y [expr {$rows - 1}]]]
    }
}

# vss lines through the switch row
for {set c 0} {$c < $all_columns} {incr c} {
    set x [expr {[column_x $c] + 11.775}]
    vline metal4 $x 0.48 [expr {-[row_y 0]}] [row_y 0]
}

# trunks of the history and switched parts
dict for {part tx} $trunk_x {
    vline metal5 $tx 1.6 [collection_y n $part] [collection_y p $part]
}

# buses and phase lines

set gate_left [expr {[gate_x 3 [expr {$gate_legs - 1}]] - 1.6}]
set gate_right [expr {[gate_x 1 0] + 2.5}]
set left_end [expr {$gate_left - 3.0}]
set joiner_x [expr {$left_end - 1.0}]
set right_end [expr {[column_x [expr {$all_columns - 1}]] + 12.035}]

proc bus_y {bus} {
    global buses bus_pitch
    return [expr {(3.5 - [lsearch $buses $bus]) * $bus_pitch}]
}

proc phase_y {half phase} {
    global phases phase_base phase_pitch mode_lines
    set index [lsearch $phases $phase]
    if {$index < 0} {
        set index [expr {[lsearch $mode_lines $phase] - [llength $mode_lines]}]
    }
    return [mirror $half [expr {$phase_base + $index * $phase_pitch}]]
}

foreach bus $buses {
    hline metal3 [bus_y $bus] $bus_width $left_end $right_end
}
foreach cap $history {
    stack 3 5 [dict get $trunk_x $cap] [bus_y $cap]
}

# Phase lines run in met1 under the rotating row, where the units' bottom
# plates shield them from the nodes; each is drawn in both halves and the two
# copies are joined at the left end. The kit's bottom plate stops 0.06 um inside
# its cell, so a smaller rotating unit needs a tighter phase pitch. At 0.68 um
# pitch the lines are 0.34 um wide, which keeps each line's extracted load
# within 2 % of the 0.8 um pitch that the phase drivers were sized on.
set phase_top [expr {$phase_base + ([llength $phases] - 1) * $phase_pitch + $phase_width / 2.0}]
set plate_top [expr {[row_y 0] + [half_height $rotating_size] - 0.06}]
if {$phase_top > $plate_top} {
    error "phase lines reach $phase_top um, past the rotating plates at $plate_top um"
}
set i 0
foreach phase $phases {
    set x [expr {$joiner_x - 0.6 * $i - 1.0}]
    foreach half {p n} {
        hline metal1 [phase_y $half $phase] $phase_width [expr {$x - 0.3}] $right_end
        via 1 $x [phase_y $half $phase]
    }
    vline metal2 $x 0.2 [phase_y n $phase] [phase_y p $phase]
    incr i
}
set far_left [expr {$joiner_x - 0.6 * $i - 3.0}]

# The mode lines stay static through a wake, so they run only over the mode
# gates, at the phase pitch below the stack, and their two copies are joined
# just left of the gates.
set i 0
foreach line $mode_lines {
    set x [expr {$gate_left - 0.6 * $i - 0.6}]
    foreach half {p n} {
        hline metal1 [phase_y $half $line] $phase_width [expr {$x - 0.3}] $gate_right
        via 1 $x [phase_y $half $line]
    }
    vline metal2 $x 0.2 [phase_y n $line] [phase_y p $line]
    incr i
}

# switches

# Every switch is built from legs of one nfet (W=10, L=0.15) and one pfet
# (W=5, L=0.35), nf=1 as in the schematic. The sample switch is two legs in
# parallel, which keeps both device rows as low as a share switch's and the
# node strip short. The nfet's strips sit 0.22 um either side of its gate and
# the pfet's 0.32 um; the pfet sits 2 um right of the nfet.
set leg_count 0

# One leg at slot x (the nfet's centre). The left strips (a side) go up to
# the column's node strap, or with a_bus jog aside and run in to that bus; the
# right strips (b side) run in to b_bus; the gates run out to on and on_b.
proc leg {half x on b_bus {a_bus ""}} {
    global leg_count nfet_base pfet_base
    incr leg_count
    set sign [expr {$half eq "p" ? 1 : -1}]
    set common {nf 1 topc 1 botc 1 viagt 100 viagb 100}

    # devices, each aligned at its inner ring edge
    set base [expr {$half eq "p" ? $nfet_base : -$nfet_base - 12.1}]
    device mn$leg_count sky130_fd_pr__nfet_01v8_lvt [expr {$x - 1.055}] $base \
        w 10 l 0.15 {*}$common
    set xp [expr {$x + 2.0}]
    set base [expr {$half eq "p" ? $pfet_base : -$pfet_base - 7.19}]
    device mp$leg_count sky130_fd_pr__pfet_01v8_lvt [expr {$xp - 1.155}] $base \
        w 5 l 0.35 {*}$common
    set inner [mirror $half [expr {$nfet_base + 1.05}]]
    set outer [mirror $half [expr {$nfet_base + 11.05}]]
    set pinner [mirror $half [expr {$pfet_base + 1.095}]]
    set pouter [mirror $half [expr {$pfet_base + 6.095}]]

    # Gates: outer contacts, straps out to the phase lines. The via's wide
    # enclosure runs along the contact, clear of the strips. The inner contacts
    # stay unused, and their met1 is padded up to the minimum area.
    set gate_n [expr {$outer + $sign * 0.275}]
    set gate_p [expr {$pouter + $sign * 0.32}]
    foreach gx [list $x $xp] gy [list [expr {$inner - $sign * 0.275}] [expr {$pinner - $sign * 0.32}]] {
        pad metal1 $gx $gy 0.32 0.26
    }
    foreach gx [list $x $xp] gy [list $gate_n $gate_p] line [list [phase_y $half $on] [phase_y $half ${on}_b]] {
        pad metal1 $gx $gy 0.32 0.26
        pad metal2 $gx $gy 0.32 0.26
        square via1 $gx $gy 0.26
        vline metal2 $gx 0.2 $gy $line
        via 1 $gx $line
    }

    # b side: drains in to the bus
    set by [bus_y $b_bus]
    foreach dx [list [expr {$x + 0.22}] [expr {$xp + 0.32}]] dy [list [expr {$inner + $sign * 0.4}] [expr {$pinner + $sign * 0.4}]] {
        via 1 $dx $dy
        vline metal2 $dx 0.2 $dy $by
        via 2 $dx $by
    }

    # a side: sources up to the node strap, or jogged out and in to a bus
    set sn [mirror $half [expr {$nfet_base + 7.05}]]
    set sp [mirror $half [expr {$pfet_base + 3.595}]]
    if {$a_bus eq ""} {
        stack 1 3 [expr {$x - 0.22}] $sn
        stack 1 3 [expr {$xp - 0.32}] $sp
    } else {
        set ay [bus_y $a_bus]
        foreach sx [list [expr {$x - 0.22}] [expr {$xp - 0.32}]] sy [list $sn $sp] jog [list [expr {$x - 0.75}] [expr {$xp - 0.9}]] {
            via 1 $sx $sy
            hline metal2 $sy 0.32 [expr {$jog - 0.1}] $sx
            vline metal2 $jog 0.2 $sy $ay
            via 2 $jog $ay
        }
    }
}

# node straps of a column: met3 across the sources, via3 to the node strip
proc node_straps {x half} {
    global slot_offsets strip_offset nfet_base pfet_base
    set first [expr {$x + [lindex $slot_offsets 0] - 0.5}]
    set last [expr {$x + [lindex $slot_offsets end] + 1.9}]
    set strip [expr {$x + $strip_offset}]
    foreach y [list [expr {$nfet_base + 7.05}] [expr {$pfet_base + 3.595}]] {
        set y [mirror $half $y]
        hline metal3 $y 0.5 $first $last
        via 3 $strip $y
    }
}

# The cross-swap: the bus half that a capacitor's switch lands on. Each
# switch of half h lands on the h bus, and the gate phase alone decides
# whether capacitor A or B of a pair meets that half in a given slot.
proc landing {side half} {
    return $half
}

# gate phase of capacitor side (a or b) of pair k, stage j, in half h; a
# journey that runs past slot 4 has crossed the flip of S
proc gate {side pair stage half} {
    set s [expr {($half eq "p") ^ ($side eq "b") ^ ($pair + $stage >= 5)}]
    return p[expr {($pair + $stage) % 5}]s$s
}

# slots of a node column: the sample switch's two legs, then ch1, ch2, ch3
set stages {vin vin ch1 ch2 ch3}
set column 1
foreach node $nodes {
    set side [string index $node 0]
    set pair [string index $node 1]
    set x [column_x $column]
    set strip [expr {$x + $strip_offset}]
    foreach half {p n} {
        foreach stage $stages offset $slot_offsets {
            set j [lsearch {vin ch1 ch2 ch3} $stage]
            leg $half [expr {$x + $offset}] [gate $side $pair $j $half] $stage[landing $side $half]
        }
        node_straps $x $half
    }

    # node strip from unit to unit through the switch row
    set reach [row_y [expr {$rotating_rows - 1}]]
    vline metal4 $strip $strip_width [expr {-$reach}] $reach
    pin r$node metal4 $strip 0
    incr column
}

# pair shorts in the left column, precharge switches in the right one
set x [column_x 0]
foreach stage {ch1 ch2 ch3} offset [lrange $slot_offsets 0 2] {
    leg p [expr {$x + $offset}] short ${stage}n ${stage}p
}

set x [column_x [expr {$all_columns - 1}]]
foreach half {p n} {
    foreach stage {ch1 ch2 ch3} offset [lrange $slot_offsets 0 2] {
        leg $half [expr {$x + $offset}] pre $stage$half
    }
    node_straps $x $half
}
set vcm_strip [expr {$x + $strip_offset}]
set reach [expr {$pfet_base + 3.9}]
vline metal4 $vcm_strip $strip_width [expr {-$reach}] $reach

# Source straps of a mode gate: met3 1.6 um wide, and an array of via3 cuts
# up to the switched part's trunk, so that the wiring adds little to the
# gate's Ron.
proc gate_straps {half pair} {
    global nfet_base pfet_base gate_legs trunk_x
    set first [expr {[gate_x $pair [expr {$gate_legs - 1}]] - 0.72}]
    set last [expr {[gate_x $pair 0] + 2.18}]
    set tx [dict get $trunk_x ch$pair${half}_sw]
    foreach y [list [expr {$nfet_base + 7.05}] [expr {$pfet_base + 3.595}]] {
        set y [mirror $half $y]
        hline metal3 $y 1.6 $first $last
        square metal4 $tx $y 1.6
        square via3 $tx $y 1.2
        via 4 $tx $y
    }
}

# mode gates: legs from the switched part's trunk to the history bus
foreach pair {1 2 3} {
    foreach half {p n} {
        for {set i 0} {$i < $gate_legs} {incr i} {
            leg $half [gate_x $pair $i] mode ch$pair$half
        }
        gate_straps $half $pair
    }
}

# supplies: ring rails of each device row, n-wells, and the vdd end line

set row_left $gate_left
foreach half {p n} {
    set vss_y [mirror $half [expr {$nfet_base + 0.265}]]
    set vdd_y [mirror $half [expr {$pfet_base + 0.265}]]
    hline metal1 [expr {$vss_y - [mirror $half 0.2]}] 0.7 $row_left $right_end
    hline metal1 [expr {$vdd_y - [mirror $half 0.2]}] 0.7 $far_left $right_end
    set well_low [mirror $half [expr {$pfet_base - 0.1}]]
    set well_high [mirror $half [expr {$pfet_base + 7.3}]]
    rect nwell $row_left $well_low $right_end $well_high
    for {set c 0} {$c < $all_columns} {incr c} {
        stack 1 4 [expr {[column_x $c] + 11.775}] [expr {$vss_y - [mirror $half 0.2]}]
    }
    stack 1 4 [expr {$far_left + 1.0}] [expr {$vdd_y - [mirror $half 0.2]}]
}
vline metal4 [expr {$far_left + 1.0}] 1.2 [expr {-$pfet_base}] $pfet_base

# labels

set names [dict create]
foreach bus {vinp vinn} {
    dict set names $bus [list metal3 [expr {$left_end + 0.5}] [bus_y $bus]]
}
dict for {part tx} $trunk_x {
    dict set names $part [list metal5 $tx 0]
}
foreach phase $phases {
    dict set names $phase [list metal1 [expr {$joiner_x + 0.5}] [phase_y p $phase]]
}
dict set names mode [list metal1 $gate_left [phase_y p mode]]
dict set names mode_b [list metal1 $gate_left [phase_y p mode_b]]
dict set names vcm [list metal4 $vcm_strip 0]
dict set names vdd [list metal4 [expr {$far_left + 1.0}] 0]
dict set names vss [list metal4 [expr {[column_x 0] + 11.775}] [row_y 0]]

set index 1
foreach port $ports {
    lassign [dict get $names $port] layer x y
    pin $port $layer $x $y $index
    incr index
}
foreach part $parts {
    if {$part ni $ports} {
        lassign [dict get $names $part] layer x y
        pin $part $layer $x $y
    }
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "kernel: $unit_count units, $leg_count switch legs, $history_rows history rows a half"
quit -noprompt
