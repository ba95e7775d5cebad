# powtri_schmitt layout from the sky130 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
set top powtri_schmitt
snap internal
cellname create $top
load $top

# geometry helpers, in um
proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc cell_name {args} {
    string map {. p} [join [list powtri_schmitt {*}$args] _]
}

# One generator call a cell, drawn once. A guard ring leaves its centre
# lines in FIXED_BBOX, kept here as half width and half height. A MOS with
# one gate contact is drawn off centre, and lift keeps how far its channel
# sits above the cell's origin.
proc generate {cell device params} {
    global top ring lift
    if {[info exists ring($cell)]} return
    set device sky130::sky130_fd_pr__$device
    cellname create $cell
    load $cell
    box values 0 0 0 0
    ${device}_draw [dict merge [${device}_defaults] $params]
    set ring($cell) {0 0}
    if {![catch {property FIXED_BBOX} bbox] && [llength $bbox] == 4} {
        set ring($cell) [lmap value [lrange $bbox 2 3] {expr {$value * 0.005}}]
    }
    set lift($cell) 0
    if {[string match *fet* $device]} {
        select top cell
        select area ndiff,pdiff
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set lift($cell) [expr {($y1 + $y2) * 0.0025}]
    }
    load $top
}

# A terminal gets a via on its met1, moved sideways by jog where the
# terminals of a short device stand too close, and rises on met2 into
# the channel above its row.
proc pin {channel net x y {jog 0}} {
    global pins
    if {$jog != 0} {
        rect m1 [expr {min($x, $x + $jog) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $x + $jog) + 0.13}] [expr {$y + 0.13}]
    }
    set x [expr {$x + $jog}]
    via 1 $x $y
    lappend pins($channel) [list $net $x $y]
}

# MOS cell: pfets among nfets get their own n-tap ring, wide enough for a
# pin beside the drain and source stubs. The gate has contacts on both
# ends, or in the core one contact, on top or at the bottom for a gate on
# a rail.
proc mos_cell {device w l kind {side both}} {
    set guarded [expr {$kind eq "psub" && [string match pfet* $device]}]
    set cell [cell_name $device w$w l$l {*}[expr {$guarded ? "ring" : ""}] \
        {*}[expr {$side eq "both" ? "" : $side}]]
    generate $cell $device [list w $w l $l guard $guarded viagt 100 set_x_to_guard 1.2 \
        topc [expr {$side ne "bottom"}] botc [expr {$side ne "top"}]]
    return $cell
}

# gate contacts of a device, given its terminals without a pin
proc contact_side {skip} {
    if {1 in $skip} {return bottom}
    return [expr {$::single ? "top" : "both"}]
}

# drain west and source east, the gate pinned at its top contact; with
# two contacts the bottom one gets a met1 patch, as the generator's own met1
# there is under the minimum area for short gates. Terminals listed in
# skip get no pin, and a skipped gate has its one contact at the bottom,
# where its rail reaches it.
proc mos {channel x y device w l nets kind {skip {}}} {
    global ring lift
    set side [contact_side $skip]
    set cell [mos_cell $device $w $l $kind $side]
    set origin [expr {$y - $lift($cell)}]
    place $cell $x $origin
    set dx [expr {$l / 2.0 + 0.145}]
    set jog [expr {max(0, 0.8 - $dx)}]
    set dy [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}]
    if {$side eq "both"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - $dy - 0.13}] [expr {$x + 0.18}] [expr {$y - $dy + 0.13}]
    }
    foreach index {0 1 2} net $nets spot [list [expr {$x - $dx}] $x [expr {$x + $dx}]] \
        level [list $y [expr {$y + $dy}] $y] shift [list [expr {-$jog}] 0 $jog] {
        if {$index ni $skip} {
            pin $channel $net $spot $level $shift
        }
    }
    lassign $ring($cell) half_width half_height
    if {$half_width > 0} {
        pin $channel vdd [expr {$x - $half_width + 0.3}] [expr {$origin + $half_height}]
    }
}

# Half width and half height that a device takes in its row. A guarded
# pfet with one gate contact sits up to 0.18 um off its channel, so it
# takes 0.2 um more.
proc extent {device w l kind} {
    global ring single
    lassign $ring([mos_cell $device $w $l $kind]) half_width half_height
    set half [expr {max(max($l / 2.0 + 0.145, 0.8) + 0.2, $l / 2.0 + 0.45)}]
    if {$half_width > 0} {
        set height [expr {$half_height + 0.265 + ($single ? 0.2 : 0)}]
        return [list [expr {max($half_width + 0.415, $half)}] $height]
    }
    return [list $half [expr {$w / 2.0 + 0.55}]]
}

