# Stage 1 layout

units microns
snap internal
drc off

# Set the routing pitches. Every pad drops on Metal3 to a Metal4 bus of its net in
# the channel below or above its row, and nets with more than one bus are joined by
# Metal5 trunks right of the rows.
set bus_pitch 0.8
set load_bus_gap 3.0
set trunk_pitch 1.0
set ports {in src out dump vb vcas d0 d1 d2 d3 d4 vdd vss}
set port_at [dict create]

# Define the drawing helpers
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cut {via x y {low ""} {high ""}} {
    if {$low ne ""} {square $low $x $y 0.145}
    if {$high ne ""} {square $high $x $y 0.145}
    square $via $x $y 0.1
}

# Read the labels and extent of a generated cell
proc cell_geometry {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}
    set layer ""
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set labels {}
    set rings {}
    foreach line [split $text "\n"] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer ne "checkpaint"} {
            set x1 [expr {min($x1, $a * $unit)}]
            set y1 [expr {min($y1, $b * $unit)}]
            set x2 [expr {max($x2, $c * $unit)}]
            set y2 [expr {max($y2, $d * $unit)}]
            if {$layer eq "nsubdiffcont" && $b < 0 && $d > 0} {
                lappend rings [expr {($a + $c) * $unit / 2.0}]
            }
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> a b name]} {
            lappend labels $name [expr {$a * $unit}] [expr {$b * $unit}]
        }
    }
    return [dict create box [list $x1 $y1 $x2 $y2] labels $labels rings $rings]
}

# Generate each kind of device once
proc device_cell {kind params} {
    global cells
    set key "$kind $params"
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sg13g2::$kind {*}$params]
        load $name
        save $name
        set cells($key) [list $name [cell_geometry $name]]
    }
    return $cells($key)
}

# Describe a MOS device. Drains and sources alternate from the left, the gate is
# tapped on its top or bottom bar, and a pMOS ring is tapped on its left side.
proc mos {name kind w l nf nets {sides {}} {sparse 0}} {
    set sides [dict merge {d down s down g up} $sides]
    set gate_side [dict get $sides g]
    set guard [expr {$kind eq "sg13_lv_pmos"}]

    # A single long finger keeps its gate pad short, because the joining bar would
    # reach over its drain and source contacts.
    set join [expr {$nf > 1 || $l < 0.5}]
    set params [list w $w l $l nf $nf guard $guard conn_gates $join]
    if {$gate_side eq "up" && !$guard} {lappend params botc 0}

    # Narrow nMOS devices get their drain and source vias below the channel, because
    # the generator puts them too close to the gate via.
    set narrow [expr {!$guard && $nf == 1 && $w <= 1}]
    if {$narrow} {lappend params viasrc 0 viadrn 0}

    # Contact the common-gate fingers over half their width with short Metal2 pads,
    # which halves the coupling from the cascode node to the outputs. The salicided
    # diffusion adds only a few ohms a finger.
    if {$sparse} {lappend params viasrc 40 viadrn 40 diffcov 50}
    lassign [device_cell $kind $params] cell geometry
    set gate_y 0
    foreach {label x y} [dict get $geometry labels] {
        if {$label eq "D0" || $label eq "D"} {
            set first $x
            set centre $y
        }
        if {$label eq "G" && $y > $gate_y} {set gate_y $y}
    }
    set pitch [expr {-2.0 * $first / $nf}]
    set pads {}
    set pad_y [expr {$narrow ? $centre - 0.5 : $centre}]
    set landing [expr {$narrow ? "below" : "via2"}]

    # Stagger the landings of short pads, those leaving upward above those leaving
    # downward, so that neighbouring landings do not face each other.
    set stagger [expr {$sparse ? 0.2 : 0}]
    set gate_x 0
    for {set i 0} {$i <= $nf} {incr i} {
        set term [expr {$i % 2 ? "s" : "d"}]
        set x [expr {$first + $i * $pitch}]
        set side [dict get $sides $term]
        set y [expr {$pad_y + ($side eq "up" ? $stagger : -$stagger)}]
        lappend pads [list $term $x $y $side $landing]
        if {abs($x) < 0.01 && [dict get $sides $term] eq $gate_side} {set gate_x $pitch}
    }

    # Tap the gate over the middle, or one pitch aside on a short Metal2 extension of
    # the bar where the middle pad leaves on the same side.
    if {$gate_side eq "down"} {set gate_y [expr {-$gate_y}]}
    lappend pads [list g [expr {-$gate_x}] $gate_y $gate_side [expr {$nf == 1 ? "gate" : "bar"}]]
    if {$guard && $nf == 1} {
        lappend pads [list g 0 [expr {-$gate_y}] none patch]
    }
    if {$guard} {
        lappend pads [list b [tcl::mathfunc::min {*}[dict get $geometry rings]] 0 down ring]
    }
    return [dict create name $name cell $cell box [dict get $geometry box] pads $pads nets $nets]
}

