# powtri_output layout from the sky130A device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out

# Magic would load a stale unit cell instead of drawing it afresh.
foreach old [glob -nocomplain $out/powtri_output*.mag] {file delete $old}
cd $out

# unit cells
# Every unit carries the generator's own tap ring, contacted on its left side
# only. Units in a row abut ring on ring, and the contacts of two rings of
# different heights would clash on the shared side.
proc unit {name device w l} {
    global geometry
    load powtri_output_$name -silent
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l viagb 100 grc 0]]
    sky130::sky130_fd_pr__${device}_draw $params
    set ring [lmap value [property FIXED_BBOX] {magic::i2u $value}]
    set polycont [expr {[string match p* $device] ? 0.32 : 0.275}]
    set geometry($name) [list [lindex $ring 2] [lindex $ring 3] \
        [expr {$l/2.0 + 0.145}] [expr {$w/2.0 + $polycont}]]
    save powtri_output_$name
}

unit n4l8   nfet_01v8     4    8
unit n4l1   nfet_01v8     4    1
unit n1l1   nfet_01v8     1    1
unit n1     nfet_01v8     1    0.15
unit n042   nfet_01v8     0.42 0.15
unit nlvt   nfet_01v8_lvt 4    1
unit p75l20 pfet_01v8     7.5  20
unit plvt   pfet_01v8_lvt 4    0.5
unit p1l2   pfet_01v8     1    2
unit p1     pfet_01v8     1    0.15
unit p042l1 pfet_01v8     0.42 1
unit p042   pfet_01v8     0.42 0.15

# rows: instance, unit, drain, gate, source
# Dummies tie every terminal to the body, so LVS drops them.
set nfets {
    xenbn      n042   enb        en         vss
    xrepoff    n042   cascode    enb        vss
    xenshift   n1     gate       en         shift_sink
    xshift     nlvt   itri_o     shift_gate gate
    xrepswitch n1     rep_gate   en         rep_ref
    xrepref    n4l8   rep_ref    vctrl      vss
    xrepunit   n4l8   rep_unit   rep_unit   vss
    xrepcas    n1l1   cascode    cascode    rep_unit
    xcasn      n4l1   itri_o     cascode    sink
    dummy1     n4l8   vss        vss        vss
    xsink1     n4l8   sink       vctrl      vss
    xsink5     n4l8   shift_sink vctrl      vss
    xsink6     n4l8   shift_sink vctrl      vss
    xsink2     n4l8   sink       vctrl      vss
    xsink3     n4l8   sink       vctrl      vss
    xsink7     n4l8   shift_sink vctrl      vss
    xsink8     n4l8   shift_sink vctrl      vss
    xsink4     n4l8   sink       vctrl      vss
    dummy2     n4l8   vss        vss        vss
}
set pfets {
    xenbp      p042   enb          en       vdd
    xoff       p042l1 gate         en       vdd
    xrepen     p1     cascode      enb      rep_top
    xrepsrc    p1l2   rep_top      rep_gate vdd
    xrepdiode  p1l2   rep_gate     rep_gate vdd
    xcasd      plvt   itri_o       vcp      diode_drain
    xcaso      plvt   itri         vcp      mirror_drain
    dummy3     p75l20 vdd          vdd      vdd
    xdiode1    p75l20 diode_drain  gate     vdd
    xmirror1   p75l20 mirror_drain gate     vdd
    xmirror2   p75l20 mirror_drain gate     vdd
    xdiode2    p75l20 diode_drain  gate     vdd
    xmirror3   p75l20 mirror_drain gate     vdd
    xdiode3    p75l20 diode_drain  gate     vdd
    xdiode4    p75l20 diode_drain  gate     vdd
    xmirror4   p75l20 mirror_drain gate     vdd
    dummy4     p75l20 vdd          vdd      vdd
}

# channels
# Each row sends its drains and sources to the channel between the rows and its
# gates and ring ties to the channel on its far side. Tracks are metal 3, drops
# are metal 2, and metal 4 columns over the small devices join a net's tracks.
set pitch 0.7
proc tracks {channel nets} {
    global track
    foreach net $nets {
        if {![info exists track($channel,$net)]} {
            set track($channel,$net) [llength [array names track $channel,*]]
        }
    }
}
foreach {name cell drain gate source} $nfets {
    tracks below [list vss $gate]
    tracks middle_n [list $drain $source]
}
foreach {name cell drain gate source} $pfets {
    tracks middle_p [list vdd $drain $source]
    tracks above [list $gate]
}
proc count {channel} {
    global track
    return [llength [array names track $channel,*]]
}

