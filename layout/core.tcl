# Jujra core layout

# Open the build folder
set root [pwd]
set build $root/build/core
if {[info exists ::env(CORE_BUILD)]} {set build [file normalize $::env(CORE_BUILD)]}
file mkdir $build
foreach old [glob -nocomplain $build/*.mag $build/core.gds] {file delete $old}
cd $build
drc off
units microns
puts "core: drawing into $build"

# Paint and wire helpers, in microns
proc um {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal to another at a point; pads meet the minimum area
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        square metal$level $x $y 0.2
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $y 0.15
    }
}

# Draw a straight strap of a metal between two points on one axis
proc strap {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Read the rectangles of some layers from a saved cell
proc cell_rects {cell layers} {
    set scale 0.01
    set found {}
    set layer ""
    set file [open $cell.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {set scale [expr {0.01 * $num / $den}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer in $layers} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return [lsort -real -index 0 $found]
}

proc bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# Device cells
# Each device is a cell of its own, named core_NAME. Its pins are kept in
# pin(NAME,PIN) as {x y layer}, and a stub to a channel starts at every pin.
array set pin {}
array set size {}

# Wire a MOS cell: drains and sources on metal3 bars, gates on one bar
# The width is the total over all fingers, as in the schematic. Gate contacts at both
# ends keep the guard ring's implant 0.3 um from the gates (pSD.i, pSD.j), and source
# and drain vias over 80% of each finger keep metal2 0.21 um from the gate pads (M2.b).
proc mos {name kind w l nf} {
    global pin size
    set cell core_$name
    load $cell
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w [expr {round(double($w) / $nf * 200.0) / 200.0}] l $l nf $nf guard 1 topc 1 botc 1 viasrc 80 viadrn 80]]
    save $cell
    set type [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
    set strips [cell_rects $cell $type]
    set strip_top [lindex $strips 0 3]
    set strip_bottom [lindex $strips 0 1]
    set contacts [cell_rects $cell polycont]
    set cuts [cell_rects $cell {via1 metal2}]
    set ring [cell_rects $cell $tap]
    load $cell

    # Join the gate pads along each end of the fingers; the top row carries the pin
    foreach end {bottom top} {
        if {$end eq "top"} {
            set gates [lmap rect $contacts {expr {[lindex $rect 1] > $strip_top ? $rect : [continue]}}]
            set pads [lmap rect $cuts {expr {[lindex $rect 1] > $strip_top ? $rect : [continue]}}]
        } else {
            set gates [lmap rect $contacts {expr {[lindex $rect 3] < $strip_bottom ? $rect : [continue]}}]
            set pads [lmap rect $cuts {expr {[lindex $rect 3] < $strip_bottom ? $rect : [continue]}}]
        }
        set gy1 [tcl::mathfunc::min {*}[lmap rect $pads {lindex $rect 1}]]
        set gy2 [tcl::mathfunc::max {*}[lmap rect $pads {lindex $rect 3}]]
        set gy [expr {($gy1 + $gy2) / 2}]
        rect metal1 [lindex $gates 0 0] [expr {[lindex $gates 0 1] - 0.025}] [lindex $gates end 2] [expr {[lindex $gates 0 3] + 0.025}]
        rect metal2 [expr {min([lindex $gates 0 0] - 0.065, -0.3)}] $gy1 [expr {max([lindex $gates end 2] + 0.065, 0.3)}] $gy2
    }
    rect metal3 -0.3 [expr {$gy - 0.15}] 0.3 [expr {$gy + 0.15}]
    rect via2 -0.1 $gy1 0.1 $gy2
    set pin($name,G) [list 0 $gy m3]

    # Join drains near the top and sources near the bottom of the strips
    set middle [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2}]
    set runs [lmap rect $cuts {expr {abs(([lindex $rect 0] + [lindex $rect 2]) / 2 - $middle) < 0.05 && [lindex $rect 3] - [lindex $rect 1] > 0.4 ? $rect : [continue]}}]
    set top [expr {[tcl::mathfunc::max {*}[lmap rect $runs {lindex $rect 3}]] - 0.05}]
    set bottom [expr {[tcl::mathfunc::min {*}[lmap rect $runs {lindex $rect 1}]] + 0.05}]
    foreach role {D S} first {0 1} y1 [list [expr {$top - 0.4}] $bottom] y2 [list $top [expr {$bottom + 0.4}]] px {-0.75 0.75} {
        set xs {}
        for {set k $first} {$k < [llength $strips]} {incr k 2} {
            set strip [lindex $strips $k]
            lappend xs [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}]
        }
        rect metal3 [expr {min([lindex $xs 0] - 0.1, $px - 0.3)}] $y1 [expr {max([lindex $xs end] + 0.1, $px + 0.3)}] $y2
        foreach x $xs {
            rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
        set pin($name,$role) [list $px [expr {($y1 + $y2) / 2}] m3]
    }

    # List the source strips clear of the gate and drain stubs
    set pin($name,taps) [lmap x $xs {expr {abs($x) > 1.35 ? $x : [continue]}}]

    # Tap the guard ring beside its top left corner
    set left [lindex $ring 0 0]
    set ringtop 0
    foreach piece $ring {set ringtop [expr {max($ringtop, [lindex $piece 3])}]}
    set bx [expr {$left - 0.75}]
    set by [expr {$ringtop - 0.2}]
    rect metal1 [expr {$bx - 0.2}] [expr {$by - 0.2}] [expr {$left + 0.16}] [expr {$by + 0.2}]
    stack $bx $by 1 3
    set pin($name,B) [list $bx $by m3]

    save $cell
    set size($name) [bounds $cell]
    set size($name) [lreplace $size($name) 0 0 [expr {min([lindex $size($name) 0], $bx - 0.2)}]]
}

# Wire an rppd cell: one end on each side, both on metal3
proc res {name w l} {
    global pin size
    set cell core_$name
    load $cell
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0]]
    save $cell
    set heads [cell_rects $cell polycont]
    load $cell
    foreach head $heads {
        set y [expr {([lindex $head 1] + [lindex $head 3]) / 2}]
        set end [expr {$y > 0 ? "A" : "B"}]
        set px [expr {$y > 0 ? -0.4 : 0.4}]
        rect metal3 [expr {min($px - 0.2, [lindex $head 0])}] [expr {$y - 0.2}] [expr {max($px + 0.2, [lindex $head 2])}] [expr {$y + 0.2}]
        rect metal2 [expr {min(-0.25, [lindex $head 0])}] [expr {$y - 0.185}] [expr {max(0.25, [lindex $head 2])}] [expr {$y + 0.185}]
        rect via2 [lindex $head 0] [expr {$y - 0.1}] [lindex $head 2] [expr {$y + 0.1}]
        set pin($name,$end) [list $px $y m3]
    }
    save $cell
    set size($name) [bounds $cell]
}

# Wire a cap_cmim cell: top plate through TopMetal1 to a landing, bottom plate by a metal5 tab
# The landing and the tab sit above the plate, so stubs leave upwards on metal4.
proc cap {name side {top_x 3.0} {bottom_x -3.0}} {
    global pin size
    set cell core_$name
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    set half [expr {$side / 2.0}]
    rect metal6 [expr {$top_x - 0.9}] [expr {$half - 1.5}] [expr {$top_x + 0.9}] [expr {$half + 3.6}]
    square metal5 $top_x [expr {$half + 2.7}] 0.5
    square via5 $top_x [expr {$half + 2.7}] 0.31
    square via4 $top_x [expr {$half + 2.7}] 0.15
    square metal4 $top_x [expr {$half + 2.7}] 0.2
    set pin($name,T) [list $top_x [expr {$half + 2.7}] m4]
    if {$bottom_x ne ""} {
        rect metal5 [expr {$bottom_x - 0.5}] $half [expr {$bottom_x + 0.5}] [expr {$half + 1.9}]
        square via4 $bottom_x [expr {$half + 1.5}] 0.15
        square metal4 $bottom_x [expr {$half + 1.5}] 0.2
        set pin($name,P) [list $bottom_x [expr {$half + 1.5}] m4]
    }
    save $cell
    set size($name) [bounds $cell]
}

puts "core: drawing device cells"

# Mixer cells
mos switch nmos 35 0.13 10         ;# XMi1 to XMq4
res gate_bias 0.5 19               ;# XRg0 to XRg270
cap gate_cap 14.1 0.0 ""           ;# XCg0 to XCg270, bottom plate led down to the LO port
cap medium_cap 18.3                ;# XClo_bias, XCsense_p, XCsense_n

# TIA transistors
mos drive nmos 40 0.13 10          ;# XMdrive_p, XMdrive_n
mos load nmos 13.2 0.5 4           ;# XMload_p, XMload_n
mos sink nmos 19.2 1 6             ;# XMsink_p, XMsink_n
mos mirror nmos 24 1 6             ;# XMref, XMpfeed
mos cm_tail nmos 32 1 8            ;# XMndiode, XMcm_tail, XMcm_tail_right
mos diode nmos 4 1 1               ;# XMlo_diode
mos cm_pair nmos 40 2 8            ;# XMcm_sense, XMcm_ref
mos cm_diode nmos 2.25 0.5 1       ;# XMcm_diode
mos source pmos 130 0.5 26         ;# XMsource_p, XMsource_n
mos keep pmos 3 0.5 1              ;# XMkeep_p, XMkeep_n
mos tail pmos 60 0.5 12            ;# XMtail
mos input pmos 80 0.3 16           ;# half of XMin_p or XMin_n, two halves each
mos pdiode pmos 10 0.5 2           ;# XMpdiode
mos feed pmos 5 0.5 1              ;# XMnfeed, XMlo_feed
mos cm_load pmos 20 0.5 4          ;# XMcm_left, XMcm_right, XMcm_mirror

# TIA resistors
# Long ones are drawn as equal segments in series, which LVS merges back.
res feedback 2 23.5                ;# XRf_p, XRf_n
res zero 2 1.6                     ;# XRzero_p, XRzero_n
res sink_degen 1.3 3.75            ;# XRsink_p, XRsink_n
res mirror_degen 1 3.75            ;# XRref, XRpfeed
res sense 0.5 19.25                ;# XRsense_p, XRsense_n, two segments each
res cm_degen 1 7.2                 ;# XRcm_left, XRcm_right
res lo_level 0.5 13.5              ;# XRlo_bias, two segments
res cm_top 0.5 23                  ;# XRcm_top, five segments
res cm_bottom 0.5 24               ;# XRcm_bottom, four segments

# TIA capacitors
cap cf 33.8                        ;# XCf_p, XCf_n
cap miller 25.98                   ;# XCmiller_p, XCmiller_n
cap cross 18.03                    ;# XCcross_p, XCcross_n
cap cin 36.5                       ;# XCin_a, XCin_b
cap cm_ref_cap 25.8                ;# XCcm_ref

# Top cell
load core
box values 0 0 0 0

# Placement
# inst(NAME) holds {cell x y orientation}; each pin of an instance keeps its net in
# net(NAME,PIN) and the channel that it joins in join(NAME,PIN).
array set inst {}
array set net {}
array set join {}

proc place {name cell x y {orient 0}} {
    global inst
    set inst($name) [list $cell $x $y $orient]
}

proc place_all {} {
    global inst
    foreach name [lsort [array names inst]] {
        lassign $inst($name) cell x y orient
        box values 0 0 0 0
        getcell core_$cell $orient child 0 0 parent [um $x] [um $y]
        identify $name
    }
}

proc connect {name channel args} {
    global net join
    foreach {pinname netname} $args {
        set net($name,$pinname) $netname
        set join($name,$pinname) $channel
    }
}

proc pin_at {name pinname} {
    global inst pin
    lassign $inst($name) cell x y orient
    lassign $pin($cell,$pinname) px py layer
    if {$orient in {h 180}} {set px [expr {-$px}]}
    if {$orient in {v 180}} {set py [expr {-$py}]}
    return [list [expr {$x + $px}] [expr {$y + $py}] $layer]
}

# List the points where stubs leave a pin
# A source on vdd or vss takes a stub at every free source strip, so that the 650 uA
# of XMsource and XMdrive spreads over more than one via3.
proc pin_points {name pinname} {
    global inst pin net
    set points [list [pin_at $name $pinname]]
    lassign $inst($name) cell x y orient
    if {$pinname ne "S" || $net($name,$pinname) ni {vdd vss} || ![info exists pin($cell,taps)]} {
        return $points
    }
    lassign [lindex $points 0] px py layer
    foreach tap $pin($cell,taps) {
        lappend points [list [expr {$orient in {h 180} ? $x - $tap : $x + $tap}] $py $layer]
    }
    return $points
}

# Extents of a cell as placed with an orientation
proc extent {cell orient} {
    global size
    lassign $size($cell) x1 y1 x2 y2
    if {$orient in {h 180}} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    if {$orient in {v 180}} {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
    return [list $x1 $y1 $x2 $y2]
}

# Place a row outward from an axis, the left side mirrored, cells bottom-aligned at y
# Each side is a list of {name cell gap}, with the gap kept inside the cell. With no
# y the row is only measured; the widest side's reach from the axis is returned.
proc mirrored_row {axis y start left right} {
    set reach 0
    foreach list [list $left $right] sign {-1 1} orient {h 0} {
        set edge $start
        foreach {name cell gap} $list {
            lassign [extent $cell $orient] x1 y1 x2 y2
            if {$sign > 0} {
                set x [expr {$axis + $edge + $gap - $x1}]
                set edge [expr {$x + $x2 - $axis}]
            } else {
                set x [expr {$axis - $edge - $gap - $x2}]
                set edge [expr {$axis - ($x + $x1)}]
            }
            if {$y ne ""} {place $name $cell $x [expr {$y - $y1}] $orient}
        }
        set reach [expr {max($reach, $edge)}]
    }
    return $reach
}

# Top of a row of placed instances
proc row_top {names} {
    global inst
    set top -1e9
    foreach name $names {
        lassign $inst($name) cell x y orient
        lassign [extent $cell $orient] x1 y1 x2 y2
        set top [expr {max($top, $y + $y2)}]
    }
    return $top
}

# Channels
# A channel holds one metal3 track for each net that its rows reach. Tracks of
# different nets share a lane where they do not overlap. Every pin drops a metal4
# stub to its track, so stubs cross other tracks without touching them.
array set riser {}
set wide {vdd 1.2 vss 1.2}

proc width_of {netname} {
    global wide
    if {[dict exists $wide $netname]} {return [dict get $wide $netname]}
    return 0.4
}

# Gather the pins that join a channel, by net
proc gather {channel} {
    global join net
    set nets [dict create]
    foreach key [lsort [array names join]] {
        if {$join($key) ne $channel} continue
        lassign [split $key ,] name pinname
        dict lappend nets $net($key) [list $name $pinname]
    }
    return $nets
}

# Lay out one channel from y upward; returns the top of the channel
# With draw 0 the channel is only measured.
proc channel {channel y order {extend {}} {draw 1}} {
    global riser track
    set nets [gather $channel]
    set names [concat [lmap n $order {expr {[dict exists $nets $n] ? $n : [continue]}}] \
        [lsort [lmap n [dict keys $nets] {expr {$n in $order ? [continue] : $n}}]]]
    set lanes {}
    foreach netname $names {
        set xs {}
        foreach item [dict get $nets $netname] {
            foreach point [pin_points {*}$item] {lappend xs [lindex $point 0]}
        }
        if {[info exists riser($netname)]} {lappend xs {*}$riser($netname)}
        if {[dict exists $extend $netname]} {lappend xs {*}[dict get $extend $netname]}
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set width [width_of $netname]
        set placed -1
        for {set k 0} {$k < [llength $lanes]} {incr k} {
            lassign [lindex $lanes $k] lane_width spans
            if {$lane_width != $width} continue
            set free 1
            foreach span $spans {
                if {$x1 < [lindex $span 1] + 1.0 && $x2 > [lindex $span 0] - 1.0} {set free 0}
            }
            if {$free} {set placed $k; break}
        }
        if {$placed < 0} {
            lappend lanes [list $width {}]
            set placed [expr {[llength $lanes] - 1}]
        }
        set lane [lindex $lanes $placed]
        lset lanes $placed 1 [concat [lindex $lane 1] [list [list $x1 $x2 $netname]]]
    }

    # Give each lane its height and draw its tracks and stubs
    set level [expr {$y + 1.0}]
    foreach lane $lanes {
        lassign $lane width spans
        if {!$draw} {
            set level [expr {$level + $width + 0.4}]
            continue
        }
        set ty [expr {$level + $width / 2}]
        foreach span $spans {
            lassign $span x1 x2 netname
            strap metal3 $x1 $ty $x2 $ty $width
            foreach item [dict get $nets $netname] {
                foreach point [pin_points {*}$item] {
                    lassign $point px py layer
                    strap metal4 $px $py $px $ty 0.3
                    if {$layer eq "m3"} {square via3 $px $py 0.15}
                    square via3 $px $ty 0.15
                }
            }
            if {[info exists riser($netname)]} {
                foreach rx $riser($netname) {
                    square via3 $rx $ty [expr {min($width, [width_of $netname]) / 2 - 0.05}]
                    lappend track($netname) $rx $ty
                }
            }
            lappend track($netname,$channel) $x1 $x2 $ty
        }
        set level [expr {$level + $width + 0.4}]
    }
    return [expr {$level + 0.6}]
}

# Draw every riser between its lowest and highest track
proc draw_risers {} {
    global riser track
    foreach netname [array names riser] {
        if {![info exists track($netname)]} continue
        foreach rx $riser($netname) {
            set ys {}
            foreach {x y} $track($netname) {if {$x == $rx} {lappend ys $y}}
            if {[llength $ys] < 2} continue
            set width [expr {max([width_of $netname], 0.4)}]
            strap metal4 $rx [tcl::mathfunc::min {*}$ys] $rx [tcl::mathfunc::max {*}$ys] $width
        }
    }
}

# Netlist of the core
# Pins of a row join the channel above it, so a TIA pin takes its channel from the
# row that holds its device. The mixer switches are drawn upside down, so their
# gates and guard rings join the channel below.
proc tia_nets {side sum_p sum_n out_p out_n ibias} {
    set map [dict create sum_p $sum_p sum_n $sum_n out_p $out_p out_n $out_n ibias $ibias \
        lo_bias lo_bias vdd vdd vss vss]
    foreach {name pins} {
        drive_p {D out_p G stage1_p S vss B vss}
        drive_n {D out_n G stage1_n S vss B vss}
        load_p {D stage1_p G cmfb S vss B vss}
        load_n {D stage1_n G cmfb S vss B vss}
        sink_p {D sum_p G ibias S sink_src_p B vss}
        sink_n {D sum_n G ibias S sink_src_n B vss}
        ref {D ibias G ibias S ref_src B vss}
        pfeed {D pbias G ibias S pfeed_src B vss}
        ndiode {D nbias G nbias S vss B vss}
        lo_diode {D lo_diode G lo_diode S vss B vss}
        cm_tail {D cm_deg_left G nbias S vss B vss}
        cm_tail_right {D cm_deg_right G nbias S vss B vss}
        cm_sense {D cm_left G cm S cm_deg_left B vss}
        cm_ref {D cm_right G cm_ref S cm_deg_right B vss}
        cm_diode {D cmfb G cmfb S vss B vss}
        rf_p {A sum_p B out_p}
        rf_n {A sum_n B out_n}
        rzero_p {A stage1_p B zero_p}
        rzero_n {A stage1_n B zero_n}
        rsink_p {A sink_src_p B vss}
        rsink_n {A sink_src_n B vss}
        rref {A ref_src B vss}
        rpfeed {A pfeed_src B vss}
        rsense_p1 {A out_p B sense_mid_p}
        rsense_p2 {A cm B sense_mid_p}
        rsense_n1 {A out_n B sense_mid_n}
        rsense_n2 {A cm B sense_mid_n}
        rcm_left {A cm_deg_left B cm_tail}
        rcm_right {A cm_deg_right B cm_tail}
        rlo1 {A lo_bias B lo_mid}
        rlo2 {A lo_diode B lo_mid}
        rtop1 {A vdd B top1}
        rtop2 {A top2 B top1}
        rtop3 {A top2 B top3}
        rtop4 {A top4 B top3}
        rtop5 {A top4 B cm_ref}
        rbottom1 {A cm_ref B bottom1}
        rbottom2 {A bottom2 B bottom1}
        rbottom3 {A bottom2 B bottom3}
        rbottom4 {A vss B bottom3}
        source_p {D out_p G pbias S vdd B vdd}
        source_n {D out_n G pbias S vdd B vdd}
        keep_p {D stage1_p G pbias S vdd B vdd}
        keep_n {D stage1_n G pbias S vdd B vdd}
        in_p1 {D stage1_n G sum_p S tail B tail}
        in_p2 {D stage1_n G sum_p S tail B tail}
        in_n1 {D stage1_p G sum_n S tail B tail}
        in_n2 {D stage1_p G sum_n S tail B tail}
        tail {D tail G pbias S vdd B vdd}
        pdiode {D pbias G pbias S vdd B vdd}
        nfeed {D nbias G pbias S vdd B vdd}
        lo_feed {D lo_bias G pbias S vdd B vdd}
        cm_left {D cm_left G cm_left S vdd B vdd}
        cm_right {D cm_right G cm_right S vdd B vdd}
        cm_mirror {D cmfb G cm_right S vdd B vdd}
        cin_a {T sum_p P sum_n}
        cin_b {T sum_n P sum_p}
        cmiller_p {T zero_p P out_p}
        cmiller_n {T zero_n P out_n}
        ccross_p {T zero_p P out_n}
        ccross_n {T zero_n P out_p}
        cf_p {T sum_p P out_p}
        cf_n {T sum_n P out_n}
        csense_p {T out_p P cm}
        csense_n {T out_n P cm}
        ccm_ref {T cm_ref P vss}
    } {
        set args {}
        foreach {pinname local} $pins {
            lappend args $pinname [expr {[dict exists $map $local] ? [dict get $map $local] : "${side}_$local"}]
        }
        connect ${side}_$name "" {*}$args
    }
}

tia_nets I sum_ip sum_in ip in ibias_i
tia_nets Q sum_qp sum_qn qp qn ibias_q

foreach {group a b gate a_out b_out} {
    0 mi1 mi3 g0 sum_ip sum_in
    1 mi2 mi4 g180 sum_in sum_ip
    2 mq1 mq3 g90 sum_qp sum_qn
    3 mq2 mq4 g270 sum_qn sum_qp
} {
    connect $a gate G $gate B vss
    connect $a rf D rfp S $a_out
    connect $b gate G $gate B vss
    connect $b rf D rfn S $b_out
    connect rg$group gate A $gate B lo_bias
    connect cg$group gate T $gate
}
connect clo_bias gate T lo_bias P vss

# Floorplan
# The mixer sits at the bottom centre with its LO ports on the bottom edge, and the
# I and Q TIAs stand above it, side by side, each mirrored about its own axis.
puts "core: placing"

# Rows of each TIA, from its axis outward: left list mirrored, right list as drawn
# N1 holds the signal NMOS with XMref and XMndiode, N2 the CMFB NMOS, R every resistor,
# P1 the output PMOS with XMtail and the bias PMOS, P2 the input pair with the CMFB
# loads, and C1 to C4 the capacitors. The rows are balanced to reach about 50 um from
# the axis. A cell that changes size moves only the cells outside it in its own row.
# The input pair is a common-centroid quad: halves of XMin_n next to the axis, halves
# of XMin_p outside. The two CMFB tails flank the axis in N2, with the sense pair
# outside them.
set corridor 1.5
set tia_rows {
    N1 {drive_p drive 0 load_p load 1.6 sink_p sink 1.6 ref mirror 1.6}
       {drive_n drive 0 load_n load 1.6 sink_n sink 1.6 ndiode cm_tail 1.6}
    N2 {cm_tail cm_tail 0 cm_sense cm_pair 1.6 pfeed mirror 1.6}
       {cm_tail_right cm_tail 0 cm_ref cm_pair 1.6 cm_diode cm_diode 1.6 lo_diode diode 1.6}
    R  {rf_p feedback 0 rzero_p zero 1.0 rsink_p sink_degen 1.0 rsense_p1 sense 1.0 rsense_p2 sense 0.6
        rcm_left cm_degen 1.0 rlo1 lo_level 1.0 rlo2 lo_level 0.6 rtop1 cm_top 1.0 rtop2 cm_top 0.6
        rtop3 cm_top 0.6 rtop4 cm_top 0.6 rtop5 cm_top 0.6}
       {rf_n feedback 0 rzero_n zero 1.0 rsink_n sink_degen 1.0 rsense_n1 sense 1.0 rsense_n2 sense 0.6
        rcm_right cm_degen 1.0 rref mirror_degen 1.0 rpfeed mirror_degen 1.0 rbottom1 cm_bottom 1.0
        rbottom2 cm_bottom 0.6 rbottom3 cm_bottom 0.6 rbottom4 cm_bottom 0.6}
    P1 {source_p source 0 keep_p keep 1.6 pdiode pdiode 1.6 nfeed feed 1.6}
       {source_n source 0 keep_n keep 1.6 tail tail 1.6}
    P2 {in_n1 input 0 in_p1 input 1.0 cm_left cm_load 3.5 lo_feed feed 1.6}
       {in_n2 input 0 in_p2 input 1.0 cm_right cm_load 3.5 cm_mirror cm_load 1.6}
    C1 {cin_a cin 0} {cin_b cin 0}
    C2 {cmiller_p miller 0 ccross_p cross 1.6} {cmiller_n miller 0 ccross_n cross 1.6}
    C3 {cf_p cf 0} {cf_n cf 0}
    C4 {csense_p medium_cap 0} {csense_n medium_cap 0 ccm_ref cm_ref_cap 2.0}
}

# Join each TIA pin to the channel above its row
foreach {row left right} $tia_rows {
    foreach {name cell gap} [concat $left $right] {
        foreach key [array names net I_$name,*] {set join($key) $row}
        foreach key [array names net Q_$name,*] {set join($key) $row}
    }
}
foreach key [array names join] {
    if {$join($key) eq ""} {error "core: $key is in no row"}
}

proc prefixed {side list} {
    set result {}
    foreach {name cell gap} $list {lappend result ${side}_$name $cell $gap}
    return $result
}

set reach 0
foreach {row left right} $tia_rows {
    set reach [expr {max($reach, [mirrored_row 0 "" $corridor $left $right])}]
}

# Riser columns
# A net that reaches more than one channel rises on metal4 beside its TIA: nets of
# the p half on the left, of the n half on the right, the inputs in the corridor.
array set channels {}
foreach key [array names join] {
    lappend channels($net($key)) $join($key)
}
set multi {}
foreach netname [lsort [array names channels]] {
    if {[llength [lsort -unique $channels($netname)]] > 1} {lappend multi $netname}
}

set pitch 0.8
set margin_count 0
foreach side {I Q} {
    foreach half {left right} {set count($side,$half) 0}
}
foreach netname $multi {
    if {$netname in {vdd vss lo_bias}} continue
    if {[regexp {^sum_(i|q)(p|n)$} $netname -> iq pn]} continue
    set side [expr {[regexp {^(I|Q)_} $netname -> s] ? $s : [expr {[string match *_i $netname] || $netname in {ip in} ? "I" : "Q"}]}]
    set half [expr {[regexp {(_n\d*|_right)$|^(in|qn)$} $netname] ? "right" : "left"}]
    set slot($netname) [list $side $half $count($side,$half)]
    incr count($side,$half)
}
set inner [expr {max($count(I,right), $count(Q,left))}]
set outer [expr {max($count(I,left), $count(Q,right))}]

# Axes: the gap between the TIAs holds the inner risers and the lo_bias riser
set gap [expr {1.5 + $inner * $pitch + 2.0}]
set axis(I) [expr {-($reach + $gap)}]
set axis(Q) [expr {$reach + $gap}]
foreach netname [array names slot] {
    lassign $slot($netname) side half k
    set direction [expr {$half eq "left" ? -1 : 1}]
    set riser($netname) [expr {$axis($side) + $direction * ($reach + 1.5 + $k * $pitch)}]
}
foreach {netname side sign} {sum_ip I -1 sum_in I 1 sum_qp Q -1 sum_qn Q 1} {
    set riser($netname) [expr {$axis($side) + $sign * 0.6}]
}
set edge [expr {$reach + $gap + $reach + 1.5 + $outer * $pitch + 1.0}]
set riser(vss) [list [expr {-$edge - 0.8}] [expr {$edge + 0.8}]]
set riser(vdd) [list [expr {-$edge - 2.8}] [expr {$edge + 2.8}]]
set riser(lo_bias) 0.0
set core_left [expr {-$edge - 4.4}]
set core_right [expr {$edge + 4.4}]

# Mixer groups: a coupling cap with its bias resistor beneath two switches
# The gate channel takes stubs from the caps below and the switches above, so the
# switches stand far enough from the group centre that no two stubs share a column.
# Groups g0 and g180 are copies, g90 and g270 their mirror images, and every LO path
# from port to gate is the same shape.
lassign $size(switch) sw_x1 sw_y1 sw_x2 sw_y2
lassign $size(gate_cap) cap_x1 cap_y1 cap_x2 cap_y2
lassign $size(gate_bias) rg_x1 rg_y1 rg_x2 rg_y2
set switch_offset [expr {max($sw_x2 + 0.6, 1.0 - ($sw_x1 + 0.2))}]
set rg_offset [expr {$cap_x1 - 1.0 - $rg_x2}]
set group_left [expr {min($rg_offset + $rg_x1, -$switch_offset + $sw_x1)}]
set group_right [expr {max($cap_x2, $switch_offset + $sw_x2)}]
set group_pitch [expr {$group_right - $group_left + 1.5}]
set cap_y [expr {3.0 - $cap_y1}]
set rg_y [expr {3.0 - $rg_y1}]

foreach group {0 1 2 3} a {mi1 mi2 mq1 mq2} b {mi3 mi4 mq3 mq4} {
    if {$group < 2} {
        set gx [expr {-1.0 - $group_right - (1 - $group) * $group_pitch}]
        set sign 1
        set flip 0
        set upside v
    } else {
        set gx [expr {1.0 + $group_right + ($group - 2) * $group_pitch}]
        set sign -1
        set flip h
        set upside 180
    }
    place cg$group gate_cap $gx $cap_y $flip
    place rg$group gate_bias [expr {$gx + $sign * $rg_offset}] $rg_y $flip
    set group_x($group) $gx
    set group_sign($group) $sign
}
set mixer_left [expr {$group_x(0) + $group_left}]
set mixer_right [expr {$group_x(3) - $group_left}]
lassign $size(medium_cap) lc_x1 lc_y1 lc_x2 lc_y2
place clo_bias medium_cap [expr {$mixer_left - 2.0 - $lc_x2}] [expr {3.0 - $lc_y1}]
set mixer_left [expr {$mixer_left - 4.0 - $lc_x2 + $lc_x1}]

# Gate channel, then the switches upside down above it
set y [row_top {cg0 rg0 clo_bias}]
set gate_order {g0 g180 g90 g270 vss lo_bias}
set gate_y $y
foreach group {0 1 2 3} a {mi1 mi2 mq1 mq2} b {mi3 mi4 mq3 mq4} {
    set gx $group_x($group)
    set sign $group_sign($group)
    set orient [expr {$sign > 0 ? "v" : "180"}]
    place $a switch [expr {$gx - $sign * $switch_offset}] 0 $orient
    place $b switch [expr {$gx + $sign * $switch_offset}] 0 $orient
}
set y [channel gate $gate_y $gate_order {} 0]
foreach name {mi1 mi2 mq1 mq2 mi3 mi4 mq3 mq4} {
    lset inst($name) 2 [expr {$y + $sw_y2}]
}
channel gate $gate_y $gate_order
set y [row_top {mi1}]

# RF channel: every RF and output track spans the whole quad, and each RF track
# has the other on one side and an I output on the other, for equal coupling
set span [list $mixer_left $mixer_right]
set y [channel rf $y {sum_ip rfp rfn sum_in sum_qp sum_qn} \
    [dict create rfp $span rfn $span sum_ip $span sum_in $span sum_qp $span sum_qn $span]]
set rf_y $y

# TIA rows and their channels
foreach {row left right} $tia_rows {
    set y [expr {$y + 1.0}]
    foreach side {I Q} {
        mirrored_row $axis($side) $y $corridor [prefixed $side $left] [prefixed $side $right]
    }
    set names {}
    foreach {name cell gap} [concat $left $right] {lappend names I_$name}
    set y [channel $row [row_top $names] {vss vdd}]
}
set core_top $y

# Risers and LO ports
puts "core: risers and ports"
draw_risers

# Bring each LO phase straight down to the bottom edge on metal5
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

foreach group {0 1 2 3} phase {lo0 lo180 lo90 lo270} {
    rect metal5 [expr {$group_x($group) - 1.0}] 0 [expr {$group_x($group) + 1.0}] 3.5
    port_label $phase metal5 $group_x($group) 0.5
}

# Label the other ports
foreach {netname channel end} {rfn rf 0 rfp rf 1} {
    lassign $track($netname,$channel) x1 x2 ty
    port_label $netname metal3 [expr {$end ? $x2 : $x1}] $ty
}
foreach netname {ip in qp qn ibias_i ibias_q vdd vss} {
    set rx [lindex $riser($netname) 0]
    set ys {}
    foreach {x ty} $track($netname) {if {$x == $rx} {lappend ys $ty}}
    port_label $netname metal4 $rx [tcl::mathfunc::max {*}$ys]
}

# Write the cells and the GDS
place_all
puts "core: [um [expr {$core_right - $core_left}]] x [um $core_top] um"
select top cell
save core
gds write core.gds
set python python3
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
puts [exec $python $root/layout/extblock.py $build/core.gds]
quit -noprompt