# Describe a MIM. The top plate leaves on TopMetal1 below or above the plate and
# the bottom plate on a Metal5 tab to the right, each down to a Metal3 landing.
proc mim {name w nets {top_side down}} {
    lassign [device_cell cap_cmim [list w $w l $w]] cell geometry
    set half [lindex [dict get $geometry box] 2]
    if {$top_side eq "down"} {
        set pads [list [list c1 0 [expr {-$half - 1.6}] down top]]
        set extent [list [expr {-$half}] [expr {-$half - 2.6}] [expr {$half + 1.8}] $half]
    } else {
        set pads [list [list c1 0 [expr {$half + 1.6}] up top]]
        set extent [list [expr {-$half}] [expr {-$half}] [expr {$half + 1.8}] [expr {$half + 2.6}]]
    }
    lappend pads [list c2 [expr {$half + 1.3}] 0 down tab]
    return [dict create name $name cell $cell box $extent pads $pads nets $nets half $half]
}

# Describe the gate-bias rppd, turned to lie along its row
proc resistor {name nets} {
    lassign [device_cell rppd {w 1 l 40 bar 0 guard 0}] cell geometry
    lassign [dict get $geometry box] x1 y1 x2 y2
    foreach {label x y} [dict get $geometry labels] {
        if {$label eq "R1"} {set end $y}
    }
    set pads [list [list r1 $end 0 down via2] [list r2 [expr {-$end}] 0 down via2]]
    return [dict create name $name cell $cell box [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] \
        pads $pads nets $nets orient 90]
}

# Leave an empty place in a row
proc spacer {width} {
    return [dict create name "" box [list 0 0 $width 0] pads {} nets {}]
}

# List the gain device and gate bias
set bias_row [list \
    [resistor xrb {r1 vb r2 in}] \
    [mos xm1 sg13_lv_nmos 2 0.13 36 {d casc s src g in} {d up g down}]]
lappend bias_row [spacer [expr {[lindex [dict get [lindex $bias_row 0] box] 2] * 2 + 1.0}]]

# Order the steering array. Pair slots run outward from the main device with the
# binary ruler spreading every bit, and the right half mirrors the left, so bits 1
# to 4 are common-centroid and bit 0 flanks the main device. Each unit has the
# cascode node on its outer columns and its output in the middle, which leaves
# upward, so that no output drop runs beside a cascode drop.
set slot_bits {}
for {set slot 1} {$slot <= 15} {incr slot} {
    set bit 4
    set rest $slot
    while {$rest % 2 == 0} {
        incr bit -1
        set rest [expr {$rest / 2}]
    }
    lappend slot_bits $bit
}
set unit {sg13_lv_nmos 2 0.13 2}
set dummy [list {*}$unit {d vss s vss g vss}]
proc steer {side bit} {
    global unit
    if {$side eq "l"} {set drain out} else {set drain dump}
    return [mos x$side$bit {*}$unit [list d casc s $drain g g$side$bit] {d down s up} 1]
}
set left {}
foreach bit $slot_bits {
    set left [linsert $left 0 [steer l $bit] [steer d $bit]]
}
set right {}
foreach bit $slot_bits {
    lappend right [steer d $bit] [steer l $bit]
}

# Put the output trims at the ends of the array, which keeps the load on one bus
set trim_switch {{0.15 0.56} {0.15 0.28} {0.15 0.14} {2.18 0.13} {2.1 0.13}}
set trim_mim {2 2 2 2 2.1}
proc trim {bit} {
    global trim_switch trim_mim
    lassign [lindex $trim_switch $bit] ws ls
    return [list [mim xct$bit [lindex $trim_mim $bit] [list c1 out c2 trim$bit] up] [spacer 1.5] \
        [mos xst$bit sg13_lv_nmos $ws $ls 1 [list d trim$bit g gd$bit s vss]] [spacer 1.5]]
}

# Draw the main device with 1.94 um fingers, the nearest to 15.5 um over eight on the
# 5 nm grid, so it is 0.13% wide of the schematic.
set main [mos xmm sg13_lv_nmos 1.94 0.13 8 {d out s casc g vcas} {d up} 1]
set array_row [list {*}[trim 0] {*}[trim 1] {*}[trim 2] [mos dummy_left {*}$dummy] {*}$left \
    [steer l 0] $main [steer d 0] {*}$right [mos dummy_right {*}$dummy] [spacer 1.2] \
    {*}[trim 3] {*}[trim 4]]

