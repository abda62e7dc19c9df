# Row cells for Magic on ihp-sg13g2

# Every device has its own slot along the cell: PMOS under the VDD rail, NMOS over the VSS
# rail, one channel of Metal3 tracks between them. Each terminal has a Metal2 column of its
# own, so no two columns share an x and the routing needs no search.

namespace eval row {
    variable pitch 0.5
    variable rail 0.6
    variable devices [dict create]
    variable scratch row_scratch
    variable apart {}
    variable spare 2
}

# Snap to the 5 nm grid
proc row::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Paint a rectangle in microns
proc row::rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# Measure a device: bounding box, both diffusion contacts and the gate contact
proc row::measure {child type} {
    load $child
    select top cell
    set bbox [box values]
    lassign $bbox x0 y0 x1 y1
    set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set found [dict create bbox $bbox]
    foreach {side left right} [list L $x0 0 R 0 $x1] {
        box values $left $y0 $right $y1
        select clear
        select area $contact
        lassign [select bbox] cx0 cy0 cx1 cy1
        dict set found $side [list [expr {($cx0 + $cx1) / 2.0}] $cy0 $cy1]
    }
    box values {*}$bbox
    select clear
    select area polycont
    dict set found gate [select bbox]
    select clear
    return $found
}

# Generate each kind of device once, with vias only on the sides that are not rails
proc row::device {type w l via_left via_right} {
    variable devices
    variable scratch
    set key [list $type $w $l $via_left $via_right]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    load $scratch
    set before [cellname list children $scratch]
    box values 0 [expr {[dict size $devices] * 10}] 0 [expr {[dict size $devices] * 10}]
    set top [expr {$type eq "nmos"}]
    magic::gencell sg13g2::sg13_lv_$type dev[dict size $devices] w $w l $l nf 1 m 1 \
        guard 0 topc $top botc [expr {1 - $top}] viagate 0 \
        viadrn [expr {$via_left ? 100 : 0}] viasrc [expr {$via_right ? 100 : 0}]
    foreach child [cellname list children $scratch] {
        if {[lsearch $before $child] < 0} { set made $child }
    }
    set geometry [measure $made $type]
    dict set geometry child $made
    dict set devices $key $geometry
    return $geometry
}

# Tell the supply rails from signals
proc row::is_rail {net} {
    return [expr {$net eq "VDD" || $net eq "VSS"}]
}

# Plan a cell: slots, device places and ports, without drawing
#   items: {mos TYPE W L LEFT GATE RIGHT ?flip?} or {port NET}
proc row::plan {items} {
    variable pitch
    set x 0.5
    set placed {}
    set terminals {}
    set nheight 0
    set pheight 0
    set last ""
    foreach item $items {
        switch [lindex $item 0] {
            port {
                lappend terminals [list [lindex $item 1] $x port]
                set x [expr {$x + $pitch}]
                set last port
            }
            mos {
                lassign $item - type w l left gate right flip
                if {$flip eq ""} { set flip 0 }
                set geometry [device $type $w $l [expr {![is_rail $left]}] [expr {![is_rail $right]}]]
                lassign [dict get $geometry L] xl
                lassign [dict get $geometry R] xr
                lassign [dict get $geometry bbox] bx0 by0 bx1 by1
                # Gate column beside the left contact, or beside the right one when flipped
                if {$flip} {
                    # A contact column after another device's contact column needs a spare slot
                    if {$last eq "contact"} {
                        set x [expr {$x + $pitch}]
                    }
                    set dx [snap [expr {$x - $xl}]]
                    set gx [snap [expr {$dx + $xr + $pitch}]]
                    set next [expr {$gx + $pitch}]
                } else {
                    set gx $x
                    set dx [snap [expr {$x + $pitch - $xl}]]
                    set next [expr {$dx + $xr + $pitch}]
                }
                lappend placed [list $type $geometry $dx $gx $left $gate $right]
                if {$type eq "nmos"} {
                    set nheight [expr {max($nheight, $by1 - $by0)}]
                } else {
                    set pheight [expr {max($pheight, $by1 - $by0)}]
                }
                set x $next
                set last [expr {$flip ? "gate" : "contact"}]
            }
        }
    }
    return [dict create width [snap [expr {$x + 0.0}]] placed $placed ports $terminals \
        nheight $nheight pheight $pheight]
}

