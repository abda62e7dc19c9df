# Compact stage cells for Magic on ihp-sg13g2

# VSS rail at y = 0, NMOS strip hanging from the gap, PMOS strip standing on it, VDD rail on top

namespace eval stage {
    variable gap_bottom 1.65
    variable gap_top 2.85
    variable track_low 1.97
    variable track_high 2.5
}

# Paint a rectangle in microns
proc stage::rect {layer x0 y0 x1 y1} {
    box values [row::snap $x0] [row::snap $y0] [row::snap $x1] [row::snap $y1]
    paint $layer
}

# Draw a diffusion strip from its edge on the gap (base) outward (dir -1 down, +1 up)
#   items: {c NET} contact column, {u} bare diffusion, {g NET L W} gate, {c NET WIDTH} wide column
#   Returns a list of {kind net x0 x1} per item, the contact or gate span in x.
proc stage::strip {type x base dir items} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $items]

    # Find each gate's width and each column's neighbours
    set widths {}
    foreach item $items {
        lappend widths [expr {[lindex $item 0] eq "g" ? [lindex $item 3] : 0}]
    }
    set spans {}
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set kind [lindex $item 0]
        if {$kind eq "g"} {
            set length [lindex $item 2]
            lappend spans [list g [lindex $item 1] $x [expr {$x + $length}]]
            lappend gates [list $x [expr {$x + $length}] [lindex $item 3]]
            set x [expr {$x + $length}]
            continue
        }
        set left [expr {$i > 0 ? [lindex $widths [expr {$i - 1}]] : 0}]
        set right [expr {$i < $count - 1 ? [lindex $widths [expr {$i + 1}]] : 0}]
        set narrow [expr {min($left > 0 ? $left : 99, $right > 0 ? $right : 99)}]
        if {$kind eq "u"} {
            set size [expr {[llength $item] > 1 ? [lindex $item 1] : 0.3}]
            lappend spans [list u "" $x [expr {$x + $size}] $left $right]
            set x [expr {$x + $size}]
            continue
        }
        # Contact 0.11 from a gate, 0.14 beside a gate narrower than a contact needs
        set before [expr {$left == 0 ? 0.07 : ($left < 0.3 ? 0.14 : 0.11)}]
        set after [expr {$right == 0 ? 0.07 : ($right < 0.3 ? 0.14 : 0.11)}]
        set size [expr {$before + 0.16 + $after}]
        if {[llength $item] > 2} {
            set size [expr {max($size, [lindex $item 2])}]
        }
        # A widened end column keeps its contact at the outer end
        set c0 [expr {$x + ($right == 0 ? $size - 0.16 - $after : $before)}]
        lappend spans [list c [lindex $item 1] $c0 [expr {$c0 + 0.16}] $left $right $x [expr {$x + $size}]]
        set x [expr {$x + $size}]
    }

    # Paint the diffusion column by column, narrowing 0.07 before a narrower gate
    set edge [lindex $spans 0 2]
    for {set i 0} {$i < $count} {incr i} {
        set span [lindex $spans $i]
        set kind [lindex $span 0]
        if {$kind eq "g"} {
            set w [lindex $widths $i]
            rect $diff [lindex $span 2] [expr {min($base, $base + $dir * $w)}] [lindex $span 3] [expr {max($base, $base + $dir * $w)}]
            continue
        }
        if {$kind eq "u"} {
            lassign $span - - a b left right
        } else {
            lassign $span - - - - left right a b
        }
        set heights [lsearch -all -inline -not [list $left $right] 0]
        set low [tcl::mathfunc::min {*}$heights]
        rect $diff $a [expr {min($base, $base + $dir * $low)}] $b [expr {max($base, $base + $dir * $low)}]
        if {$left > $low} {
            set end [expr {$right > 0 ? $b - 0.07 : $b}]
            rect $diff $a [expr {min($base, $base + $dir * $left)}] $end [expr {max($base, $base + $dir * $left)}]
        }
        if {$right > $low} {
            set start [expr {$left > 0 ? $a + 0.07 : $a}]
            rect $diff $start [expr {min($base, $base + $dir * $right)}] $b [expr {max($base, $base + $dir * $right)}]
        }
        if {$kind eq "c"} {
            set high [expr {max($low, 0.3)}]
            if {$low < 0.3} {
                set start [expr {$left > 0 ? $a + 0.07 : $a}]
                set end [expr {$right > 0 ? $b - 0.07 : $b}]
                rect $diff $start [expr {min($base, $base + $dir * 0.3)}] $end [expr {max($base, $base + $dir * 0.3)}]
            }
            lassign $span - - c0 c1
            rect $cont $c0 [expr {min($base + $dir * 0.07, $base + $dir * ($high - 0.07))}] \
                $c1 [expr {max($base + $dir * 0.07, $base + $dir * ($high - 0.07))}]
        }
    }

    # Cross each gate with poly, 0.18 past the far edge and up to the gap edge
    foreach gate $gates {
        lassign $gate g0 g1 w
        rect poly $g0 [expr {min($base - $dir * 0.18, $base + $dir * ($w + 0.18))}] \
            $g1 [expr {max($base - $dir * 0.18, $base + $dir * ($w + 0.18))}]
    }
    return $spans
}