proc reach {kind args} {
    set reach 0
    foreach devices $args {
        foreach {device w l nets} $devices {
            set reach [expr {max($reach, [lindex [extent $device $w $l $kind] 1])}]
        }
    }
    return $reach
}

proc span {kind devices} {
    set span 2.4
    foreach {device w l nets} $devices {
        set span [expr {$span + 2 * [lindex [extent $device $w $l $kind] 0] + 0.3}]
    }
    return $span
}

# tap ring on its centre lines, pinned on its top side
proc tap_ring {channel kind net x1 y1 x2 y2} {
    set width [expr {round(($x2 - $x1) * 100) / 100.0}]
    set height [expr {round(($y2 - $y1) * 100) / 100.0}]
    set cell [cell_name ring $kind [format %.2fx%.2f $width $height]]
    set types [dict get {nwell {nsd nsc nwell} psub {psd psc psub}} $kind]
    if {![info exists ::ring($cell)]} {
        cellname create $cell
        load $cell
        box values 0 0 0 0
        sky130::guard_ring $width $height [dict merge $sky130::ruleset [list plus_diff_type [lindex $types 0] \
            plus_contact_type [lindex $types 1] sub_type [lindex $types 2] viagt 100]]
        # The p-well marker the ring paints over its inside would cover the
        # n-wells of the pfets in the row, and Magic then writes n-implant
        # over their diffusion.
        if {$kind eq "psub"} {
            select top cell
            erase pwell
        }
        set ::ring($cell) {0 0}
        load $::top
    }
    place $cell [expr {$x1 + $width / 2.0}] [expr {$y1 + $height / 2.0}]
    pin $channel $net [expr {$x1 + 0.7}] [expr {$y1 + $height}]
}

# Devices left to right inside a tap ring, centred at reach above y; the
# n-wells of neighbouring pfets are joined. Neighbours that share a bridged
# net are joined on met1 across the gap, and the net gets no pin there if
# it is bare. Terminals on a railed net get no pin and are kept in taps.
# Returns the ring's right end.
proc row {channel kind net x y reach devices {pitch 0}} {
    global ring bridged bare railed taps lowest_metal lift
    set centre [expr {$y + 1.1 + $reach}]
    set at [expr {$x + 1.7}]
    set well {}
    set previous {}
    foreach {device w l nets} $devices {
        lassign [extent $device $w $l $kind] half height
        if {$pitch > 0} {set half [expr {$pitch / 2.0}]}
        set x0 [expr {$at + $half}]
        set dx [expr {$l / 2.0 + 0.145}]
        set dy [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}]
        set skip {}
        foreach index {0 1 2} terminal $nets {
            if {$terminal in $railed || $terminal in $bare} {lappend skip $index}
        }
        lassign $previous east east_x
        if {[lindex $nets 0] eq $east && $east in $bridged} {
            lappend skip 0
            rect m1 $east_x [expr {$centre - 0.13}] [expr {$x0 - $dx}] [expr {$centre + 0.13}]
        }
        foreach index {0 1 2} terminal $nets {
            if {$terminal ni $railed} continue
            if {$index == 1} {
                lappend taps($terminal) [list gate $x0 [expr {$centre - $dy}]]
            } else {
                set side [expr {$index == 0 ? -1 : 1}]
                lappend taps($terminal) [list side [expr {$x0 + $side * $dx}] \
                    [expr {$x0 + $side * max($dx, 0.8)}] $centre]
            }
        }
        set side [contact_side $skip]
        set bottom [dict get [list both [expr {$dy + 0.13}] bottom [expr {$dy + 0.13}] top [expr {$w / 2.0}]] $side]
        set lowest_metal [expr {min($lowest_metal, $centre - $bottom)}]
        mos $channel $x0 $centre $device $w $l $nets $kind $skip
        set previous [list [lindex $nets 2] [expr {$x0 + $dx}]]
        set cell [mos_cell $device $w $l $kind $side]
        lassign $ring($cell) half_width half_height
        set origin [expr {$centre - $lift($cell)}]
        if {$half_width > 0 && [llength $well] > 0} {
            lassign $well right low high
            set low [expr {max($low, $origin - $half_height) - 0.265}]
            set high [expr {min($high, $origin + $half_height) + 0.265}]
            rect nwell $right $low [expr {$x0 - $half_width}] $high
        }
        set well [expr {$half_width > 0 ? [list [expr {$x0 + $half_width}] \
            [expr {$origin - $half_height}] [expr {$origin + $half_height}]] : {}}]
        set at [expr {$at + 2 * $half + ($pitch > 0 ? 0 : 0.3)}]
    }
    set right [expr {$at + 0.7}]
    tap_ring $channel $kind $net [expr {$x + 0.4}] [expr {$y + 0.4}] $right [expr {$centre + $reach + 0.7}]
    return $right
}