# List the code drivers bit by bit
set pmos_width {1 2 4 8 16}
set nmos_width {0.5 1 2 4 8}
set driver_row {}
foreach bit {0 1 2 3 4} {
    set wp [lindex $pmos_width $bit]
    set wn [lindex $nmos_width $bit]
    set np [expr {$wp > 2 ? int($wp / 2) : 1}]
    set nn [expr {$wn > 2 ? int($wn / 2) : 1}]
    set fp [expr {$wp / $np}]
    set fn [expr {$wn / $nn}]
    lappend driver_row \
        [mos xpd$bit sg13_lv_pmos $fp 0.13 $np [list d gd$bit g d$bit s vcas b vcas]] \
        [mos xnd$bit sg13_lv_nmos $fn 0.13 $nn [list d gd$bit g d$bit s vss]] \
        [mos xpl$bit sg13_lv_pmos $fp 0.13 $np [list d gl$bit g gd$bit s vcas b vcas]] \
        [mos xnl$bit sg13_lv_nmos $fn 0.13 $nn [list d gl$bit g gd$bit s vss]]
}

# List the gate-bypass MIMs
set bypass_mim {6 8.5 12 17 24}
proc bypass {bit} {
    global bypass_mim
    set w [lindex $bypass_mim $bit]
    return [list [mim xcl$bit $w [list c1 gl$bit c2 vss]] [mim xcd$bit $w [list c1 gd$bit c2 vss]]]
}
set large_mim_row [concat [bypass 4] [bypass 3]]
set small_mim_row [concat [bypass 2] [list [mim xcm 12 {c1 vcas c2 vss}]] [bypass 1] [bypass 0]]

# Stack the rows bottom up. The array is aligned to its top to keep its output
# drops short.
set rows [list \
    [dict create devices $bias_row gap 1.5 tap 1 align bottom] \
    [dict create devices $array_row gap 0.28 tap 1 align top] \
    [dict create devices $driver_row gap 1.2 tap 1 align bottom] \
    [dict create devices $large_mim_row gap 3.0 tap 0 align bottom] \
    [dict create devices $small_mim_row gap 3.0 tap 0 align bottom]]

# Centre every row on the widest
set widest 0
foreach row $rows {
    set width 0
    foreach device [dict get $row devices] {
        lassign [dict get $device box] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + [dict get $row gap]}]
    }
    lappend row_width $width
    set widest [expr {max($widest, $width)}]
}

# Collect the nets that leave each row downward and upward
set row_nets {}
foreach row $rows {
    set down {}
    set up {}
    if {[dict get $row tap]} {lappend down vss}
    foreach device [dict get $row devices] {
        foreach pad [dict get $device pads] {
            lassign $pad term px py direction
            set net [dict get [dict get $device nets] $term]
            if {$direction eq "down"} {lappend down $net}
            if {$direction eq "up"} {lappend up $net}
        }
    }
    lappend row_nets [list [lsort -unique $down] [lsort -unique $up]]
}

# Assign the buses of each channel, one channel below every row and one on top.
# Output buses lie nearest their row. A channel shares a bus only where the row
# below sends a single net that the row above also takes, which is how the cascode
# node reaches the gain device.
proc load_last {a b} {
    set rank {dump 1 out 2}
    set ra [expr {[dict exists $rank $a] ? [dict get $rank $a] : 0}]
    set rb [expr {[dict exists $rank $b] ? [dict get $rank $b] : 0}]
    return [expr {$ra - $rb}]
}
set channels {}
for {set i 0} {$i <= [llength $rows]} {incr i} {
    set lower {}
    set upper {}
    if {$i > 0} {set lower [lindex $row_nets $i-1 1]}
    if {$i < [llength $rows]} {set upper [lindex $row_nets $i 0]}
    set lower [lreverse [lsort -command load_last $lower]]
    set upper [lsort -command load_last $upper]
    set buses {}
    if {[llength $lower] == 1 && [lsearch $upper [lindex $lower 0]] >= 0} {
        set shared [lindex $lower 0]
        lappend buses [list $shared both]
        foreach net $upper {
            if {$net ne $shared} {lappend buses [list $net upper]}
        }
    } else {
        foreach net $lower {lappend buses [list $net lower]}
        foreach net $upper {lappend buses [list $net upper]}
    }
    lappend channels $buses
}

# Start the top cell
load stage1
select top cell
erase

