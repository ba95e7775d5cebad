# powtri_integrator layout from the sky130A device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out

# Magic would load a stale unit cell instead of drawing it afresh.
foreach old [glob -nocomplain $out/powtri_integrator*.mag] {file delete $old}
cd $out

# geometry helpers, in um on the 5 nm grid
proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y long} {
    set dx [expr {$long eq "v" ? 0.13 : 0.16}]
    set dy [expr {$long eq "v" ? 0.16 : 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via {level x y} {
    set half [dict get {2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# unit cells
# A unit is a device with its W and L (nl/2/4), or a resistor with its whole
# L and number of strips (r/300/24, strips of 12.5 um). Strips are joined at
# alternate ends, so an even count brings both ends out on top. Every unit
# carries the generator's own tap ring, contacted on its left side only:
# units in a row abut ring on ring, and the contacts of two rings of
# different heights would clash on the shared side.
array set generator {
    n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt r res_high_po_0p69
}

proc unit {unit} {
    global geometry generator
    set cell powtri_integrator_[string map {/ _ . p} $unit]
    if {[info exists geometry($unit)]} {return $cell}
    lassign [split $unit /] kind w l
    if {$kind eq "r"} {
        set strips $l
        set l [expr {double($w) / $strips}]
        set params [list l $l nx $strips]
    } else {
        set params [list w $w l $l]
    }
    load $cell -silent
    box values 0 0 0 0
    set device sky130::sky130_fd_pr__$generator($kind)
    ${device}_draw [dict merge [${device}_defaults] $params {viagb 100 grc 0}]
    lassign [lmap value [property FIXED_BBOX] {magic::i2u $value}] - - half_width half_height

    # terminals: drain x and y, gate contact y, source x and y
    if {$kind eq "r"} {
        set head [expr {$l / 2 + 1.0}]
        set first [expr {-0.585 * ($strips - 1)}]
        for {set k 0} {$k < $strips - 1} {incr k} {
            set x [expr {$first + 1.17 * $k}]
            set y [expr {$k % 2 ? $head : -$head}]
            rect m1 [expr {$x - 0.295}] [expr {$y - 0.6}] [expr {$x + 1.465}] [expr {$y + 0.6}]
        }
        set terminals [list $first $head {} [expr {-$first}] $head]
    } else {
        set diffcont [expr {$l / 2.0 + 0.145}]
        set polycont [expr {$w / 2.0 + ([string match p* $kind] ? 0.32 : 0.275)}]
        set terminals [list [expr {-$diffcont}] 0 $polycont $diffcont 0]
    }
    save $cell
    set geometry($unit) [list $half_width $half_height {*}$terminals]
    return $cell
}

# rows, bottom up: facing, start and units (instance, unit, drain, gate, source, body)
# A row sends drains and sources to the channel it faces and gates to the
# other one, and ties each ring down from its lower left corner. A pfet whose
# body is not vdd gets its own n-well. Dummies tie every terminal to the
# body, so LVS drops them.
set rows {}

# charge sink and feed between dummies, then steering and enable
lappend rows up 0 {
    dummy        n/4/8       vss         vss         vss         vss
    xsink10      n/4/8       sink9       vctrl       vss         vss
    xfeed4b      n/4/8       feed4       vctrl       vss         vss
    xsink9       n/4/8       sink8       vctrl       sink9       vss
    xfeed4a      n/4/8       source_gate vctrl       feed4       vss
    xsink8       n/4/8       sink7       vctrl       sink8       vss
    xfeed3b      n/4/8       feed3       vctrl       vss         vss
    xsink7       n/4/8       sink6       vctrl       sink7       vss
    xfeed3a      n/4/8       source_gate vctrl       feed3       vss
    xsink6       n/4/8       sink5       vctrl       sink6       vss
    xsink5       n/4/8       sink4       vctrl       sink5       vss
    xfeed2b      n/4/8       feed2       vctrl       vss         vss
    xsink4       n/4/8       sink3       vctrl       sink4       vss
    xfeed2a      n/4/8       source_gate vctrl       feed2       vss
    xsink3       n/4/8       sink2       vctrl       sink3       vss
    xfeed1b      n/4/8       feed1       vctrl       vss         vss
    xsink2       n/4/8       sink1       vctrl       sink2       vss
    xfeed1a      n/4/8       source_gate vctrl       feed1       vss
    xsink1       n/4/8       charge_n    vctrl       sink1       vss
    dummy        n/4/8       vss         vss         vss         vss
    xsteer_nc    n/0.42/0.15 cap         upb         charge_n    vss
    xsteer_nd    n/0.42/0.15 dummy       upd         charge_n    vss
    xempty       n/0.42/1    cap         enb         vss         vss
    xenb_n       n/0.42/0.15 enb         en          vss         vss
    xupb_n       n/0.42/0.15 upb         up          vss         vss
    xupd_n       n/0.42/0.15 upd         upb         vss         vss
}

# returns interleaved between dummies, their cascodes, upper catch drive
lappend rows down 0 {
    xret_s_cas   n/4/0.5     itri_s      vcn         ret_s       vss
    dummy        n/4/8       vss         vss         vss         vss
    xret_s1      n/4/8       ret_s       vctrl       vss         vss
    xret_o1      n/4/8       ret_o       vctrl       vss         vss
    xret_s2      n/4/8       ret_s       vctrl       vss         vss
    xret_o2      n/4/8       ret_o       vctrl       vss         vss
    xret_s3      n/4/8       ret_s       vctrl       vss         vss
    xret_o3      n/4/8       ret_o       vctrl       vss         vss
    xret_s4      n/4/8       ret_s       vctrl       vss         vss
    xret_o4      n/4/8       ret_o       vctrl       vss         vss
    xret_o5      n/4/8       ret_o       vctrl       vss         vss
    xret_s5      n/4/8       ret_s       vctrl       vss         vss
    xret_o6      n/4/8       ret_o       vctrl       vss         vss
    xret_s6      n/4/8       ret_s       vctrl       vss         vss
    xret_o7      n/4/8       ret_o       vctrl       vss         vss
    xret_s7      n/4/8       ret_s       vctrl       vss         vss
    xret_o8      n/4/8       ret_o       vctrl       vss         vss
    xret_s8      n/4/8       ret_s       vctrl       vss         vss
    dummy        n/4/8       vss         vss         vss         vss
    xret_o_cas   n/4/0.5     itri_o      vcn         ret_o       vss
    xhigh_drive1 n/1/1       cap         high        vss         vss
    xhigh_drive2 n/1/1       cap         high        vss         vss
    xhigh_drive3 n/1/1       cap         high        vss         vss
    xhigh_drive4 n/1/1       cap         high        vss         vss
    xhigh_drive5 n/1/1       cap         high        vss         vss
    xhigh_drive6 n/1/1       cap         high        vss         vss
    xhigh_diode  n/1/1       high        high        vss         vss
    xhigh_drive7 n/1/1       cap         high        vss         vss
    xhigh_drive8 n/1/1       cap         high        vss         vss
    xhigh_drive9 n/1/1       cap         high        vss         vss
    xhigh_drive10 n/1/1      cap         high        vss         vss
    xhigh_drive11 n/1/1      cap         high        vss         vss
    xhigh_drive12 n/1/1      cap         high        vss         vss
}

# trims and feeds, first mirror between dummies, replicas and the pair
lappend rows up 0 {
    xtrim1       n/4/8       input       vctrl       trim1       vss
    xtrim2       n/4/8       trim1       vctrl       trim2       vss
    xtrim3       n/4/8       trim2       vctrl       vss         vss
    xcatch_feed  n/4/8       catch_feed  vctrl       vss         vss
    xvleg_sink   n/4/8       vleg        vctrl       vss         vss
    xbias_sink   n/4/8       bias_s      vctrl       vss         vss
    xcatch_feed_cas n/0.5/0.5 catch_line vcn         catch_feed  vss
    xinput_cas   nl/0.5/0.5  input       vcn         input_d     vss
    dummy        nl/0.5/1    vss         vss         vss         vss
    xfirst1      nl/0.5/1    first       input       vss         vss
    xhigh_sense1 nl/0.5/1    high        input       vss         vss
    xfirst2      nl/0.5/1    first       input       vss         vss
    xhigh_sense2 nl/0.5/1    high        input       vss         vss
    xinput       nl/0.5/1    input_d     input       vss         vss
    xlow_sense   nl/0.5/1    low_x       input       vss         vss
    xhigh_sense3 nl/0.5/1    high        input       vss         vss
    xfirst3      nl/0.5/1    first       input       vss         vss
    xhigh_sense4 nl/0.5/1    high        input       vss         vss
    xfirst4      nl/0.5/1    first       input       vss         vss
    dummy        nl/0.5/1    vss         vss         vss         vss
    xlow_sense_cas nl/0.5/0.5 low        vcn         low_x       vss
    xfirst_cas   nl/2/0.5    drive       vcn         first       vss
    xbias_cas    n/0.5/0.5   mirror      vcn         bias_s      vss
    xboost_diode n/1/8       boost       boost       vss         vss
    xboost_sink  n/1/8       hold        boost       vss         vss
    xref_stand   nl/8/1      ref_low     ref_low     vss         vss
    xdummy_stand nl/8/1      dummy_low   dummy_low   vss         vss
    xref_unit    nl/2/4      ref         ref         ref_low     vss
    xdummy_unit  nl/2/4      dummy       dummy       dummy_low   vss
    dummy        nl/2/4      vss         vss         vss         vss
    xpair_c1     nl/2/4      out         cap         tail        vss
    xpair_r1     nl/2/4      mirror      ref         tail        vss
    xpair_c2     nl/2/4      out         cap         tail        vss
    xpair_r2     nl/2/4      mirror      ref         tail        vss
    xpair_r3     nl/2/4      mirror      ref         tail        vss
    xpair_c3     nl/2/4      out         cap         tail        vss
    xpair_r4     nl/2/4      mirror      ref         tail        vss
    xpair_c4     nl/2/4      out         cap         tail        vss
    dummy        nl/2/4      vss         vss         vss         vss
}

# charge source, lower half, then the pair load, booster and second mirror
lappend rows up 0 {
    dummy        p/0.5/5     vdd         vdd         vdd         vdd
    xsd4c        p/0.5/5     sd4c        source_gate sd4b        vdd
    xsc6         p/0.5/5     sc6         source_gate sc5         vdd
    xsd4d        p/0.5/5     source_gate source_gate sd4c        vdd
    xsd5a        p/0.5/5     sd5a        source_gate vdd         vdd
    xsd5b        p/0.5/5     sd5b        source_gate sd5a        vdd
    xsc7         p/0.5/5     sc7         source_gate sc6         vdd
    xsd5c        p/0.5/5     sd5c        source_gate sd5b        vdd
    xsd5d        p/0.5/5     source_gate source_gate sd5c        vdd
    xsc8         p/0.5/5     sc8         source_gate sc7         vdd
    xsd6a        p/0.5/5     sd6a        source_gate vdd         vdd
    xsd6b        p/0.5/5     sd6b        source_gate sd6a        vdd
    xsc9         p/0.5/5     sc9         source_gate sc8         vdd
    xsd6c        p/0.5/5     sd6c        source_gate sd6b        vdd
    xsd6d        p/0.5/5     source_gate source_gate sd6c        vdd
    xsc10        p/0.5/5     sc10        source_gate sc9         vdd
    xsd7a        p/0.5/5     sd7a        source_gate vdd         vdd
    xsd7b        p/0.5/5     sd7b        source_gate sd7a        vdd
    xsd7c        p/0.5/5     sd7c        source_gate sd7b        vdd
    xsc11        p/0.5/5     charge_p    source_gate sc10        vdd
    xsd7d        p/0.5/5     source_gate source_gate sd7c        vdd
    dummy        p/0.5/5     vdd         vdd         vdd         vdd
    dummy        pl/4/1      vdd         vdd         vdd         vdd
    xload_r1     pl/4/1      mirror      mirror      vdd         vdd
    xload_c1     pl/4/1      out         mirror      vdd         vdd
    xload_r2     pl/4/1      mirror      mirror      vdd         vdd
    xload_c2     pl/4/1      out         mirror      vdd         vdd
    xload_c3     pl/4/1      out         mirror      vdd         vdd
    xload_r3     pl/4/1      mirror      mirror      vdd         vdd
    xload_c4     pl/4/1      out         mirror      vdd         vdd
    xload_r4     pl/4/1      mirror      mirror      vdd         vdd
    dummy        pl/4/1      vdd         vdd         vdd         vdd
    xboost_sense pl/1/4      hold        out         vdd         vdd
    xboost_ref   pl/1/4      boost       mirror      vdd         vdd
    dummy        pl/4/1      vdd         vdd         vdd         vdd
    xcopy1       pl/4/1      split       drive       vdd         vdd
    xcopy2       pl/4/1      split       drive       vdd         vdd
    xcopy3       pl/4/1      split       drive       vdd         vdd
    xdrive       pl/4/1      drive_d     drive       vdd         vdd
    xcopy4       pl/4/1      split       drive       vdd         vdd
    xcopy5       pl/4/1      split       drive       vdd         vdd
    xcopy6       pl/4/1      split       drive       vdd         vdd
    dummy        pl/4/1      vdd         vdd         vdd         vdd
    xvleg_copy   pl/2/1      vleg_top    vleg_top    vdd         vdd
}

# charge source, upper half, then the catch thresholds
# The start of half a unit centres its nineteen units over the twenty below.
lappend rows down 3.215 {
    dummy        p/0.5/5     vdd         vdd         vdd         vdd
    xsd4b        p/0.5/5     sd4b        source_gate sd4a        vdd
    xsd4a        p/0.5/5     sd4a        source_gate vdd         vdd
    xsc5         p/0.5/5     sc5         source_gate sc4         vdd
    xsd3d        p/0.5/5     source_gate source_gate sd3c        vdd
    xsd3c        p/0.5/5     sd3c        source_gate sd3b        vdd
    xsd3b        p/0.5/5     sd3b        source_gate sd3a        vdd
    xsc4         p/0.5/5     sc4         source_gate sc3         vdd
    xsd3a        p/0.5/5     sd3a        source_gate vdd         vdd
    xsd2d        p/0.5/5     source_gate source_gate sd2c        vdd
    xsc3         p/0.5/5     sc3         source_gate sc2         vdd
    xsd2c        p/0.5/5     sd2c        source_gate sd2b        vdd
    xsd2b        p/0.5/5     sd2b        source_gate sd2a        vdd
    xsc2         p/0.5/5     sc2         source_gate sc1         vdd
    xsd2a        p/0.5/5     sd2a        source_gate vdd         vdd
    xsd1d        p/0.5/5     source_gate source_gate sd1c        vdd
    xsd1c        p/0.5/5     sd1c        source_gate sd1b        vdd
    xsc1         p/0.5/5     sc1         source_gate vdd         vdd
    xsd1b        p/0.5/5     sd1b        source_gate sd1a        vdd
    xsd1a        p/0.5/5     sd1a        source_gate vdd         vdd
    dummy        p/0.5/5     vdd         vdd         vdd         vdd
    dummy        p/1/2       vdd         vdd         vdd         vdd
    xlow_threshold1 p/1/2    low         catch_line  vdd         vdd
    xcatch_line1 p/1/2       catch_line  catch_line  vdd         vdd
    xhigh_threshold1 p/1/2   high        catch_line  vdd         vdd
    xlow_threshold2 p/1/2    low         catch_line  vdd         vdd
    xcatch_line2 p/1/2       catch_line  catch_line  vdd         vdd
    xlow_threshold3 p/1/2    low         catch_line  vdd         vdd
    xhigh_threshold2 p/1/2   high        catch_line  vdd         vdd
    xcatch_line3 p/1/2       catch_line  catch_line  vdd         vdd
    xlow_threshold4 p/1/2    low         catch_line  vdd         vdd
    xcatch_line4 p/1/2       catch_line  catch_line  vdd         vdd
    xhigh_threshold3 p/1/2   high        catch_line  vdd         vdd
    xlow_threshold5 p/1/2    low         catch_line  vdd         vdd
    xcatch_line5 p/1/2       catch_line  catch_line  vdd         vdd
    xlow_threshold6 p/1/2    low         catch_line  vdd         vdd
    xhigh_threshold4 p/1/2   high        catch_line  vdd         vdd
    xcatch_line6 p/1/2       catch_line  catch_line  vdd         vdd
    xlow_threshold7 p/1/2    low         catch_line  vdd         vdd
    dummy        p/1/2       vdd         vdd         vdd         vdd
}

# resistors, devices on their own n-wells, lower catch and logic
lappend rows up 0 {
    xrvleg       r/400/32    vleg_top    -           vleg_leg    vss
    xrdrive      r/300/24    drive_d     -           drive_r     vss
    xrsplit_s    r/100/8     split       -           leg_s       vss
    xrsplit_o    r/100/8     split       -           leg_o       vss
    xleg_s       pl/16/4     itri_s      vleg        leg_s       leg_s
    xleg_o       pl/16/4     itri_o      vleg        leg_o       leg_o
    xdrive_cas   pl/5.33/4   drive       vleg        drive_r     drive_r
    xvleg_leg    pl/2/4      vleg        vleg        vleg_leg    vleg_leg
    xcommon      pl/2/1      input       hold        out         out
    xlow_limit1  p/4/2       low_top     vbp         vdd         vdd
    xlow_limit2  p/4/2       low_top     vbp         vdd         vdd
    xlow_limit3  p/4/2       low_top     vbp         vdd         vdd
    xlow_limit4  p/4/2       low_top     vbp         vdd         vdd
    xlow_limit5  p/4/2       low_top     vbp         vdd         vdd
    xlow_limit6  p/4/2       low_top     vbp         vdd         vdd
    xlow_drive1  p/1/1       cap         low         low_top     vdd
    xlow_drive2  p/1/1       cap         low         low_top     vdd
    xlow_drive3  p/1/1       cap         low         low_top     vdd
    xlow_drive4  p/1/1       cap         low         low_top     vdd
    xlow_diode   p/1/1       low         low         vdd         vdd
    xlow_drive5  p/1/1       cap         low         low_top     vdd
    xlow_drive6  p/1/1       cap         low         low_top     vdd
    xlow_drive7  p/1/1       cap         low         low_top     vdd
    xlow_drive8  p/1/1       cap         low         low_top     vdd
    xlow_drive9  p/1/1       cap         low         low_top     vdd
    xenb_p       p/0.42/0.15 enb         en          vdd         vdd
    xupb_p       p/0.84/0.15 upb         up          vdd         vdd
    xupd_p       p/0.84/0.15 upd         upb         vdd         vdd
    xsteer_pc    p/0.42/0.15 cap         upb         charge_p    vdd
    xsteer_pd    p/0.42/0.15 dummy       upd         charge_p    vdd
}

set ports {vdd vss en up vctrl tail ref dummy vbn vbp vcn vcp cap itri_s itri_o}

# placement along each row
# Units abut ring on ring while they share a well; a change of well leaves
# a gap for the n-well spacing. A half channel is numbered twice the row,
# plus one above it.
proc terminal {half net x y long} {
    global drops reach row
    lappend drops($row) [list $half $net $x $y $long]
    lappend reach($half,$net) $x
}

set gap 1.9
set row 0
set dummies 0
foreach {facing start units} $rows {
    set x $start
    set well ""
    set height($row) 0
    set pins [expr {2 * $row + ($facing eq "up")}]
    set gates [expr {2 * $row + ($facing ne "up")}]
    foreach {name unit drain gate source body} $units {
        set cell [unit $unit]
        lassign $geometry($unit) half_width half_height xdrain ydrain polycont xsource ysource
        if {$name eq "dummy"} {set name dummy[incr dummies]}
        set group [expr {[string match p* $unit] ? $body : "psub"}]
        if {$group ne $well} {
            if {$well ne ""} {set x [expr {$x + $gap}]}
            lappend groups($row) [list $group $x 0 0 0]
            set well $group
        }
        set x [expr {$x + $half_width}]
        set height($row) [expr {max($height($row), 2 * $half_height)}]
        lappend placed($row) [list $name $cell $x $half_height $facing $polycont]

        terminal $pins $drain [expr {$x + $xdrain}] [expr {$half_height + $ydrain}] v
        terminal $pins $source [expr {$x + $xsource}] [expr {$half_height + $ysource}] v
        if {$gate ne "-"} {
            set side [expr {$facing eq "up" ? -1 : 1}]
            terminal $gates $gate $x [expr {$half_height + $side * $polycont}] h
        }
        terminal [expr {2 * $row}] $body [expr {$x - $half_width}] 0 h
        set x [expr {$x + $half_width}]
        lassign [lindex $groups($row) end] - left - tall
        lset groups($row) end [list $group $left $x [expr {max($tall, 2 * $half_height)}] [expr {2 * $half_height}]]
    }
    incr row
}
set top [expr {2 * $row - 1}]

# Ports that reach no device in this block are bare pieces of metal.
foreach port $ports {
    if {[llength [array names reach *,$port]] == 0} {
        set reach($top,$port) {0.5}
    }
}

# metal 4 columns
# A net that has tracks in more than one half channel gets a column at the
# median of its track ends, where it lengthens them least, clear of the other
# columns it would overlap.
foreach key [array names reach] {
    lassign [split $key ,] half net
    lappend halves($net) $half
}
set columns {}
foreach net [lsort [array names halves]] {
    if {[llength $halves($net)] < 2} continue
    set low [tcl::mathfunc::min {*}$halves($net)]
    set high [tcl::mathfunc::max {*}$halves($net)]
    set ends {}
    foreach half $halves($net) {
        lappend ends [tcl::mathfunc::min {*}$reach($half,$net)] [tcl::mathfunc::max {*}$reach($half,$net)]
    }
    set middle [expr {round([lindex [lsort -real $ends] [llength $halves($net)]] / 0.8)}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$middle + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
        set clear [expr {$slot > 0}]
        foreach taken $columns {
            lassign $taken other from to
            if {$other == $slot && $from <= $high && $low <= $to} {set clear 0}
        }
        if {$clear} break
    }
    lappend columns [list $slot $low $high]
    set column($net) [expr {$slot * 0.8}]
    foreach half $halves($net) {lappend reach($half,$net) $column($net)}
}

# tracks, packed onto the levels of each half channel where their spans allow
foreach key [array names reach] {
    lassign [split $key ,] half net
    lappend spans($half) [list [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}] $net]
}
for {set half 0} {$half <= $top} {incr half} {
    set ends {}
    if {![info exists spans($half)]} {set spans($half) {}}
    foreach span [lsort -real -index 0 $spans($half)] {
        lassign $span left right net
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + 0.4 > $left} {incr level}
        if {$level == [llength $ends]} {lappend ends $right} else {lset ends $level $right}
        set track($half,$net) [list $level $left $right]
    }
    set levels($half) [llength $ends]
}

# row heights from the levels of the channels between them
set y [expr {1.2 + 0.7 * max($levels(0) - 1, 0)}]
for {set row 0} {[info exists placed($row)]} {incr row} {
    set bottom($row) $y
    set y [expr {$y + $height($row)}]
    set next [expr {2 * $row + 2}]
    set above [expr {[info exists levels($next)] ? $levels($next) : 0}]
    set y [expr {$y + max(2.6, 1.3 + 0.7 * ($levels([expr {2 * $row + 1}]) + $above))}]
}
proc level {half level} {
    set row [expr {$half / 2}]
    if {$half % 2} {
        return [expr {$::bottom($row) + $::height($row) + 1.0 + 0.7 * $level}]
    }
    return [expr {$::bottom($row) - 1.0 - 0.7 * $level}]
}

load powtri_integrator -silent

# units, n-wells and the tap contacts on each group's last ring
foreach row [array names placed] {
    foreach item $placed($row) {
        lassign $item name cell x half_height facing polycont
        set centre [expr {$bottom($row) + $half_height}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $centre]
        identify $name
        # The unused gate contact's metal 1 is under the minimum area at l=0.15.
        if {$polycont ne ""} {
            set y [expr {$centre + ($facing eq "up" ? $polycont : -$polycont)}]
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
    foreach group $groups($row) {
        lassign $group well left right tall last
        set y $bottom($row)
        if {$well ne "psub"} {
            rect nwell [expr {$left - 0.265}] [expr {$y - 0.265}] [expr {$right + 0.265}] [expr {$y + $tall + 0.265}]
        }
        set contact [expr {$well eq "psub" ? "psc" : "nsc"}]
        rect $contact [expr {$right - 0.085}] [expr {$y + 0.4}] [expr {$right + 0.085}] [expr {$y + $last - 0.4}]
    }
}

# drops from the terminals to their tracks on metal 2
foreach row [array names drops] {
    foreach item $drops($row) {
        lassign $item half net x y long
        set y [expr {$bottom($row) + $y}]
        set level [level $half [lindex $track($half,$net) 0]]
        via1 $x $y $long
        rect m2 [expr {$x - 0.13}] [expr {min($y, $level)}] [expr {$x + 0.13}] [expr {max($y, $level)}]
        via 2 $x $level
    }
}

# tracks on metal 3 and columns on metal 4
foreach key [array names track] {
    lassign [split $key ,] half net
    lassign $track($key) level left right
    set y [level $half $level]
    rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    if {[info exists column($net)]} {via 3 $column($net) $y}
    lappend heights($net) $y
    set pin($net) [list $left $y]
}
foreach net [array names column] {
    set x $column($net)
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$heights($net)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$heights($net)] + 0.2}]
}

# Labels sit at the left end of a track, clear of its vias.
set index 0
foreach port $ports {
    lassign $pin($port) x y
    box values [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port c m3
    port make [incr index]
}

select top cell
puts [format "powtri_integrator: %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
save powtri_integrator
gds write powtri_integrator.gds
quit -noprompt