# res_high_po_0p35 strips at 0.83 um inside the generator's ring, from
# (x, y) at the outer corner; sets strip x, pad centres and ring pin
proc strips {cell x y l count params} {
    global strip
    set core [expr {(($count - 1) * 0.83 + 0.35) / 2.0}]
    set centre_x [expr {$x + $core + 0.83}]
    set body [expr {($l - 0.16) / 2.0}]
    set centre_y [expr {$y + $body + 3.1}]
    generate $cell res_high_po_0p35 [dict merge [list l $l nx $count guard 1 viagt 100] $params]
    place $cell $centre_x $centre_y
    set strip(x) {}
    for {set k 0} {$k < $count} {incr k} {
        lappend strip(x) [expr {$centre_x + ($k - ($count - 1) / 2.0) * 0.83}]
    }
    set strip(top) [expr {$centre_y + $body + 1.08}]
    set strip(bottom) [expr {$centre_y - $body - 1.08}]
    set strip(ring) [expr {$centre_y + $body + 2.725}]
    set strip(pin) [expr {$centre_x - $core - 0.265}]
    return [expr {$centre_x + $core + 0.83}]
}

proc link {x1 x2 y} {
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 1.0}] [expr {$x2 + 0.125}] [expr {$y + 1.0}]
}

# strips first .. first+count-1 in series, both ends on top
proc series {channel first count ends} {
    global strip
    set xs [lrange $strip(x) $first [expr {$first + $count - 1}]]
    for {set k 0} {$k < $count - 1} {incr k} {
        link [lindex $xs $k] [lindex $xs [expr {$k + 1}]] $strip([expr {$k % 2 ? "top" : "bottom"}])
    }
    foreach net $ends x [list [lindex $xs 0] [lindex $xs end]] {
        if {$net in $::railed} {
            lappend ::taps($net) [list head $x $strip(top)]
        } else {
            pin $channel $net $x $strip(top)
        }
    }
}

# a channel holds one track for each net of the row below it; the nets
# in first take the lowest tracks, and a dash leaves a track empty
proc channel {name y {first {}}} {
    global pins nets channels bottom lowest
    lappend channels $name
    set bottom($name) $y
    set lowest($name) $first
    set nets($name) [lsearch -all -inline -not $first -]
    foreach item $pins($name) {
        set net [lindex $item 0]
        if {[lsearch $nets($name) $net] < 0} {lappend nets($name) $net}
    }
    set count [expr {[llength $nets($name)] + [llength [lsearch -all $first -]]}]
    return [expr {$y + 0.7 * $count + 0.6}]
}

# a riser slot near x, inside the column and clear of other risers
proc slot {x low high from to} {
    global risers
    for {set step 0} {$step < 400} {incr step} {
        foreach try [list [expr {$x + 0.8 * $step}] [expr {$x - 0.8 * $step}]] {
            if {$try < $low || $try > $high} continue
            set clear 1
            foreach riser $risers {
                lassign $riser other start end
                if {abs($other - $try) < 0.8 && $start < $to + 1 && $end > $from - 1} {set clear 0}
            }
            if {$clear} {
                lappend risers [list $try $from $to]
                return $try
            }
        }
    }
    error "no riser slot near $x"
}

