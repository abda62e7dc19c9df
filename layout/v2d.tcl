# V2D layout

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/rowcell.tcl
source $here/stage.tcl

# Seed the generator, so that cell names repeat
random seed 1

# Set the finger counts; every W and L comes from the schematic netlists
set pair_fingers 8
set follower_fingers 4
set tail_fingers 2
set mirror_fingers 2
set port_order {VOP VON IBT LAUNCH PRE UP DN VDD VSS}

# Read the devices of a netlist: name -> {type drain gate source w l}
proc read_devices {path} {
    set found [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {![regexp -nocase {^(XM\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_(nmos|pmos)\s+(.*)$} $line -> name d g s type rest]} continue
        regexp -nocase {\mw=([0-9.e+-]+)u?} $rest -> w
        regexp -nocase {\ml=([0-9.e+-]+)u?} $rest -> l
        dict set found $name [list $type $d $g $s $w $l]
    }
    close $file
    return $found
}

set netlists [dict create]
foreach cell {v2d vdl_cell dcmp} {
    dict set netlists $cell [read_devices $root/build/xschem/$cell.spice]
}

# Make one finger of a schematic device: {mos type w l left gate right flip}
proc finger {cell name {fingers 1} {flip 0} {swap 0}} {
    lassign [dict get $::netlists $cell $name] type d g s w l
    if {$swap} { lassign [list $s $d] d s }
    return [list mos $type [row::snap [expr {$w / $fingers}]] $l $d $g $s $flip]
}

# Make a dummy of a finger's size, every terminal on its rail
proc dummy {cell name {fingers 1}} {
    lassign [dict get $::netlists $cell $name] type d g s w l
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    return [list mos $type [row::snap [expr {$w / $fingers}]] $l $rail $rail $rail 0]
}

# Interleave the fingers of two devices in a pattern such as ABBA
#   With turn set, every other finger is mirrored so that each gate column lies beside a
#   source column or another gate column, never beside a drain column.
proc pattern {cell a b fingers text {turn 0}} {
    set items {}
    set index 0
    foreach letter [split $text ""] {
        set name [expr {$letter eq "A" ? $a : $b}]
        if {$turn} {
            set odd [expr {$index % 2}]
            lappend items [finger $cell $name $fingers [expr {!$odd}] $odd]
        } else {
            lappend items [finger $cell $name $fingers]
        }
        incr index
    }
    return $items
}

# Order the front end: pair, followers and tails in common centroid, mirrors interdigitated,
# dummies at the ends
set front_items [list {port VOP} {port VON}]
lappend front_items [dummy v2d XM1 $pair_fingers]
lappend front_items {*}[pattern v2d XM1 XM2 $pair_fingers [string repeat ABBA [expr {$pair_fingers / 2}]] 1]
lappend front_items [dummy v2d XM1 $pair_fingers] {port SP} {port SN} {port IBT}
lappend front_items [dummy v2d XMT1 $tail_fingers]
lappend front_items {*}[pattern v2d XMT1 XMT2 $tail_fingers [string repeat AB [expr {$tail_fingers / 2}]]]
lappend front_items [finger v2d XMD $tail_fingers] [finger v2d XMD $tail_fingers]
lappend front_items {*}[pattern v2d XMT1 XMT2 $tail_fingers [string repeat BA [expr {$tail_fingers / 2}]]]
lappend front_items [dummy v2d XMT1 $tail_fingers]
lappend front_items [dummy v2d XMF1 $follower_fingers]
lappend front_items {*}[pattern v2d XMF1 XMF2 $follower_fingers [string repeat ABBA [expr {$follower_fingers / 2}]] 1]
lappend front_items [dummy v2d XMF1 $follower_fingers]
lappend front_items [dummy v2d XMLP $mirror_fingers]
foreach order {{XMLP XMCP XMLN XMCN} {XMCN XMLN XMCP XMLP}} {
    foreach name $order {
        lappend front_items [finger v2d $name $mirror_fingers]
    }
}
lappend front_items [dummy v2d XMLP $mirror_fingers]
lappend front_items [dummy v2d XMBP] [finger v2d XMBP] [finger v2d XMBN 1 1] [dummy v2d XMBP]
lappend front_items {port NU} {port ND}

# Plan the front end and draw it, the inputs on tracks of their own above two empty ones
load row_scratch
set row::apart {VOP VON}
set front_plan [row::plan $front_items]
set nbottom 1.0
set channel [row::snap [expr {$nbottom + [dict get $front_plan nheight] + 0.5}]]
set ptop [row::snap [expr {$channel + $row::pitch * ([row::tracks $front_plan] - 1) + 0.5 + [dict get $front_plan pheight]}]]
set height [row::snap [expr {$ptop + 1.0}]]
row::draw v2d_front $front_plan $height $nbottom $ptop $channel
puts "layout: v2d_front [dict get $front_plan width] x $height um, [row::tracks $front_plan] tracks"
set row::apart {}

# Draw one line of a stage and one half of the comparator at a common pitch
set pitch 3.7
set cell_height 4.5
lassign [stage::vdl_path vdl_path $pitch $cell_height] out_x in_y path_pre_x vb_x
lassign [stage::dcmp_half dcmp_half $pitch $cell_height] cmp_in_x own_x other_x cmp_pre_x
puts "layout: vdl_path and dcmp_half $pitch x $cell_height um"

# Place the front end
load v2d
box values 0 0 0 0
getcell v2d_front
identify front
set columns {}
foreach port [dict get $front_plan ports] {
    lassign $port net px
    lappend columns [list $net $px 0.3]
}
set front_width [dict get $front_plan width]

# Place the lines: u line, X halves, Y halves, d line from the bottom, mirrored about the centre
set lx [row::snap [expr {$front_width + 4.0}]]
set ly 0.8
set shift [row::snap [expr {$out_x - $cmp_in_x}]]
set H $cell_height
for {set stage 0} {$stage < 8} {incr stage} {
    set x [expr {$lx + $stage * $pitch}]
    getcell vdl_path v child 0 0 parent $x [expr {$ly + $H}]
    identify line_u$stage
    getcell dcmp_half child 0 0 parent [expr {$x + $shift}] [expr {$ly + $H}]
    identify cmp_x$stage
    getcell dcmp_half v child 0 0 parent [expr {$x + $shift}] [expr {$ly + 3 * $H}]
    identify cmp_y$stage
    getcell vdl_path child 0 0 parent $x [expr {$ly + 3 * $H}]
    identify line_d$stage

    # Cross the latch nodes over the centre line: X in Metal3, Y in Metal2
    set centre [expr {$ly + 2 * $H}]
    set a [expr {$x + $shift + $own_x}]
    set b [expr {$x + $shift + $other_x}]
    stage::via2 $a [expr {$centre - 0.3}] v h
    stage::hwire metal3 [expr {$centre - 0.3}] $a [expr {$b + 0.1}]
    stage::vwire metal3 $b [expr {$centre - 0.4}] [expr {$centre + 0.8}]
    stage::via2 $b [expr {$centre + 0.8}] v v
    stage::hwire metal2 [expr {$centre + 0.3}] [expr {$a - 0.1}] [expr {$b + 0.1}]
    stage::vwire metal2 $b [expr {$centre + 0.3}] [expr {$centre - 0.8}]
}
set right [expr {$lx + 8 * $pitch}]

# Run the bias lines along the outer edges and PRE along both rails between line and comparator
stage::hwire metal3 [expr {$ly + 0.15}] [expr {$lx - 2.6}] [expr {$right - $pitch + $vb_x + 0.15}]
stage::hwire metal3 [expr {$ly + 4 * $H - 0.15}] [expr {$lx - 2.1}] [expr {$right - $pitch + $vb_x + 0.15}]
foreach y [list [expr {$ly + $H}] [expr {$ly + 3 * $H}]] {
    stage::hwire metal3 $y [expr {$lx - 1.1}] [expr {$right + $shift - $pitch + $cmp_pre_x + 0.15}]
    stage::via2 [expr {$lx - 1.0}] $y v h
}
stage::via2 [expr {$lx - 2.5}] [expr {$ly + 0.15}] v h
stage::via2 [expr {$lx - 2.0}] [expr {$ly + 4 * $H - 0.15}] v h
lappend columns [list NU [expr {$lx - 2.5}] [expr {$ly + 0.15}]] [list ND [expr {$lx - 2.0}] [expr {$ly + 4 * $H - 0.15}]]
lappend columns [list PRE [expr {$lx - 1.0}] [expr {$ly + 3 * $H}]]

# Feed LAUNCH to the first stage of both lines
set launch_u [expr {$ly + $H - $in_y}]
set launch_d [expr {$ly + 3 * $H + $in_y}]
foreach y [list $launch_u $launch_d] {
    stage::hwire metal1 $y [expr {$lx - 0.65}] $lx 0.16
    stage::via1 [expr {$lx - 0.5}] $y h v
}
lappend columns [list LAUNCH [expr {$lx - 0.5}] $launch_d]

# Bring out UP and DN from the last stage
foreach {net y} [list UP $launch_u DN $launch_d] {
    stage::hwire metal1 $y $right [expr {$right + 0.4}] 0.16
    box values [expr {$right + 0.2}] $y [expr {$right + 0.2}] $y
    label $net c metal1
    port make [expr {[lsearch $port_order $net] + 1}]
}

# Join the rails: VSS on the left in Metal2 at lx - 3.0, VDD at lx - 3.5
set rail $row::rail
row::rect metal1 $front_width 0 [expr {$lx - 2.8}] $rail
row::rect metal1 $front_width [expr {$height - $rail}] [expr {$lx - 3.3}] $height
foreach y [list [expr {$ly + $H}] [expr {$ly + 3 * $H}]] {
    row::rect metal1 [expr {$lx - 3.2}] [expr {$y - 0.3}] [expr {$lx + $shift + 0.5}] [expr {$y + 0.3}]
    stage::via1 [expr {$lx - 3.0}] $y h v
}
stage::via1 [expr {$lx - 3.0}] [expr {$rail / 2}] h v
stage::vwire metal2 [expr {$lx - 3.0}] [expr {$rail / 2}] [expr {$ly + 3 * $H}]
foreach y [list [expr {$ly + 0.15}] [expr {$ly + 2 * $H}] [expr {$ly + 4 * $H - 0.15}]] {
    set half [expr {$y == $ly + 2 * $H ? 0.3 : 0.15}]
    row::rect metal1 [expr {$lx - 3.7}] [expr {$y - $half}] [expr {$lx + $shift + 0.5}] [expr {$y + $half}]
    stage::via1 [expr {$lx - 3.5}] $y h v
}
stage::via1 [expr {$lx - 3.5}] [expr {$height - $rail / 2}] h v
stage::vwire metal2 [expr {$lx - 3.5}] [expr {$ly + 0.15}] [expr {max($height - $rail / 2, $ly + 4 * $H - 0.15)}]
set width $front_width

# Place the degeneration resistor under the channel, its ends clear of every port column
regexp -line {^XR\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)} [read [open $root/build/xschem/v2d.spice]] -> rw rl
set rw [expr {$rw * 1e6}]
set rl [expr {$rl * 1e6}]
load row_scratch
box values -100 0 -100 0
set before [cellname list children row_scratch]
magic::gencell sg13g2::rppd resistor w $rw l $rl m 1 nx 1 bar 0 guard 0
foreach child [cellname list children row_scratch] {
    if {[lsearch $before $child] < 0} { set resistor $child }
}
load $resistor
select top cell
lassign [box values] bx0 by0 bx1 by1
box values $bx0 0 $bx1 $by1
select clear
select area polycont
lassign [select bbox] cx0 cy0 cx1 cy1
set end [expr {($cy0 + $cy1) / 2.0}]
select clear
load v2d