# Give a contact column its Metal1, from the contact to y
proc stage::contact_to {span base dir y} {
    lassign $span - - c0 c1 left right
    set heights [lsearch -all -inline -not [list $left $right] 0]
    set high [expr {max([tcl::mathfunc::min {*}$heights], 0.3)}]
    set near [expr {$base + $dir * 0.02}]
    set far [expr {$base + $dir * ($high - 0.02)}]
    rect metal1 $c0 [expr {min($near, $far, $y)}] $c1 [expr {max($near, $far, $y)}]
}

# Take every rail column of the NMOS and PMOS strips to its rail
proc stage::tie_rails {nmos pmos height} {
    variable gap_bottom
    variable gap_top
    foreach span [lsearch -all -inline -index 1 $nmos VSS] {
        contact_to $span $gap_bottom -1 0.15
    }
    foreach span [lsearch -all -inline -index 1 $pmos VDD] {
        contact_to $span $gap_top 1 [expr {$height - 0.15}]
    }
}

# Centre of a span in x
proc stage::mid {span} {
    return [row::snap [expr {([lindex $span 2] + [lindex $span 3]) / 2.0}]]
}

# Poly contact at (x, y), its pad joined to the gate span from y0; Metal1 long in x (h) or y (v)
proc stage::polycontact {span x y y0 {m1 h}} {
    lassign $span - - g0 g1
    rect poly $g0 [expr {min($y0, $y - 0.15)}] $g1 [expr {max($y0, $y + 0.15)}]
    rect poly [expr {min($x - 0.15, $g0)}] [expr {$y - 0.15}] [expr {max($x + 0.15, $g1)}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$m1 eq "h"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# Join a gate's poly across the gap
proc stage::gate_across {span y0 y1} {
    lassign $span - - g0 g1
    rect poly $g0 $y0 $g1 $y1
}

# Via1 at (x, y) with Metal1 and Metal2 pads long in the given direction (h or v)
proc stage::via1 {x y {m1 h} {m2 v}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$m1 eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.11}] [expr {$x + 0.16}] [expr {$y + 0.11}]
    } elseif {$m1 eq "v"} {
        rect metal1 [expr {$x - 0.11}] [expr {$y - 0.16}] [expr {$x + 0.11}] [expr {$y + 0.16}]
    } else {
        # A pad of its own, for the minimum area
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
    }
    if {$m2 eq "h"} {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Via2 at (x, y) with Metal2 and Metal3 pads
proc stage::via2 {x y {m2 v} {m3 h}} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$m2 eq "h"} {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    if {$m3 eq "h"} {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Vertical and horizontal wires, 0.2 wide unless told
proc stage::vwire {layer x y0 y1 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y0, $y1)}] [expr {$x + $w / 2}] [expr {max($y0, $y1)}]
}
proc stage::hwire {layer y x0 x1 {w 0.2}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2}] [expr {max($x0, $x1)}] [expr {$y + $w / 2}]
}