# A railed net runs on a met1 rail under its row: each source or drain
# steps out to its pin spot on met1 and drops to the rail, a gate drops
# from its bottom contact and a resistor from its top contact.
proc rail {net} {
    global taps lowest_metal
    set level [expr {$lowest_metal - 0.3}]
    set xs {}
    foreach tap $taps($net) {
        if {[lindex $tap 0] eq "gate"} {
            lassign $tap kind x y
            rect m1 [expr {$x - 0.18}] [expr {$level - 0.1}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        } elseif {[lindex $tap 0] eq "head"} {
            lassign $tap kind x y
            rect m1 [expr {$x - 0.125}] [expr {$level - 0.1}] [expr {$x + 0.125}] [expr {$y - 0.9}]
        } else {
            lassign $tap kind strip x y
            rect m1 [expr {min($strip, $x) - 0.13}] [expr {$y - 0.13}] [expr {max($strip, $x) + 0.13}] [expr {$y + 0.13}]
            rect m1 [expr {$x - 0.13}] [expr {$level - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        lappend xs $x
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$level - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$level + 0.1}]
}

# bridges, rails and single gate contacts, used in the core level only
set bridged {}
set bare {}
set railed {}
set lowest_metal 1e6
set single 0

# nfet line, common centroid between dummies
set units {
    {vss vss vss} {steer_src nline ndeg5} {fixed_src nline ndeg3} {steer_src nline ndeg6}
    {nd1 nline ndeg1} {nd2 nline ndeg2} {steer_src nline ndeg7} {fixed_src nline ndeg4}
    {steer_src nline ndeg8} {vss vss vss}
}
set devices [concat {*}[lmap terminals $units {list nfet_01v8 4 16 $terminals}]]
set reach [reach psub $devices]
row nrow psub vss 0 0 $reach $devices 16.9
set base [channel nrow [expr {2 * $reach + 2.1}]]

# degeneration resistors in the order of their units, six strips each,
# between dummies
set split [strips [cell_name degeneration] 0 $base 52.5 92 {}]
set order {
    {vdd pdeg1} {vdd pdeg5} {vdd pdeg2} {vdd pdeg0} {vdd pdeg3} {vdd pdeg6} {vdd pdeg4}
    {ndeg5 vss} {ndeg3 vss} {ndeg6 vss} {ndeg1 vss} {ndeg2 vss} {ndeg7 vss} {ndeg4 vss} {ndeg8 vss}
}
set first 1
foreach pair $order {
    series resistors $first 6 $pair
    incr first 6
}
foreach k {0 end} {
    set xk [lindex $strip(x) $k]
    rect m1 [expr {$xk - 0.125}] $strip(bottom) [expr {$xk + 0.125}] $strip(top)
    pin resistors vss $xk $strip(top)
}
pin resistors vss $strip(pin) $strip(ring)
set left_top [channel resistors [expr {$strip(ring) + 0.9}]]

# Small devices in three levels, each with a segment left and right of the
# level shifters. In the core level the second stage and the logic stand
# left of the shifters, next to y, and the preamplifier, clamps and the
# input right of them, next to yp and yn.
set levels {
    bias {
        nfet_01v8 0.42 8 {cg_top cg_top vss}
        nfet_01v8 4 8 {ref_drain vctrl vss}
        nfet_01v8 4 8 {ref_drain vctrl vss}
        nfet_01v8 4 1 {ncas ncas nc_unit}
        nfet_01v8 4 8 {nc_unit nc_unit vss}
        nfet_01v8 8 1 {pline ncas ref_drain}
    } {
        nfet_01v8_lvt 4 0.5 {vdd dump_gate dump}
        nfet_01v8_lvt 0.42 0.5 {dump_gate dump_gate dump_mid}
        nfet_01v8 1 1 {dump_mid dump_mid vss}
        nfet_01v8_lvt 0.5 0.5 {nline nline nd1}
        nfet_01v8_lvt 0.5 0.5 {nline nline nd2}
        nfet_01v8 0.42 1 {kick_gate nline vss}
        nfet_01v8 0.42 1 {pline kick_gate vss}
    }
    logic {
        nfet_01v8 0.42 0.5 {enb en vss}
        pfet_01v8 0.42 0.5 {enb en vdd}
        pfet_01v8 0.42 1 {pline en vdd}
        pfet_01v8 0.42 8 {kick_gate vbp vdd}
        pfet_01v8 1 4 {ncas vbp vdd}
        pfet_01v8 1 4 {dump_gate vbp vdd}
        pfet_01v8 1 2 {cg_top vbp vdd}
    } {
        nfet_01v8 0.42 1 {nline enb vss}
        nfet_01v8 0.42 1 {ncas enb vss}
        nfet_01v8 0.42 1 {kick_gate enb vss}
        nfet_01v8 0.42 1 {dump_gate enb vss}
        nfet_01v8_lvt 2 0.5 {steer nline steer_src}
    }
    core {
        nfet_01v8 0.42 0.5 {gate_dump upb vss}
        pfet_01v8 0.42 0.5 {gate_dump upb vdd}
        nfet_01v8 1 0.5 {sq upb vss}
        pfet_01v8 2 0.5 {sq upb vdd}
        nfet_01v8 0.42 0.5 {gate_decide up_steer vss}
        pfet_01v8 0.42 0.5 {gate_decide up_steer vdd}
        nfet_01v8 0.42 0.5 {up_steer upb vss}
        pfet_01v8 0.42 0.5 {up_steer upb vdd}
        nfet_01v8 0.42 0.5 {up upb vss}
        pfet_01v8 0.84 0.5 {up upb vdd}
        pfet_01v8 0.42 0.5 {upb en vdd}
        pfet_01v8 0.42 0.5 {upb z vdd}
        nfet_01v8 0.84 0.5 {vss en nand_mid}
        nfet_01v8 0.84 0.5 {nand_mid z upb}
        pfet_01v8 1 1 {vdd vbp z}
        nfet_01v8 0.42 1 {vss enb z}
        nfet_01v8_lvt 0.5 0.5 {z nline gain_mid}
        nfet_01v8 0.42 0.5 {gain_mid y vss}
    } {
        pfet_01v8 2 1 {yn vbp vdd}
        nfet_01v8_lvt 0.42 0.15 {vdd yn decide}
        pfet_01v8_lvt 0.42 0.35 {decide yp vss}
        nfet_01v8 0.42 1 {vss enb yp}
        nfet_01v8_lvt 1 0.5 {yp nline pre_mid}
        nfet_01v8 0.84 0.5 {pre_mid decide vss}
        nfet_01v8_lvt 0.5 0.5 {decide gate_decide steer}
        nfet_01v8_lvt 0.5 0.5 {steer gate_dump dump}
        nfet_01v8_lvt 1 0.5 {fixed_src nline decide}
        pfet_01v8_lvt 2 0.35 {decide cg_gate itri_s}
        pfet_01v8_lvt 0.5 0.35 {cg_gate cg_gate cg_top}
        nfet_01v8 1 4 {cg_gate vbn vss}
    }
}

# The decision node, y and z run on rails under the core row, away from
# every track. The clamp gates take the lowest tracks of the channel, so
# that their stubs stay short, and the supplies screen them from the logic.
# The cascode sources are joined on met1 and have no track at all. The
# input's gate bias cg_gate keeps its bias device in the core row and its
# track between the supplies, because a kick on it goes straight into the
# decision node.
set bridged {z nand_mid gain_mid yp pre_mid steer}
set bare {nand_mid gain_mid pre_mid}
set railed {decide y yn z}
set quiet {yp - vss cg_gate vdd - gate_decide nline upb vbp gate_dump enb up}
set width 0
foreach {name left right} $levels {
    set width [expr {max($width, [span psub $left])}]
}
set shifters [expr {$split + $width + 0.5}]

# level shifters, yp at the left end and yn at the right, their tops level
set x [strips [cell_name shift_p] $shifters [expr {$base + 30}] 20 2 {}]
series core 0 2 {yp y}
pin core vss $strip(pin) $strip(ring)
set x [strips [cell_name shift_n] [expr {$x + 0.3}] $base 50 4 {}]
series core 0 4 {y yn}
pin core vss $strip(pin) $strip(ring)
set shift_top $strip(ring)
set start [expr {$x + 0.8}]

set y $base
foreach {name left right} $levels {
    set single [expr {$name eq "core"}]
    set reach [reach psub $left $right]
    if {$single} {
        set y [expr {max($y, $shift_top - 2 * $reach - 1.1)}]
        set lowest_metal [expr {$strip(top) - 1.05}]
    }
    row $name psub vss $split $y $reach $left
    row $name psub vss $start $y $reach $right
    if {$single} {
        foreach net $railed {rail $net}
    }
    set y [channel $name [expr {$y + 2 * $reach + 2.1}] [expr {$single ? $quiet : {}}]]
}
set single 0

# pfet line, interdigitated between dummies
set units {
    {vdd vdd vdd} {itri_s pline pdeg1} {nline pline pdeg5} {itri_s pline pdeg2} {pline pline pdeg0}
    {itri_s pline pdeg3} {nline pline pdeg6} {itri_s pline pdeg4} {vdd vdd vdd}
}
set devices [concat {*}[lmap terminals $units {list pfet_01v8_lvt 8 16 $terminals}]]
set reach [reach nwell $devices]
set y [expr {max($y, $left_top)}]
row prow nwell vdd 0 $y $reach $devices 16.9
channel prow [expr {$y + 2 * $reach + 2.1}] {vdd - - itri_s - -}

# Tracks in each channel: nets of the channel alone at the bottom, then
# nets that go on downwards, both ways, and upwards.
foreach name $channels {
    set keyed {}
    foreach net $nets($name) {
        set way 0
        foreach other $channels {
            if {$other ne $name && [lsearch $nets($other) $net] >= 0} {
                set way [expr {$way | ($bottom($other) > $bottom($name) ? 2 : 1)}]
            }
        }
        lappend keyed [list [dict get {0 0 1 1 3 2 2 3} $way] $net]
    }
    set order $lowest($name)
    foreach item [lsort -integer -index 0 $keyed] {
        if {[lindex $item 1] ni $order} {lappend order [lindex $item 1]}
    }
    set k 0
    foreach net $order {
        if {$net ne "-"} {set track($name,$net) [expr {$bottom($name) + 0.5 + 0.7 * $k}]}
        incr k
    }
}

# Risers on met4 join the tracks of a net in the channels of one column,
# the resistors' on the left or the small rows' on the right. A riser
# stands where the net's terminals overlap in every channel it joins, near
# their middle, so that no track grows for it, and a little off, so that
# its via does not land on a stub's.
set risers {}
set columns [list [list 0 [expr {$split - 0.5}] {resistors} {nrow resistors prow}] \
    [list [expr {$split + 0.5}] 1e6 {bias logic core} {nrow bias logic core prow}]]
foreach column $columns {
    lassign $column low high own crossed
    set done {}
    foreach name $own {
        foreach net $nets($name) {
            set found {}
            foreach other $crossed {
                if {[info exists track($other,$net)]} {lappend found $other}
            }
            if {[llength $found] < 2 || [lsearch $done $net] >= 0} continue
            lappend done $net
            set heights [lmap other $found {set track($other,$net)}]
            set from [tcl::mathfunc::min {*}$heights]
            set to [tcl::mathfunc::max {*}$heights]
            set xs {}
            set lower -1e6
            set upper 1e6
            foreach other $found {
                set here {}
                foreach item $pins($other) {
                    if {[lindex $item 0] eq $net} {lappend here [lindex $item 1]}
                }
                lappend xs {*}$here
                set lower [expr {max($lower, [tcl::mathfunc::min {*}$here])}]
                set upper [expr {min($upper, [tcl::mathfunc::max {*}$here])}]
            }
            set middle [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
            if {$lower <= $upper} {
                set middle [expr {min(max($middle, $lower), $upper)}]
            } else {
                set middle [expr {($lower + $upper) / 2.0}]
            }
            set x [slot [expr {round($middle / 0.1) * 0.1 + 0.4}] $low $high $from $to]
            rect m4 [expr {$x - 0.17}] [expr {$from - 0.17}] [expr {$x + 0.17}] [expr {$to + 0.17}]
            foreach other $found {
                via 3 $x $track($other,$net)
                lappend ends($other,$net) $x
            }
        }
    }
}

# stubs, tracks and port labels
set ports {vdd vss en vctrl vbn vbp itri_s up sq}
foreach name $channels {
    foreach item $pins($name) {
        lassign $item net x y
        set level $track($name,$net)
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] $level
        via 2 $x $level
        lappend ends($name,$net) $x
    }
    foreach net $nets($name) {
        set level $track($name,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$ends($name,$net)] - 0.25}]
        set x2 [expr {max([tcl::mathfunc::max {*}$ends($name,$net)] + 0.25, $x1 + 1.0)}]
        rect m3 $x1 [expr {$level - 0.17}] $x2 [expr {$level + 0.17}]
        if {[lsearch $ports $net] >= 0 && ![info exists labelled($net)]} {
            label $net c metal3
            port make
            set labelled($net) 1
        }
    }
}

select top cell
puts "powtri_schmitt: [box width] x [box height] internal units"
gds write [file join $build $top.gds]
quit -noprompt