# geometry helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via1 {x y {long v}} {
    set dx [expr {$long eq "v" ? 0.13 : 0.16}]
    set dy [expr {$long eq "v" ? 0.16 : 0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    rect m2 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
}
proc via2 {x y} {
    box values [expr {$x-0.14}]um [expr {$y-0.14}]um [expr {$x+0.14}]um [expr {$y+0.14}]um
    sky130::via2_draw
}
proc via3 {x y} {
    box values [expr {$x-0.16}]um [expr {$y-0.16}]um [expr {$x+0.16}]um [expr {$y+0.16}]um
    sky130::via3_draw
}

# Metal 2 drop from a via 1 at (x, y) to its track, remembered for the tracks.
proc drop {x y long channel net} {
    global base step reach
    set ytrack [expr {$base($channel) + $step($channel)*$::track($channel,$net)*$::pitch}]
    via1 $x $y $long
    rect m2 [expr {$x-0.13}] [expr {min($y,$ytrack)}] [expr {$x+0.13}] [expr {max($y,$ytrack)}]
    via2 $x $ytrack
    lappend reach($channel,$net) $x
}

# Units abut ring to ring, bottom rings aligned at y.
proc row {devices y gates sources} {
    global geometry
    set x 0
    set top $y
    foreach {name cell drain gate source} $devices {
        lassign $geometry($cell) half_width half_height diffcont polycont
        set x [expr {$x + $half_width}]
        set centre [expr {$y + $half_height}]
        box values 0 0 0 0
        getcell powtri_output_$cell child 0 0 parent ${x}um ${centre}um
        identify $name
        drop [expr {$x-$diffcont}] $centre v $sources $drain
        drop [expr {$x+$diffcont}] $centre v $sources $source

        # gate
        set side [expr {$gates eq "below" ? -1 : 1}]
        drop $x [expr {$centre + $side*$polycont}] h $gates $gate
        # The unused gate contact's metal 1 is under the minimum area at l=0.15.
        rect m1 [expr {$x-0.18}] [expr {$centre-$side*$polycont-0.13}] \
            [expr {$x+0.18}] [expr {$centre-$side*$polycont+0.13}]

        # ring tie
        # The ring's metal 1 stops 0.025 um short of its corner, so the tie sits
        # on the corner to close the gap to the neighbouring ring.
        set body [expr {$gates eq "below" ? "vss" : "vdd"}]
        set tie [expr {$gates eq "below" ? $gates : $sources}]
        drop [expr {$x-$half_width}] $y h $tie $body
        set x [expr {$x + $half_width}]
        set top [expr {max($top, $y + 2*$half_height)}]
    }
    # tap contacts on the last ring's right side
    set contact [expr {$gates eq "below" ? "psc" : "nsc"}]
    rect $contact [expr {$x-0.085}] [expr {$y+0.4}] [expr {$x+0.085}] [expr {$y+2*$half_height-0.4}]
    return [list $x $top]
}

load powtri_output -silent

# rows and channels, bottom up
proc height {devices} {
    set height 0
    foreach {name cell drain gate source} $devices {
        set height [expr {max($height, 2*[lindex $::geometry($cell) 1])}]
    }
    return $height
}
array set step {below -1 middle_n 1 middle_p -1 above 1}
set base(below) -1.0
set base(middle_n) [expr {[height $nfets] + 1.0}]
set base(middle_p) [expr {$base(middle_n) + ([count middle_n] + [count middle_p])*$pitch}]
set ypfet [expr {$base(middle_p) + 1.0}]
set base(above) [expr {$ypfet + [height $pfets] + 1.0}]

lassign [row $nfets 0 below middle_n] nright ntop
lassign [row $pfets $ypfet above middle_p] pright ptop

# one n-well over the pfet row, with no notches between rings of unequal height
rect nwell -0.265 [expr {$ypfet-0.265}] [expr {$pright+0.265}] [expr {$ptop+0.265}]

# tracks and columns
foreach key [lsort [array names track]] {
    lassign [split $key ,] channel net
    lappend channels($net) $channel
}
set column 0
foreach net [lsort [array names channels]] {
    set xcolumn ""
    if {[llength $channels($net)] > 1} {
        set xcolumn [expr {1.0 + $column*0.9}]
        incr column
    }
    set ys {}
    foreach channel $channels($net) {
        set y [expr {$base($channel) + $step($channel)*$track($channel,$net)*$pitch}]
        set xs [concat $reach($channel,$net) $xcolumn]
        set xleft [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        rect m3 $xleft [expr {$y-0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y+0.2}]
        if {$xcolumn ne ""} {via3 $xcolumn $y}
        lappend ys $y
        lappend pin($net) $xleft $y
    }
    if {$xcolumn ne ""} {
        rect m4 [expr {$xcolumn-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] \
            [expr {$xcolumn+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
    }
}

# ports on metal 3
# vbp reaches no device in this block, so its pin is a bare piece of metal.
set pin(vbp) [list 0 [expr {$base(above) + [count above]*$pitch}]]
rect m3 0 [expr {[lindex $pin(vbp) 1]-0.2}] 1.0 [expr {[lindex $pin(vbp) 1]+0.2}]
set index 0
foreach port {vdd vss en vctrl vbp vcp itri_o itri shift_gate} {
    lassign $pin($port) x y
    box values ${x}um [expr {$y-0.2}]um [expr {$x+0.4}]um [expr {$y+0.2}]um
    label $port c m3
    port make [incr index]
}

save powtri_output
gds write powtri_output.gds
quit -noprompt