# Turned a quarter clockwise, its ends lie at (rx + by1 -+ end, ry + bx1)
set first [row::snap [expr {-0.7 - $row::pitch * ([row::count $columns] - 1)}]]
set ry [row::snap [expr {$first - 0.7 - ($bx1 - $bx0)}]]
set taken [lmap column $columns {lindex $column 1}]
for {set rx 0.5} {$rx < $width} {set rx [expr {$rx + 0.05}]} {
    set ends [list [row::snap [expr {$rx + $by1 - $end}]] [row::snap [expr {$rx + $by1 + $end}]]]
    set clear 1
    foreach column $taken {
        foreach e $ends {
            if {abs($column - $e) < $row::pitch} { set clear 0 }
        }
    }
    if {$clear} break
}
box values [row::snap $rx] $ry [row::snap $rx] $ry
getcell $resistor 90
identify resistor
set endy [row::snap [expr {$ry + $bx1}]]
lappend columns [list SP [lindex $ends 0] $endy] [list SN [lindex $ends 1] $endy]

# Route the channel, and label the ports on Metal3 and on the rails
row::channel $columns $first $port_order
foreach {net y0 y1} [list VDD [expr {$height - $row::rail}] $height VSS 0 $row::rail] {
    row::rect metal1 0.1 $y0 2.1 $y1
    label $net c metal1
    port make [expr {[lsearch $port_order $net] + 1}]
}
puts "layout: v2d [row::snap [expr {$right + 0.4}]] x [row::snap [expr {max($height, $ly + 4 * $H) - $ry}]] um"

# Write the cells and the GDS
cellname delete row_scratch
select top cell
writeall force
gds write v2d
quit -noprompt
