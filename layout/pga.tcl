# PARAMETERS
set cell pga
set gds_out build/gds/pga.gds
set core_gds build/gds/pga_core.gds
set bias_gds build/gds/pga_bias.gds

source layout/draw.tcl

# Layout choices
set pitch      1.00   ;# metal2 tracks of the channels
set chan_clear 1.20   ;# a cell edge to the first or last track of a channel
set supply_w     2.00   ;# each supply ring, metal4
set supply_gap   1.00   ;# between the two rings
set supply_clear 2.00   ;# a cell or a channel line to the inner ring
set side_x     2.00   ;# the right-hand metal3 line of vbi, beyond pga_core's edge
# nets of the channel between pga_core and pga_bias
set channel_nets {outp outn vdd vbp vbi vfb ct}
set shielded {vfb ct}   ;# high-impedance lines into the signal path, vss either side

# START
drc off
snap internal
gds readonly true
gds read $core_gds
gds read $bias_gds
cellname create $cell
load $cell

# REGISTRIES
# metal3 verticals {net x y1 y2} and metal2 horizontals {net y x1 x2}; a clash
# with another net stops the generator
set m3_lines {}
set m2_lines {}
proc m3_line {net x y1 y2} {
    global m3_lines
    lassign [lsort -real [list $y1 $y2]] y1 y2
    foreach l $m3_lines {
        lassign $l n lx ly1 ly2
        if {$n ne $net && abs($lx - $x) < 0.80 - 1e-6 && $ly1 < $y2 + 0.8 && $ly2 > $y1 - 0.8} {
            error "metal3 of $net at x=$x y=$y1..$y2 clashes with $n"
        }
    }
    lappend m3_lines [list $net $x $y1 $y2]
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
proc m2_line {net y x1 x2} {
    global m2_lines
    lassign [lsort -real [list $x1 $x2]] x1 x2
    foreach l $m2_lines {
        lassign $l n ly lx1 lx2
        if {$n ne $net && abs($ly - $y) < 0.70 && $lx1 < $x2 + 0.6 && $lx2 > $x1 - 0.6} {
            error "metal2 of $net at y=$y x=$x1..$x2 clashes with $n"
        }
    }
    lappend m2_lines [list $net $y $x1 $x2]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# SUBCELLS
# the box of a cell and the centre of each named label, in um
set ipu [expr {round(1.0 / [cif scale out])}]
proc cell_pins {name nets} {
    global ipu
    load $name
    select top cell
    set found [dict create bbox [lmap v [box values] { expr {double($v) / $ipu} }]]
    foreach net $nets {
        findlabel $net
        lassign [lmap v [box values] { expr {double($v) / $ipu} }] x1 y1 x2 y2
        dict set found $net [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $found
}
set core [cell_pins pga_core {inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vdd vss gp gn}]
set bias [cell_pins pga_bias {vbp vbi vfb ct vcm_ref vdd vss}]
lassign [dict get $core bbox] cx1 cy1 cx2 cy2
lassign [dict get $bias bbox] bx1 by1 bx2 by2

# pga_bias's left edge on pga_core's
set dx [snapv [expr {$cx1 - $bx1}]]

# TRACK ORDER
# the first order of the channel's tracks, from the top, in which no net's
# metal3 down from pga_core meets another's up from pga_bias
proc permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set out {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend out [concat [list $item] $rest]
        }
    }
    return $out
}
proc with_shields {order} {
    global shielded
    set out {}
    foreach net $order {
        if {$net in $shielded} {
            if {[lindex $out end] ne "vss"} { lappend out vss }
            lappend out $net vss
        } else {
            lappend out $net
        }
    }
    if {"vss" ni $out} { lappend out vss }
    return $out
}
proc clear_order {tracks} {
    global core bias dx
    # down from pga_core: every net but vbi, to its first track; up from pga_bias: to its last
    foreach net [lsort -unique $tracks] {
        set first($net) [lsearch $tracks $net]
        set last($net) [lsearch -all $tracks $net]
        set last($net) [lindex $last($net) end]
    }
    foreach a [lsort -unique $tracks] {
        if {$a eq "vbi" || ![dict exists $core $a]} { continue }
        set xa [lindex [dict get $core $a] 0]
        foreach b [lsort -unique $tracks] {
            if {$a eq $b || ![dict exists $bias $b]} { continue }
            set xb [expr {[lindex [dict get $bias $b] 0] + $dx}]
            if {abs($xa - $xb) < 0.8 - 1e-6 && $last($b) <= $first($a)} { return 0 }
        }
    }
    return 1
}
set tracks ""
foreach order [permutations $channel_nets] {
    set candidate [with_shields $order]
    if {[clear_order $candidate]} { set tracks $candidate; break }
}
if {$tracks eq ""} { error "no order of the channel's tracks keeps the metal3 drops apart" }
puts "CHANNEL: $tracks"

# pga_core where it was drawn, pga_bias under it
set ntrack [llength $tracks]
set chan_h [expr {2 * $chan_clear + ($ntrack - 1) * $pitch}]
set dy [snapv [expr {$cy1 - $chan_h - $by2}]]
load $cell
box values 0 0 0 0
getcell pga_core child 0 0 parent 0 0
identify CORE
box values 0 0 0 0
getcell pga_bias child 0 0 parent [um $dx] [um $dy]
identify BIAS
foreach net [dict keys $bias] {
    if {$net eq "bbox"} { continue }
    lassign [dict get $bias $net] x y
    dict set bias $net [list [expr {$x + $dx}] [expr {$y + $dy}]]
}
set bx1 [expr {$bx1 + $dx}]; set bx2 [expr {$bx2 + $dx}]
set by1 [expr {$by1 + $dy}]; set by2 [expr {$by2 + $dy}]

# OUTLINE
# inner ring (vdd) and outer ring (vss) round both cells and the side line of vbi
set x_side [expr {max($cx2, $bx2) + $side_x}]
set top_chan [expr {$cy2 + $chan_clear}]
set in_l [expr {min($cx1, $bx1) - $supply_clear}]
set in_r [expr {$x_side + $supply_clear}]
set in_b [expr {min($cy1, $by1) - $supply_clear}]
set in_t [expr {$top_chan + $supply_clear}]
set ring(vdd) [list $in_l $in_b $in_r $in_t]
set o [expr {$supply_w + $supply_gap}]
set ring(vss) [list [expr {$in_l - $o}] [expr {$in_b - $o}] [expr {$in_r + $o}] [expr {$in_t + $o}]]
foreach net {vdd vss} {
    lassign $ring($net) l b r t
    rect m4 [expr {$l - $supply_w}] [expr {$b - $supply_w}] $r $b
    rect m4 [expr {$l - $supply_w}] $t $r [expr {$t + $supply_w}]
    rect m4 [expr {$l - $supply_w}] $b $l $t
    rect m4 $r [expr {$b - $supply_w}] [expr {$r + $supply_w}] [expr {$t + $supply_w}]
    # the middle of each ring's left and right sides
    set rmid($net,l) [expr {$l - $supply_w / 2.0}]
    set rmid($net,r) [expr {$r + $supply_w / 2.0}]
    set rmid($net,t) [expr {$t + $supply_w / 2.0}]
}
lassign $ring(vss) l b r t
set edge_l [expr {$l - $supply_w}]
set edge_r [expr {$r + $supply_w}]
set edge_b [expr {$b - $supply_w}]
set edge_t [expr {$t + $supply_w}]

# CHANNEL
# each joining net down from pga_core on metal3 to its track, along the track on
# metal2 and down again to pga_bias
set i 0
foreach net $tracks {
    set ytrk($net,$i) [snapv [expr {$cy1 - $chan_clear - $i * $pitch}]]
    lappend ylist($net) $ytrk($net,$i)
    incr i
}
proc track_of {net} {
    global ylist
    return [lindex $ylist($net) 0]
}
foreach net {vbp vfb ct} {
    lassign [dict get $core $net] xc yc
    lassign [dict get $bias $net] xb yb
    set y [track_of $net]
    m3_line $net $xc $yc $y
    via_stack $xc $y m2 m3
    m2_line $net $y $xc $xb
    via_stack $xb $y m2 m3
    m3_line $net $xb $y $yb
    # two drops of a net closer than metal3's spacing become one
    if {abs($xc - $xb) < 1.0} { rect m3 $xc [expr {$y - 0.2}] $xb [expr {$y + 0.2}] }
}

# vbi leaves pga_core at its top edge and comes down the right-hand side
lassign [dict get $core vbi] xc yc
lassign [dict get $bias vbi] xb yb
set y [track_of vbi]
m3_line vbi $xc $yc $top_chan
via_stack $xc $top_chan m2 m3
m2_line vbi $top_chan $xc $x_side
via_stack $x_side $top_chan m2 m3
m3_line vbi $x_side $top_chan $y
via_stack $x_side $y m2 m3
m2_line vbi $y $x_side $xb
via_stack $xb $y m2 m3
m3_line vbi $xb $y $yb

# SUPPLIES
# each cell's pins to the supply's tracks, every track to both sides of its ring
foreach net {vdd vss} {
    lassign [dict get $core $net] xc yc
    lassign [dict get $bias $net] xb yb
    foreach y $ylist($net) {
        m2_line $net $y $rmid($net,l) $rmid($net,r)
        foreach side {l r} {
            via_stack $rmid($net,$side) $y m2 m4
            crect m3 $rmid($net,$side) $y 0.60 0.60
        }
    }
    set y [lindex $ylist($net) 0]
    m3_line $net $xc $yc $y
    via_stack $xc $y m2 m3
    set y [lindex $ylist($net) end]
    m3_line $net $xb $y $yb
    via_stack $xb $y m2 m3
}

# PORTS
# inputs and the code bits up through the rings to the top edge, the outputs
# along their tracks and vcm_ref to the right-hand edge
set pidx 1
proc pin {net x y layer} {
    global pidx
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make $pidx
    incr pidx
}
foreach net {inp inn b3 b2 b1 b0 rs} {
    lassign [dict get $core $net] x y
    m3_line $net $x $y $edge_t
    set port_at($net) [list $x $edge_t m3]
}
foreach net {outp outn} {
    lassign [dict get $core $net] x y
    set yt [track_of $net]
    m3_line $net $x $y $yt
    set y $yt
    via_stack $x $y m2 m3
    m2_line $net $y $x $edge_r
    set port_at($net) [list $edge_r $y m2]
}
lassign [dict get $bias vcm_ref] x y
rect m3 $x [expr {$y - 0.2}] $edge_r [expr {$y + 0.2}]
set port_at(vcm_ref) [list $edge_r $y m3]
set port_at(vdd) [list [expr {($in_l + $in_r) / 2.0}] $rmid(vdd,t) m4]
set port_at(vss) [list [expr {($in_l + $in_r) / 2.0}] $rmid(vss,t) m4]
foreach net {vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref} {
    pin $net {*}$port_at($net)
}
# inner nets that the noise bench reaches by name, labelled in this cell too,
# because a rebuilt layout keeps only the top cell's names: a metal4 square
# on pga_core's own gp and gn lines, and vbi on its metal3 drop
foreach net {gp gn} {
    lassign [dict get $core $net] x y
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    paint m4
    label xcore_$net c m4
}
lassign [dict get $core vbi] x y
box values [um [expr {$x - 0.2}]] [um [expr {$top_chan - 1.0}]] [um [expr {$x + 0.2}]] [um [expr {$top_chan - 0.6}]]
label vbi c m3
puts "PGA: [format %.2f [expr {$edge_r - $edge_l}]] x [format %.2f [expr {$edge_t - $edge_b}]] um"

# WRITE
write_cell $cell $gds_out