# Rails, taps and the well of a cell of the given width and height
proc stage::frame {width height} {
    variable gap_bottom
    variable gap_top
    rect metal1 0 0 $width 0.3
    rect psd 0 0 $width 0.32
    rect psc 0.1 0.09 [expr {$width - 0.1}] 0.25
    rect nwell -0.3 [expr {($gap_bottom + $gap_top) / 2.0}] [expr {$width + 0.3}] [expr {$height + 0.3}]
    rect metal1 0 [expr {$height - 0.3}] $width $height
    rect nsd 0 [expr {$height - 0.32}] $width $height
    rect nsc 0.1 [expr {$height - 0.25}] [expr {$width - 0.1}] [expr {$height - 0.09}]
}

# Look up a span by kind and net, the n-th one
proc stage::find {spans kind net {n 0}} {
    set found [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $spans $kind] $net]
    return [lindex $found $n]
}

# End of a strip in x
proc stage::strip_end {spans} {
    return [lindex $spans end 7]
}

# Size of a schematic device: {w l}
proc stage::size {cell name} {
    lassign [dict get $::netlists $cell $name] type d g s w l
    return [list [row::snap $w] [row::snap $l]]
}

# Round up to the 0.05 grid
proc stage::up {value} {
    return [expr {ceil($value / 0.05 - 1e-6) * 0.05}]
}

# One line of one delay stage: starved inverter, its starve device and switch, the output
# inverter and the precharge device. Nets: IN, X (starved node), OUT, VB, PRE.
# Returns the places that the block joins: {out_x in_y pre_x vb_x}
proc stage::vdl_path {name width height} {
    variable gap_bottom
    variable gap_top
    variable track_low
    variable track_high
    foreach {a b} {XMSA1 XMSB1 XMNA1 XMNB1 XMPA1 XMPB1 XMPA2 XMPB2 XMNA2 XMNB2 XMRA XMRB} {
        if {[size vdl_cell $a] ne [size vdl_cell $b]} {
            error "vdl_cell: $a and $b differ in size, but the lines are drawn from one cell"
        }
    }
    lassign [size vdl_cell XMSA1] ws ls
    lassign [size vdl_cell XMNA1] wn ln
    lassign [size vdl_cell XMPA1] wp lp
    lassign [size vdl_cell XMPA2] wq lq
    lassign [size vdl_cell XMNA2] wm lm
    lassign [size vdl_cell XMRA] wr lr
    load $name
    frame $width $height
    set top [expr {$height - 0.15}]

    # Draw the starved inverter over its starve device
    set n1 [strip n 0.15 $gap_bottom -1 [list {c VSS} [list g VB $ls $ws] {u} [list g IN $ln $wn] {c X}]]
    set gin [find $n1 g IN]
    set start [expr {[lindex $gin 2] - 0.07 - 0.16 - ($wp < 0.3 ? 0.14 : 0.11)}]
    set p1 [strip p $start $gap_top 1 [list {c VDD} [list g IN $lp $wp] {c X}]]

    # Draw the output inverter and the precharge device
    set start [up [expr {max([strip_end $n1], [strip_end $p1]) + 0.21}]]
    set n2 [strip n $start $gap_bottom -1 [list {c VSS} [list g X $lm $wm] {c OUT} [list g PRE $lr $wr] {c VSS}]]
    set p2 [strip p $start $gap_top 1 [list {c VDD} [list g X $lq $wq] {c OUT}]]
    if {[strip_end $n2] + 0.21 > $width + 0.15} {
        error "vdl_path: [strip_end $n2] um of devices do not fit a pitch of $width um"
    }

    # Tie the rail columns
    tie_rails [concat $n1 $n2] [concat $p1 $p2] $height

    # Join the starved node in Metal1 and take it to the output inverter's gate
    set xn [find $n1 c X]
    set xp [find $p1 c X]
    contact_to $xn $gap_bottom -1 $gap_bottom
    contact_to $xp $gap_top 1 $gap_top
    rect metal1 [lindex $xn 2] $gap_bottom [expr {max([lindex $xn 3], [lindex $xp 3])}] $gap_top
    set gx [find $n2 g X]
    gate_across $gx $gap_bottom $gap_top
    set pcx [expr {[lindex $n2 2 2] - 0.18 - 0.08}]
    polycontact $gx $pcx $track_low $track_low v
    hwire metal1 $track_low [lindex $xn 2] $pcx 0.16

    # Bring the input gate out on the high track, over the starve device
    gate_across $gin $gap_bottom $gap_top
    set pcin [expr {[lindex $gin 2] - 0.15}]
    polycontact $gin $pcin $track_high $track_high
    hwire metal1 $track_high 0 $pcin 0.16

    # Join the output columns and run the output to the cell's right edge on the high track
    set on [find $n2 c OUT]
    set op [find $p2 c OUT]
    contact_to $on $gap_bottom -1 $gap_bottom
    contact_to $op $gap_top 1 $gap_top
    rect metal1 [lindex $on 2] $gap_bottom [lindex $on 3] $gap_top
    set outx [mid $on]
    hwire metal1 $track_high $outx $width 0.16

    # Drop the output in Metal2 to the comparator below
    set outy [expr {$gap_bottom - 0.15}]
    via1 $outx $outy v v
    vwire metal2 $outx $outy 0

    # Take the precharge gate down to the PRE line at the bottom edge
    set gpre [find $n2 g PRE]
    set prex [expr {[lindex $on 3] + 0.21 + 0.15}]
    polycontact $gpre $prex $track_low $gap_bottom v
    via1 $prex $track_low pad v
    vwire metal2 $prex $track_low 0
    via2 $prex 0 v h

    # Take the bias gate up to the bias line at the top edge
    set gvb [find $n1 g VB]
    set vbx [mid $gvb]
    polycontact $gvb $vbx $track_low $gap_bottom v
    via1 $vbx $track_low pad v
    vwire metal2 $vbx $track_low $top
    via2 $vbx $top v h
    return [list $outx $track_high $prex $vbx]
}