# Place channels and rows bottom up
set y 0
set bus_y [dict create]
set strips {}
foreach buses $channels index [lsearch -all $channels *] {
    set pitch $bus_pitch
    set margin 1.0
    set track_y [expr {$y + $margin}]
    foreach bus $buses {
        lassign $bus net side
        dict set bus_y $index,$net,$side [grid $track_y]
        set track_y [expr {$track_y + ($net eq "out" ? $load_bus_gap : $pitch)}]
    }
    set y [expr {$track_y - $pitch + $margin}]
    if {$index == [llength $rows]} break

    set row [lindex $rows $index]
    set width [lindex $row_width $index]
    set x [expr {($widest - $width) / 2.0}]
    set height 0
    foreach device [dict get $row devices] {
        lassign [dict get $device box] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set y_base [expr {$y + ([dict get $row tap] ? 2.6 : 0.5)}]
    set row_left $x
    foreach device [dict get $row devices] {
        lassign [dict get $device box] x1 y1 x2 y2
        set origin_x [grid [expr {$x - $x1}]]
        set origin_y [grid [expr {$y_base - $y1}]]
        if {[dict get $row align] eq "top"} {
            set origin_y [grid [expr {$y_base + $height - $y2}]]
        }
        set x [expr {$x + $x2 - $x1 + [dict get $row gap]}]
        if {[dict get $device name] eq ""} continue
        if {[dict exists $device orient]} {
            getcell [dict get $device cell] [dict get $device orient] child 0 0 parent $origin_x $origin_y
        } else {
            getcell [dict get $device cell] child 0 0 parent $origin_x $origin_y
        }
        identify [dict get $device name]
        foreach pad [dict get $device pads] {
            lassign $pad term px py direction landing
            set net [dict get [dict get $device nets] $term]
            set ax [grid [expr {$origin_x + $px}]]
            set ay [grid [expr {$origin_y + $py}]]
            if {$direction ne "none"} {lappend strips [list $index $net $ax $ay $direction]}
            switch $landing {
                via2 {cut via2 $ax $ay "" m3}
                bar {
                    rect m2 [expr {$ax - 0.2}] [expr {$ay - 0.1}] [expr {$ax + 0.2}] [expr {$ay + 0.1}]
                    cut via2 $ax $ay "" m3
                }
                below {
                    rect m1 [expr {$ax - 0.13}] [expr {$ay - 0.2}] [expr {$ax + 0.13}] [expr {$ay + 0.5}]
                    rect m2 [expr {$ax - 0.145}] [expr {$ay - 0.25}] [expr {$ax + 0.145}] [expr {$ay + 0.25}]
                    cut via1 $ax $ay m1
                    cut via2 $ax $ay "" m3
                }
                patch {
                    rect m2 [expr {$ax - 0.3}] [expr {$ay - 0.145}] [expr {$ax + 0.3}] [expr {$ay + 0.145}]
                }
                gate {
                    rect m2 [expr {$ax - 0.3}] [expr {$ay - 0.145}] [expr {$ax + 0.3}] [expr {$ay + 0.145}]
                    cut via2 $ax $ay "" m3
                }
                ring {
                    rect m1 [expr {$ax - 0.145}] [expr {$ay - 0.25}] [expr {$ax + 0.145}] [expr {$ay + 0.25}]
                    rect m2 [expr {$ax - 0.145}] [expr {$ay - 0.25}] [expr {$ax + 0.145}] [expr {$ay + 0.25}]
                    cut via1 $ax $ay
                    cut via2 $ax $ay "" m3
                }
                top {
                    set half [dict get $device half]
                    set reach [expr {min($half, 0.82)}]
                    rect m6 [expr {$origin_x - 0.82}] [expr {min($ay - 0.82, $origin_y - $reach)}] \
                        [expr {$origin_x + 0.82}] [expr {max($ay + 0.82, $origin_y + $reach)}]
                    square via5 $ax $ay 0.5
                    square m4 $ax $ay 0.2
                    cut via4 $ax $ay
                    cut via3 $ax $ay "" m3
                }
                tab {
                    set half [dict get $device half]
                    rect m5 [expr {$origin_x + $half - 0.5}] [expr {$ay - 0.3}] \
                        [expr {$ax + 0.3}] [expr {$ay + 0.3}]
                    square m4 $ax $ay 0.2
                    cut via4 $ax $ay
                    cut via3 $ax $ay "" m3
                }
            }
        }
    }
    set row_right $x
    set y [expr {$y_base + $height}]
    puts "row $index: [llength [dict get $row devices]] places from x = [grid $row_left] to [grid $row_right]"

    # Tie the substrate along the row
    if {[dict get $row tap]} {
        set tap_y [expr {$y_base - 1.8}]
        box values [grid [expr {$row_left - 2.0}]] [grid $tap_y] [grid $row_right] [grid [expr {$tap_y + 0.3}]]
        sg13g2::subconn_draw
        set tx [grid [expr {$row_left - 1.6}]]
        set ty [grid [expr {$tap_y + 0.15}]]
        rect m2 [expr {$tx - 0.3}] [expr {$ty - 0.145}] [expr {$tx + 0.3}] [expr {$ty + 0.145}]
        cut via1 $tx $ty m1
        cut via2 $tx $ty "" m3
        lappend strips [list $index vss $tx $ty down]
    }
}

# Drop every pad to its bus
set bus_span [dict create]
set bus_drops [dict create]
foreach strip $strips {
    lassign $strip index net x pad_y direction
    if {$direction eq "down"} {
        set key $index,$net
        set side upper
    } else {
        set key [expr {$index + 1}],$net
        set side lower
    }
    if {![dict exists $bus_y $key,$side]} {set side both}
    set key $key,$side
    set yb [dict get $bus_y $key]
    rect m3 [expr {$x - 0.1}] [expr {min($yb, $pad_y) - 0.1}] [expr {$x + 0.1}] [expr {max($yb, $pad_y) + 0.1}]
    dict lappend bus_drops $key $x
    if {[dict exists $bus_span $key]} {
        lassign [dict get $bus_span $key] low high
        dict set bus_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bus_span $key [list $x $x]
    }
}

# Land the drops on their buses. A bus met from both sides also gets a Metal3 bar,
# because drops from above and below can fall closer than the via spacing.
dict for {key drops} $bus_drops {
    set yb [dict get $bus_y $key]
    set drops [lsort -real -unique $drops]
    if {[string match *,both $key]} {
        rect m3 [expr {[lindex $drops 0] - 0.145}] [expr {$yb - 0.145}] \
            [expr {[lindex $drops end] + 0.145}] [expr {$yb + 0.145}]
    }
    set last -1e9
    foreach x $drops {
        if {$x - $last < 0.5 && [string match *,both $key]} continue
        cut via3 $x $yb "" m3
        set last $x
    }
}

# Place a trunk for every net with more than one bus, right of everything
set right_edge -1e9
dict for {key span} $bus_span {
    set right_edge [expr {max($right_edge, [lindex $span 1])}]
}
set bus_count [dict create]
dict for {key span} $bus_span {
    dict incr bus_count [lindex [split $key ,] 1]
}
set trunk_x [dict create]
set next_trunk [expr {$right_edge + 2.0}]
dict for {net count} $bus_count {
    if {$count > 1} {
        dict set trunk_x $net [grid $next_trunk]
        set next_trunk [expr {$next_trunk + $trunk_pitch}]
    }
}

# Draw the buses and trunks
set trunk_span [dict create]
dict for {key span} $bus_span {
    lassign [split $key ,] index net
    lassign $span low high
    set yb [dict get $bus_y $key]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set high $tx
        square m5 $tx $yb 0.2
        cut via4 $tx $yb
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] bottom top
            dict set trunk_span $net [list [expr {min($bottom, $yb)}] [expr {max($top, $yb)}]]
        } else {
            dict set trunk_span $net [list $yb $yb]
        }
    }
    rect m4 [expr {$low - 0.3}] [expr {$yb - 0.2}] [expr {$high + 0.3}] [expr {$yb + 0.2}]
    if {![dict exists $port_at $net]} {
        dict set port_at $net [list [expr {($low + $high) / 2.0}] $yb]
    }
}
dict for {net span} $trunk_span {
    set tx [dict get $trunk_x $net]
    lassign $span bottom top
    rect m5 [expr {$tx - 0.2}] [expr {$bottom - 0.2}] [expr {$tx + 0.2}] [expr {$top + 0.2}]
}

# Draw the supply pin, which no device uses
set vdd_x [expr {$next_trunk + 1.0}]
rect m4 $vdd_x 1.0 [expr {$vdd_x + 1.0}] 2.0
dict set port_at vdd [list [expr {$vdd_x + 0.5}] 1.5]

# Label the ports in subcircuit order
set index 1
foreach net $ports {
    lassign [dict get $port_at $net] px py
    box values [grid $px] [grid $py] [grid $px] [grid $py]
    label $net FreeSans 0.3 0 0 0 c metal4
    port make $index
    port use [expr {$net in {vdd vss} ? ($net eq "vdd" ? "power" : "ground") : "signal"}]
    incr index
}

# Write the cell and its stream
puts "writing stage1.mag and stage1.gds"
select top cell
save stage1
gds write stage1.gds
quit -noprompt