# Pack nets onto tracks from the left edge: {net {xmin xmax}} -> {net index}
#   Nets listed in row::apart get tracks of their own on top, row::spare empty tracks above the rest.
proc row::pack {spans} {
    variable apart
    variable spare
    set kept [dict filter $spans script {net span} {expr {[lsearch $apart $net] < 0}}]
    set order [lsort -real -index 1 [lmap {net span} $kept {list $net [lindex $span 0] [lindex $span 1]}]]
    set ends {}
    set tracks [dict create]
    foreach entry $order {
        lassign $entry net xmin xmax
        set index 0
        foreach end $ends {
            if {$end + 0.8 <= $xmin} { break }
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $xmax
        } else {
            lset ends $index $xmax
        }
        dict set tracks $net $index
    }
    set count [llength $ends]
    set found [lmap net $apart {expr {[dict exists $spans $net] ? $net : [continue]}}]
    if {[llength $found] > 0} {
        set count [expr {$count + $spare}]
        foreach net $found {
            dict set tracks $net $count
            incr count
        }
    }
    return [list $tracks $count]
}

# Find each net's track span, at least 0.5 long: {net {xmin xmax}}
proc row::spans {columns} {
    set spans [dict create]
    foreach column $columns {
        lassign $column net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach {net span} $spans {
        lassign $span a b
        if {$b - $a < 0.5} {
            dict set spans $net [list $a [expr {$a + 0.5}]]
        }
    }
    return $spans
}

# Count the tracks that a set of columns needs
proc row::count {columns} {
    return [lindex [pack [spans $columns]] 1]
}

# Draw Metal3 tracks at y0 + pitch * index and the Metal2 columns that reach them.
#   columns: {net x yfrom}; a column runs from yfrom to its track
#   ports: nets whose track gets a port label, numbered in this order
proc row::channel {columns y0 ports} {
    variable pitch
    set spans [spans $columns]
    lassign [pack $spans] tracks count
    foreach {net span} $spans {
        lassign $span xmin xmax
        set y [expr {$y0 + $pitch * [dict get $tracks $net]}]
        rect metal3 [expr {$xmin - 0.15}] [expr {$y - 0.1}] [expr {$xmax + 0.15}] [expr {$y + 0.1}]
        set index [lsearch $ports $net]
        if {$index >= 0} {
            label $net c metal3
            port make [expr {$index + 1}]
        }
    }
    foreach column $columns {
        lassign $column net x yfrom
        set y [expr {$y0 + $pitch * [dict get $tracks $net]}]
        # Run Metal2 0.05 past each via and at least 0.8 in all, for its minimum area
        if {$yfrom < $y} {
            set bottom [expr {min($yfrom - 0.15, $y - 0.8)}]
            rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            set top [expr {max($yfrom + 0.15, $y + 0.8)}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $top
        }
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    return $count
}

# Count the tracks that a planned cell needs
proc row::tracks {plan} {
    return [count [columns $plan 0 0]]
}

# List the columns of a plan, with the rows placed at nbottom and ptop
proc row::columns {plan nbottom ptop} {
    set columns {}
    foreach device [dict get $plan placed] {
        lassign $device type geometry dx gx left gate right
        lassign [dict get $geometry bbox] bx0 by0 bx1 by1
        set dy [expr {$type eq "nmos" ? $nbottom - $by0 : $ptop - $by1}]
        lassign [dict get $geometry gate] px0 py0 px1 py1
        foreach {net side} [list $left L $right R] {
            if {[is_rail $net]} continue
            lassign [dict get $geometry $side] cx cy0 cy1
            lappend columns [list $net [snap [expr {$dx + $cx}]] [snap [expr {$dy + ($cy0 + $cy1) / 2.0}]]]
        }
        if {![is_rail $gate]} {
            lappend columns [list $gate $gx [snap [expr {$dy + ($py0 + $py1) / 2.0}]]]
        }
    }
    foreach port [dict get $plan ports] {
        lassign $port net x
        lappend columns [list $net $x 0.0]
    }
    return $columns
}

# Draw a planned cell of the given height, its first track at y = channel
proc row::draw {name plan height nbottom ptop channel} {
    variable rail
    load $name
    set width [dict get $plan width]

    # Draw rails, taps and the well
    rect metal1 0 0 $width $rail
    rect psd 0.3 0.15 [expr {$width - 0.3}] 0.45
    rect psc 0.4 0.22 [expr {$width - 0.4}] 0.38
    rect metal1 0 [expr {$height - $rail}] $width $height
    rect nwell 0 [expr {$ptop - [dict get $plan pheight] - 0.1}] $width [expr {$height + 0.3}]
    rect nsd 0.3 [expr {$height - 0.45}] [expr {$width - 0.3}] [expr {$height - 0.15}]
    rect nsc 0.4 [expr {$height - 0.38}] [expr {$width - 0.4}] [expr {$height - 0.22}]

    # Place devices, join rail terminals and bring each gate out to its column
    foreach device [dict get $plan placed] {
        lassign $device type geometry dx gx left gate right
        lassign [dict get $geometry bbox] bx0 by0 bx1 by1
        set dy [expr {$type eq "nmos" ? $nbottom - $by0 : $ptop - $by1}]
        box values [snap [expr {$dx + $bx0}]] [snap [expr {$dy + $by0}]] [snap [expr {$dx + $bx0}]] [snap [expr {$dy + $by0}]]
        getcell [dict get $geometry child]
        foreach {net side} [list $left L $right R] {
            lassign [dict get $geometry $side] cx cy0 cy1
            set cx [expr {$dx + $cx}]
            # Lengthen a small contact's Metal1 away from the gate, for its minimum area
            if {![is_rail $net]} {
                if {$type eq "nmos"} {
                    rect metal1 [expr {$cx - 0.15}] [expr {$dy + $cy1 - 0.4}] [expr {$cx + 0.15}] [expr {$dy + $cy1}]
                } else {
                    rect metal1 [expr {$cx - 0.15}] [expr {$dy + $cy0}] [expr {$cx + 0.15}] [expr {$dy + $cy0 + 0.4}]
                }
                continue
            }
            if {$type eq "nmos"} {
                rect metal1 [expr {$cx - 0.1}] 0.3 [expr {$cx + 0.1}] [expr {$dy + $cy1}]
            } else {
                rect metal1 [expr {$cx - 0.1}] [expr {$dy + $cy0}] [expr {$cx + 0.1}] [expr {$height - 0.3}]
            }
        }
        lassign [dict get $geometry gate] px0 py0 px1 py1
        set py0 [expr {$dy + $py0}]
        set py1 [expr {$dy + $py1}]
        set pc [expr {$dx + ($px0 + $px1) / 2.0}]
        set yc [snap [expr {($py0 + $py1) / 2.0}]]
        rect metal1 [expr {min($gx, $pc)}] $py0 [expr {max($gx, $pc)}] $py1
        if {[is_rail $gate]} {
            if {$type eq "nmos"} {
                rect metal1 [expr {$gx - 0.1}] 0.3 [expr {$gx + 0.1}] $py1
            } else {
                rect metal1 [expr {$gx - 0.1}] $py0 [expr {$gx + 0.1}] [expr {$height - 0.3}]
            }
        } else {
            rect metal1 [expr {$gx - 0.15}] [expr {$yc - 0.105}] [expr {$gx + 0.15}] [expr {$yc + 0.105}]
            rect via1 [expr {$gx - 0.1}] [expr {$yc - 0.1}] [expr {$gx + 0.1}] [expr {$yc + 0.1}]
        }
    }

    # Route the channel
    channel [columns $plan $nbottom $ptop] $channel {}
    return $width
}