# One half of the delay comparator: input inverter, its half of the latch, the precharge
# device and the output inverter. Nets: IN, AB, O (own latch node), T (the other half's node),
# QB, PRE. Returns the places that the block joins: {in_x own_x other_x pre_x}
proc stage::dcmp_half {name width height} {
    variable gap_bottom
    variable gap_top
    variable track_low
    variable track_high
    foreach {a b} {XMDN XMQN XMDP XMQP XMJA XMJB XMIA XMIB XMNA1 XMNB2 XMNY1 XMNX2 XMCX XMCY XMPA1 XMPB2 XMPY1 XMPX2} {
        if {[size dcmp $a] ne [size dcmp $b]} {
            error "dcmp: $a and $b differ in size, but both halves are drawn from one cell"
        }
    }
    foreach {key device} {dn XMDN dp XMDP ja XMJA ia XMIA na XMNA1 ny XMNY1 cx XMCX pa XMPA1 py XMPY1} {
        lassign [size dcmp $device] w($key) l($key)
    }
    load $name
    frame $width $height

    # Draw the input and output inverters on shared rails
    set nb [strip n 0.15 $gap_bottom -1 [list {c QB} [list g O $l(dn) $w(dn)] {c VSS} [list g IN $l(ja) $w(ja)] {c AB 0.4}]]
    set pb [strip p 0.15 $gap_top 1 [list {c QB} [list g O $l(dp) $w(dp)] {c VDD} [list g IN $l(ia) $w(ia)] {c AB 0.4}]]

    # Draw the latch half, its precharge device and the stacked PMOS
    set start [up [expr {max([strip_end $nb], [strip_end $pb]) + 0.21}]]
    set na [strip n $start $gap_bottom -1 [list {c VSS} [list g AB $l(na) $w(na)] {c O} [list g T $l(ny) $w(ny)] \
        {c VSS} [list g PRE $l(cx) $w(cx)] {c O}]]
    set middle [expr {[lindex [find $na g T] 2] - [lindex [find $na g AB] 3]}]
    set pa [strip p $start $gap_top 1 [list {c O} [list g AB $l(pa) $w(pa)] [list u $middle] [list g T $l(py) $w(py)] {c VDD}]]
    foreach net {O IN AB T} strips [list [list $nb $pb] [list $nb $pb] [list $na $pa] [list $na $pa]] {
        if {[lrange [find [lindex $strips 0] g $net] 2 3] ne [lrange [find [lindex $strips 1] g $net] 2 3]} {
            error "dcmp_half: the $net gates of the two strips do not line up"
        }
    }
    if {[strip_end $na] + 0.21 > $width + 0.15} {
        error "dcmp_half: [strip_end $na] um of devices do not fit a pitch of $width um"
    }

    # Tie the rail columns
    tie_rails [concat $nb $na] [concat $pb $pa] $height

    # Join the output inverter's drains
    set qn [find $nb c QB]
    contact_to $qn $gap_bottom -1 $gap_bottom
    contact_to [find $pb c QB] $gap_top 1 $gap_top
    rect metal1 [lindex $qn 2] $gap_bottom [lindex $qn 3] $gap_top

    # Join the input inverter's drains and take them to the latch gate on the low track
    set abn [find $nb c AB]
    contact_to $abn $gap_bottom -1 $gap_bottom
    contact_to [find $pb c AB] $gap_top 1 $gap_top
    rect metal1 [lindex $abn 2] $gap_bottom [lindex $abn 3] $gap_top
    set gab [find $na g AB]
    gate_across $gab $gap_bottom $gap_top
    set on [find $na c O]
    set abx [expr {[lindex $on 2] - 0.18 - 0.13}]
    polycontact $gab $abx $track_low $track_low
    hwire metal1 $track_low [lindex $abn 2] $abx 0.16

    # Bring the input gate to a via on the low track
    set gin [find $nb g IN]
    gate_across $gin $gap_bottom $gap_top
    set inx [expr {[lindex $gin 2] - 0.05}]
    polycontact $gin $inx $track_low $track_low v
    via1 $inx $track_low pad h
    vwire metal2 $inx $track_low 0

    # Join the latch node: PMOS drain and NMOS drain on the high track, the far drain in Metal2
    set op [find $pa c O]
    contact_to $op $gap_top 1 [expr {$track_high - 0.08}]
    contact_to $on $gap_bottom -1 [expr {$track_high + 0.08}]
    hwire metal1 $track_high [lindex $op 2] [lindex $on 3] 0.16
    set far [find $na c O 1]
    contact_to $far $gap_bottom -1 $gap_bottom
    set fary [expr {$gap_bottom - 0.18}]
    via1 [mid $on] $fary v h
    via1 [mid $far] $fary pad h
    hwire metal2 $fary [mid $on] [mid $far]

    # Take the latch node to the output inverter's gate in Metal2, and up to the centre line
    set ownx [mid $op]
    via1 $ownx $track_high v v
    set go [find $nb g O]
    gate_across $go $gap_bottom $gap_top
    set ox [expr {[lindex $go 2] + 0.18}]
    polycontact $go $ox $track_high $track_high v
    via1 [expr {$ox + 0.04}] $track_high pad v
    hwire metal2 $track_high $ox $ownx
    vwire metal2 $ownx $track_high [expr {$height - 0.3}]

    # Take the other half's node to its gates, up from the low track
    set gt [find $na g T]
    gate_across $gt $gap_bottom $gap_top
    set tx [expr {[lindex $on 3] + 0.18 + 0.11}]
    polycontact $gt $tx $track_low $track_low v
    via1 $tx $track_low v v
    rect metal1 [expr {$tx - 0.11}] [expr {$track_low - 0.16}] [expr {$tx + 0.13}] [expr {$track_low + 0.24}]
    vwire metal2 $tx $track_low [expr {$height - 0.8}]

    # Take the precharge gate down to the PRE line at the bottom edge, in Metal3
    set gpre [find $na g PRE]
    set prex [expr {[mid $gpre] + 0.015}]
    polycontact $gpre $prex $track_high $gap_bottom v
    set prex [expr {$prex + 0.06}]
    via1 $prex $track_high h v
    rect metal1 [expr {$prex - 0.16}] [expr {$track_high - 0.15}] [expr {$prex + 0.16}] [expr {$track_high + 0.15}]
    set low [expr {$gap_bottom + 0.28}]
    vwire metal2 $prex $track_high $low
    via2 $prex $low v v
    vwire metal3 $prex $low 0
    return [list $inx $ownx $tx $prex]
}
