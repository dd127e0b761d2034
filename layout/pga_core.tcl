# PARAMETERS
source build/pga_core/params.tcl

set cell pga_core
set gds_out build/gds/pga_core.gds
set gm_gds build/gds/pga_gm.gds

source layout/draw.tcl

# MIM generator (cap_mim_m3_1_draw): metal3 surrounds the cap by 0.2, the top
# plate contact array is inset by 0.2 and metal4 covers it by 0.005.
set G(mim_bot) 0.20
set G(mim_top) 0.195

# Layout choices (not device sizes)
set cap_gap    1.20   ;# metal3 gap between MIM rows (generator cap_spacing)
set cap_chan   1.60   ;# metal3 gap between the MIM columns, round the P line
set cap_clear  2.14   ;# pga_gm's top edge to the MIM block (capm.11 keeps metal3 1.34 away)
set col_gap    2.40   ;# between the MIM column and the right-hand column
set well_gap   2.00   ;# between the rings of two n-wells (nwell.2a plus the 0.3 well margins)
set array_rows 8      ;# rows of the load array
# group sides in the order of their runs along the first half of the array path:
# every P side, then every N side, with the fixed pair's two sides in the middle
set seg_order {{pair3 p} {pair0 p} {pair1 p} {pair2 p} {fixed p} {fixed n} {pair2 n} {pair1 n} {pair0 n} {pair3 n}}

# START
drc off
snap internal
gds readonly true
gds read $gm_gds
cellname create $cell
load $cell

# REGISTRIES
# Each routed metal3 line, metal2 track and horizontal metal4 line is checked
# against those of other nets already drawn; a clash stops the generator.
set m3_lines {}
set m2_lines {}
set m4_lines {}
array set m3_side {p {} n {}}
# the load array's side of a net: P or N chain nodes and their switch ends
proc net_side {net} {
    global jside
    if {[info exists jside($net)]} { return $jside($net) }
    if {$net eq "outp" || [string match ap* $net]} { return p }
    if {$net eq "outn" || [string match an* $net]} { return n }
    return ""
}
proc m3_free {net x y1 y2} {
    global m3_lines
    lassign [lsort -real [list $y1 $y2]] y1 y2
    foreach l $m3_lines {
        lassign $l n lx ly1 ly2
        if {$n ne $net && abs($lx - $x) < 0.80 && $ly1 < $y2 + 0.8 && $ly2 > $y1 - 0.8} { return 0 }
    }
    return 1
}
proc m3_line {net x y1 y2} {
    global m3_lines m3_w m3_side
    if {![m3_free $net $x $y1 $y2]} { error "metal3 of $net at x=$x y=$y1..$y2 clashes" }
    lassign [lsort -real [list $y1 $y2]] y1 y2
    lappend m3_lines [list $net $x $y1 $y2]
    set side [net_side $net]
    if {$side ne ""} { lappend m3_side($side) [list $x $y1 $y2] }
    if {$y2 - $y1 < 0.2} {
        # a landing pad alone: wide enough for the minimum area
        rect m3 [expr {$x - 0.3}] [expr {$y1 - 0.21}] [expr {$x + 0.3}] [expr {$y2 + 0.21}]
    } else {
        rect m3 [expr {$x - $m3_w/2}] [expr {$y1 - 0.2}] [expr {$x + $m3_w/2}] [expr {$y2 + 0.2}]
    }
}
proc m2_clash {net y x1 x2} {
    global m2_lines
    lassign [lsort -real [list $x1 $x2]] x1 x2
    foreach l $m2_lines {
        lassign $l n ly lx1 lx2
        if {$n ne $net && abs($ly - $y) < 0.54 && $lx1 < $x2 + 0.6 && $lx2 > $x1 - 0.6} { return $l }
    }
    return ""
}
proc m2_free {net y x1 x2} { return [expr {[m2_clash $net $y $x1 $x2] eq ""}] }
proc m2_line {net y x1 x2} {
    global m2_lines trk_w
    set other [m2_clash $net $y $x1 $x2]
    if {$other ne ""} { error "metal2 of $net at y=$y x=$x1..$x2 clashes with $other" }
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lappend m2_lines [list $net $y $x1 $x2]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - $trk_w/2}] [expr {$x2 + 0.2}] [expr {$y + $trk_w/2}]
}
proc m4_free {net y x1 x2} {
    global m4_lines
    lassign [lsort -real [list $x1 $x2]] x1 x2
    foreach l $m4_lines {
        lassign $l n ly lx1 lx2
        if {$n ne $net && abs($ly - $y) < 0.70 && $lx1 < $x2 + 0.7 && $lx2 > $x1 - 0.7} { return 0 }
    }
    return 1
}
proc m4_line {net y x1 x2} {
    global m4_lines
    if {![m4_free $net $y $x1 $x2]} { error "metal4 of $net at y=$y x=$x1..$x2 clashes" }
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lappend m4_lines [list $net $y $x1 $x2]
    rect m4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# PGA_GM
# pins from pga_gm's labels
load pga_gm
select top cell
set ipu [expr {round(1.0 / [cif scale out])}]
set gm_y1 [expr {double([lindex [box values] 1]) / $ipu}]
foreach net {gp gn vbp rs outp outn vdd vss} {
    findlabel $net
    lassign [lmap v [box values] { expr {double($v) / $ipu} }] x1 y1 x2 y2
    set gmpin($net) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
load $cell
getcell pga_gm child 0 0 parent 0 0
identify GM

# COUPLING CAPACITORS
# c1_units rows of two MIM units above pga_gm. The left column is mirrored, so
# the bottom-plate contact strips are on the outer edges and the top plates of
# both columns face a central channel. Down the left column the sides go P N N P
# (repeated, cut at the top row) and the right column holds the complement, so
# each side has one unit in every row and half its units in each column.
set ncap $c1_units(count)
if {$ncap < 2 || $ncap % 2} { error "the MIM block is drawn for an even number of units per side" }
set capcell [magic::gencell_makecell sky130::$C1(model) w $C1(w) l $C1(l) nx 1 ny 1]
load $capcell
select top cell
lassign [lmap v [box values] { expr {double($v) / $ipu} }] cx1 - cx2
load $cell
set cw [expr {double($C1(w))}]
set cl [expr {double($C1(l))}]
set chw [expr {($cx2 - $cx1) / 2.0}]                     ;# half width of a unit (metal3 and strip)
set chh [expr {$cl / 2.0 + $G(mim_bot)}]                 ;# half height of a unit's metal3
# edges from an unmirrored unit's origin
set capm_l [expr {$cx1 + $G(mim_bot)}]
set capm_r [expr {$capm_l + $cw}]
set plate_l [expr {$capm_l + $G(mim_top)}]
set plate_r [expr {$capm_r - $G(mim_top)}]
set plate_hh [expr {$cl / 2.0 - $G(mim_top)}]

set xcap(L) [expr {-($cap_chan / 2.0 + $chw)}]
set xcap(R) [expr {$cap_chan / 2.0 + $chw}]
set cap_y0 [expr {[lindex $gmpin(gp) 1] + $cap_clear}]
set cap_pitch [expr {2 * $chh + $cap_gap}]
for {set k 0} {$k < $ncap} {incr k} {
    set ycap($k) [expr {$cap_y0 + $chh + $k * $cap_pitch}]
}
set cap_top [expr {$ycap([expr {$ncap - 1}]) + $chh}]
# plate extents per column
set pl(L) [list [expr {$xcap(L) - $plate_r}] [expr {$xcap(L) - $plate_l}]]
set pl(R) [list [expr {$xcap(R) + $plate_l}] [expr {$xcap(R) + $plate_r}]]

set nP 0; set nN 0
for {set k 0} {$k < $ncap} {incr k} {
    set left [expr {($k % 4 == 0 || $k % 4 == 3) ? "P" : "N"}]
    set capside($k,L) $left
    set capside($k,R) [expr {$left eq "P" ? "N" : "P"}]
    foreach col {L R} {
        if {$col eq "L"} {
            getcell $capcell h child 0 0 parent [um $xcap(L)] [um $ycap($k)]
        } else {
            getcell $capcell child 0 0 parent [um $xcap(R)] [um $ycap($k)]
        }
        if {$capside($k,$col) eq "P"} { identify C1P_[incr nP] } else { identify C1N_[incr nN] }
    }
}
puts "MIM BLOCK: $ncap rows, pitch $cap_pitch, top $cap_top"

# TOP PLATES
# P: a metal4 line down the central channel, joined to every P plate (all of
# them border the channel). N: pairs of N plates in one column are bridged
# across their gap, and where an N plate in the right column and one in the
# left column meet a gap from either side, a metal5 hop over the P line joins
# metal4 tabs on the two plates. via4 may not sit on a plate's contact array,
# so it sits on the tabs.
set chan [lindex $pl(R) 0]                               ;# channel half width (plate to plate)
set pline 0.30                                           ;# P line half width
set ybot_plate [expr {$ycap(0) - $plate_hh}]
set ytop_plate [expr {$ycap([expr {$ncap - 1}]) + $plate_hh}]
rect m4 -$pline $ybot_plate $pline $ytop_plate
for {set k 0} {$k < $ncap} {incr k} {
    if {$capside($k,L) eq "P"} {
        rect m4 -$chan [expr {$ycap($k) - $plate_hh}] -$pline [expr {$ycap($k) + $plate_hh}]
    } else {
        rect m4 $pline [expr {$ycap($k) - $plate_hh}] $chan [expr {$ycap($k) + $plate_hh}]
    }
}
set tab_w 1.60                                           ;# tab width along the gap
set tab_h 1.38                                           ;# tab height into the gap (via4 and 0.2)
# metal4 tab with via4 on the plate of row K in the left (S = -1) or right
# (S = 1) column, into the gap above (UP = 1) or below (UP = -1)
proc hop_tab {k s up} {
    global ycap plate_hh chan tab_w tab_h
    set edge [expr {$ycap($k) + $up * $plate_hh}]
    set x1 [expr {$s * $chan}]
    set x2 [expr {$s * ($chan + $tab_w)}]
    rect m4 $x1 $edge $x2 [expr {$edge + $up * $tab_h}]
    set xv [expr {$s * ($chan + $tab_w / 2.0)}]
    set yv [expr {$edge + $up * ($tab_h - 0.59)}]
    via_stack $xv $yv m4 m5
    return [list $xv $yv]
}
for {set k 0} {$k < $ncap - 1} {incr k} {
    set k1 [expr {$k + 1}]
    set ylo [expr {$ycap($k) + $plate_hh}]
    set yhi [expr {$ycap($k1) - $plate_hh}]
    foreach col {L R} {
        if {$capside($k,$col) eq "N" && $capside($k1,$col) eq "N"} {
            lassign $pl($col) x1 x2
            rect m4 $x1 $ylo $x2 $yhi
        }
    }
    set hop {}
    if {$capside($k,R) eq "N" && $capside($k1,L) eq "N"} {
        set hop [list [hop_tab $k 1 1] [hop_tab $k1 -1 -1]]
    } elseif {$capside($k,L) eq "N" && $capside($k1,R) eq "N"} {
        set hop [list [hop_tab $k -1 1] [hop_tab $k1 1 -1]]
    }
    if {$hop ne ""} {
        lassign $hop va vb
        set ys [list [lindex $va 1] [lindex $vb 1]]
        rect m5 [expr {-$chan - $tab_w / 2.0 - 0.8}] [expr {[tcl::mathfunc::min {*}$ys] - 0.71}] \
            [expr {$chan + $tab_w / 2.0 + 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.71}]
    }
}

# gp and gn down to pga_gm: metal4 tabs from the bottom row's plates to via3
# in the channel above pga_gm, clear of the caps by capm.11
set ychan [expr {[lindex $gmpin(gp) 1] + 0.80}]
foreach net {gp gn} {
    lassign $gmpin($net) x y
    rect m4 [expr {$x - 0.2}] [expr {$ychan - 0.2}] [expr {$x + 0.2}] $ybot_plate
    via_stack $x $ychan m3 m4
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ychan + 0.2}]
}

# BOTTOM PLATES
# via2 beside each cap's contact strip (capm.8 keeps via2 0.1 off the cap),
# metal2 stubs to two metal3 lines on each outer side, and one metal2 join
# under the block for each input.
set xvia_rel [expr {$capm_r + 0.10 + 0.14 + 0.10}]
set xline(L,inner) [expr {$xcap(L) - $chw - 0.40 - 0.20}]
set xline(L,outer) [expr {$xline(L,inner) - 0.80}]
set xline(R,inner) [expr {-$xline(L,inner)}]
set xline(R,outer) [expr {-$xline(L,outer)}]
set lineof(inp) outer; set lineof(inn) inner
foreach col {L R} s {-1 1} {
    for {set k 0} {$k < $ncap} {incr k} {
        set net [expr {$capside($k,$col) eq "P" ? "inp" : "inn"}]
        set xv [expr {$xcap($col) + $s * $xvia_rel}]
        set xl $xline($col,$lineof($net))
        via_stack $xv $ycap($k) m2 m3
        via_stack $xl $ycap($k) m2 m3
        rect m2 $xv [expr {$ycap($k) - 0.2}] $xl [expr {$ycap($k) + 0.2}]
    }
}
set yjoin(inp) [expr {$ycap(0) + $chh + $cap_gap / 2.0}]
set yjoin(inn) [expr {$ycap([expr {$ncap - 1}]) - $chh - $cap_gap / 2.0}]
# two rows leave one gap, so the joins share it 0.6 apart
if {$ncap == 2} {
    set yjoin(inp) [expr {$yjoin(inp) - 0.30}]
    set yjoin(inn) [expr {$yjoin(inn) + 0.30}]
}
foreach net {inp inn} {
    foreach col {L R} {
        via_stack $xline($col,$lineof($net)) $yjoin($net) m2 m3
        rect m3 [expr {$xline($col,$lineof($net)) - 0.2}] [expr {$ycap(0) - 0.2}] \
            [expr {$xline($col,$lineof($net)) + 0.2}] [expr {$cap_top + 0.2}]
    }
    rect m2 $xline(L,$lineof($net)) [expr {$yjoin($net) - 0.2}] $xline(R,$lineof($net)) [expr {$yjoin($net) + 0.2}]
}
set capcol_right [expr {$xline(R,outer) + 0.2}]

# GATE BIAS STRINGS
# One row of res_xhigh_po units in its own ring, right of the MIM block with
# its top on the block's top: dummy, the P string from gp in to vbi, the N
# string from vbi out to gn, dummy. Each string snakes end to end.
proc res_unit {dev} {
    upvar #0 $dev P
    set w [expr {double($P(w))}]
    set gen [format "%s_%sp%s" $P(model) [expr {int($w)}] [format %02d [expr {round(($w - int($w)) * 100)}]]]
    set name [magic::gencell_makecell sky130::$gen w $w l $P(l) nx 1 m 1 guard 0 vias 1 full_metal 1]
    load $::cell
    return $name
}
set rbcell [res_unit RB]
set nrb $rb_units(count)
set rb_w [expr {double($RB(w))}]
set rb_hb [expr {double($RB(l)) / 2.0 + $G(res_ldelta)}]
set rb_pady [expr {$rb_hb + $G(res_end) / 2.0}]
set rb_pitch [expr {$rb_w + $rgap}]
set rb_padw [expr {$rb_w - 0.10}]
set rb_n [expr {2 * $nrb + 2}]
set rb_hw [expr {($rb_n - 1) / 2.0 * $rb_pitch + $rb_w / 2.0 + 1.0 + $ring_w}]
set rb_hh [expr {$rb_hb + $G(res_end) + 1.0 + $ring_w}]
set rb_xc [expr {$capcol_right + $col_gap + $rb_hw}]
set rb_yc [expr {$cap_top - $rb_hh}]
for {set i 0} {$i < $rb_n} {incr i} {
    set rbx($i) [expr {$rb_xc + ($i - ($rb_n - 1) / 2.0) * $rb_pitch}]
    getcell $rbcell child 0 0 parent [um $rbx($i)] [um $rb_yc]
    if {$i == 0 || $i == $rb_n - 1} {
        identify RB_dummy_[expr {$i == 0 ? 1 : 2}]
        rect m1 [expr {$rbx($i) - $rb_padw / 2}] [expr {$rb_yc - $rb_pady}] [expr {$rbx($i) + $rb_padw / 2}] [expr {$rb_yc + $rb_pady}]
        set s [expr {$i == 0 ? -1 : 1}]
        rect m1 $rbx($i) [expr {$rb_yc - 0.5}] [expr {$rb_xc + $s * ($rb_hw - 0.1)}] [expr {$rb_yc + 0.5}]
    } elseif {$i <= $nrb} {
        identify RBP_[expr {$nrb + 1 - $i}]
    } else {
        identify RBN_[expr {$i - $nrb}]
    }
}
guard_ring p [expr {$rb_xc - $rb_hw}] [expr {$rb_yc - $rb_hh}] [expr {$rb_xc + $rb_hw}] [expr {$rb_yc + $rb_hh}]
# links: unit k of a string (1 at vbi) meets unit k+1 at the bottom for odd k
proc rb_link {i j side} {
    global rbx rb_yc rb_pady
    set s [expr {$side eq "top" ? 1 : -1}]
    rect m1 $rbx($i) [expr {$rb_yc + $s * ($rb_pady - 0.5)}] $rbx($j) [expr {$rb_yc + $s * ($rb_pady + 0.5)}]
}
rb_link $nrb [expr {$nrb + 1}] top
for {set k 1} {$k < $nrb} {incr k} {
    set side [expr {$k % 2 ? "bottom" : "top"}]
    rb_link [expr {$nrb + 1 - $k}] [expr {$nrb - $k}] $side
    rb_link [expr {$nrb + $k}] [expr {$nrb + $k + 1}] $side
}
# vbi, gp and gn terminals
set rb_end [expr {$nrb % 2 ? -1 : 1}]
set rbpin(vbi) [list [expr {($rbx($nrb) + $rbx([expr {$nrb + 1}])) / 2}] [expr {$rb_yc + $rb_pady}]]
set rbpin(gp) [list $rbx(1) [expr {$rb_yc + $rb_end * $rb_pady}]]
set rbpin(gn) [list $rbx([expr {2 * $nrb}]) [expr {$rb_yc + $rb_end * $rb_pady}]]
foreach net {vbi gp gn} {
    lassign $rbpin($net) x y
    via_stack $x $y m1 m3
}
puts "RB ROW: $rb_n units, pitch $rb_pitch, ring [expr {2 * $rb_hw}] x [expr {2 * $rb_hh}]"

# gp and gn from the top row's plates over the block to the strings, each down
# to its terminal on metal3. The net on the left plate takes the upper metal4
# line, so its line passes over the other's tab.
set ktop [expr {$ncap - 1}]
set topnet(L) [expr {$capside($ktop,L) eq "P" ? "gp" : "gn"}]
set topnet(R) [expr {$capside($ktop,R) eq "P" ? "gp" : "gn"}]
set ytrk($topnet(R)) [expr {$cap_top + 0.60}]
set ytrk($topnet(L)) [expr {$cap_top + 1.40}]
foreach col {L R} s {-1 1} {
    set net $topnet($col)
    set xt [expr {$s * ($chan + 0.40)}]
    rect m4 [expr {$xt - 0.2}] $ytop_plate [expr {$xt + 0.2}] [expr {$ytrk($net) + 0.2}]
    lassign $rbpin($net) xr yr
    rect m4 [expr {$xt - 0.2}] [expr {$ytrk($net) - 0.2}] [expr {$xr + 0.2}] [expr {$ytrk($net) + 0.2}]
    via_stack $xr $ytrk($net) m3 m4
    m3_line $net $xr $yr $ytrk($net)
}

# LOAD ARRAY
# The units sit on a path that runs down the even columns and up the odd ones,
# so consecutive units are neighbours. With an odd column count the path read
# backwards is the array turned by 180 degrees. The first half of the path is
# one run of half the units of every P side, the spare dummies, one run of
# half the units of every N side, and the odd units of the odd-sized groups
# (P sides) next to the centre; the second half is its point reflection, where
# those odd units turn into the N sides. The P units so fill both ends of the
# array and the N units its middle, and few P and N units are neighbours.
set groups {fixed pair0 pair1 pair2 pair3}
set total 0
foreach g $groups { incr total [expr {2 * $load_units($g)}] }
set R $array_rows
if {$R % 2} { error "the load array needs an even number of rows" }
set C [expr {($total + $R - 1) / $R}]
if {$C % 2 == 0} { incr C }
set N [expr {$R * $C}]

proc path_cell {p} {
    global R
    set c [expr {$p / $R}]
    set k [expr {$p % $R}]
    return [list [expr {$c % 2 ? $R - 1 - $k : $k}] $c]
}

# odd groups, smallest first: the odd unit of the smallest sits nearest the centre
set odd {}
foreach g [lsort -command {apply {{a b} {
    global load_units
    expr {$load_units($a) - $load_units($b)}}}} $groups] {
    if {$load_units($g) % 2} { lappend odd $g }
}
set spares [expr {($N - $total) / 2}]
set seq {}
set prev p
foreach gs $seg_order {
    lassign $gs g s
    # the spares go where the P runs meet the N runs, to part the two sides
    if {$s ne $prev} {
        for {set i 0} {$i < $spares} {incr i} { lappend seq spare }
        set prev $s
    }
    for {set i 0} {$i < $load_units($g) / 2} {incr i} { lappend seq [list $g $s] }
}
foreach g [lreverse $odd] { lappend seq [list $g p] }
if {[llength $seq] != $N / 2} { error "array plan fills [llength $seq] of [expr {$N / 2}] places" }
set right {}
foreach item [lreverse $seq] {
    if {$item eq "spare"} { lappend right spare; continue }
    lassign $item g s
    lappend right [list $g $s]
}
# the odd units of the second half change side
for {set i 0} {$i < [llength $odd]} {incr i} {
    lassign [lindex $right $i] g s
    lset right $i [list $g n]
}
set seq [concat $seq $right]

# SEGMENTS AND CHAINS
# A segment is a run of one group side along the path; its pins are the free
# end of its first unit and of its last. Going down a column a unit is entered
# at its top, going up at its bottom.
proc unit_ends {p} {
    global R
    if {($p / $R) % 2} { return {bottom top} }
    return {top bottom}
}
set segs {}
set p 0
while {$p < $N} {
    set item [lindex $seq $p]
    set q $p
    while {$q + 1 < $N && [lindex $seq [expr {$q + 1}]] eq $item} { incr q }
    if {$item ne "spare"} { lappend segs [list $item $p $q] }
    set p [expr {$q + 1}]
}
# pin of a segment end: {row column end}
proc seg_pin {a b which} {
    if {$which eq "first"} {
        lassign [path_cell $a] r c
        return [list $r $c [lindex [unit_ends $a] 0]]
    }
    lassign [path_cell $b] r c
    return [list $r $c [lindex [unit_ends $b] 1]]
}
proc pin_dist {p1 p2} {
    global px py
    lassign $p1 r1 c1; lassign $p2 r2 c2
    return [expr {abs($c1 - $c2) * $px + abs($r1 - $r2) * $py}]
}
proc permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        set i [lsearch -exact $l $x]
        foreach rest [permutations [lreplace $l $i $i]] { lappend out [concat [list $x] $rest] }
    }
    return $out
}
set RU_w [expr {double($RU(w))}]
set px [expr {$RU_w + $rgap}]
set ru_hb [expr {double($RU(l)) / 2.0 + $G(res_ldelta)}]
set ru_pady [expr {$ru_hb + $G(res_end) / 2.0}]
set py [expr {2 * ($ru_hb + $G(res_end)) + $rgap}]

# Switch rows from the top, left switch first. Each switch sits under one half
# of the array, and the switch end of its pair's chains is kept on that half.
set swrows {{3 0} {2 1}}
foreach pair $swrows {
    lassign $pair i0 i1
    set sw_half($i0) -1
    set sw_half($i1) 1
}
# The fixed pair's runs border the spares, and the ct ends of both its chains
# are kept by the spares of the second half. The nodes there barely swing, so
# their P and N units may be neighbours, and the signal current through ct
# takes a short way from one chain to the other.
set ct_col [lindex [path_cell [expr {$N - 1 - [lsearch $seq spare]}]] 1]
# chains with the shortest jumpers, each inner end (ct or the switch side)
# counted by its distance from where it is kept
foreach g $groups {
    foreach s {p n} {
        set mine {}
        foreach sg $segs {
            if {[lindex $sg 0] eq [list $g $s]} { lappend mine [lrange $sg 1 2] }
        }
        set best {}
        set bestlen 1e9
        set m [llength $mine]
        foreach perm [permutations $mine] {
            for {set f 0} {$f < (1 << $m)} {incr f} {
                set ch {}
                set i 0
                foreach sg $perm {
                    lassign $sg a b
                    if {$f & (1 << $i)} { lappend ch [list $b $a] } else { lappend ch [list $a $b] }
                    incr i
                }
                set len 0.0
                for {set i 0} {$i < $m - 1} {incr i} {
                    lassign [lindex $ch $i] a1 b1
                    lassign [lindex $ch [expr {$i + 1}]] a2 b2
                    set len [expr {$len + [pin_dist [path_cell $b1] [path_cell $a2]]}]
                }
                set end [expr {$s eq "p" ? [lindex $ch end 1] : [lindex $ch 0 0]}]
                set c [lindex [path_cell $end] 1]
                if {$g eq "fixed"} {
                    set len [expr {$len + abs($c - $ct_col) * $px}]
                } else {
                    set off [expr {$sw_half([string range $g 4 end]) * ($c - ($C - 1) / 2.0)}]
                    set len [expr {$len + max(0.0, -$off) * $px}]
                }
                if {$len < $bestlen - 1e-9} { set bestlen $len; set best $ch }
            }
        }
        set chain($g,$s) $best
    }
}
# chain end nets
foreach g $groups {
    if {$g eq "fixed"} {
        set ends($g,p) {outp ct}; set ends($g,n) {ct outn}
    } else {
        set i [string range $g 4 end]
        set ends($g,p) [list outp ap$i]; set ends($g,n) [list an$i outn]
    }
}
# unit names, pins and jumpers
set pins {}
set njump 0
foreach g $groups {
    foreach s {p n} {
        set k 0
        set prev ""
        set chn $chain($g,$s)
        foreach sg $chn {
            lassign $sg a b
            set step [expr {$b >= $a ? 1 : -1}]
            for {set q $a} {$q != $b + $step} {incr q $step} {
                set unitname($q) LOAD_${g}_${s}_[incr k]
            }
            if {$step > 0} {
                set pin_in [seg_pin $a $b first]; set pin_out [seg_pin $a $b last]
            } else {
                set pin_in [seg_pin $b $a last]; set pin_out [seg_pin $b $a first]
            }
            if {$prev eq ""} {
                lappend pins [list [lindex $ends($g,$s) 0] $pin_in]
            } else {
                set jn j[incr njump]
                set jside($jn) $s
                lappend pins [list $jn $prev] [list $jn $pin_in]
            }
            set prev $pin_out
        }
        lappend pins [list [lindex $ends($g,$s) 1] $prev]
        if {$k != $load_units($g)} { error "chain $g $s has $k units, not $load_units($g)" }
    }
}
puts "ARRAY: $R rows x $C columns, $spares spare places each half, $njump jumpers, [llength $pins] pins"

# ARRAY DRAWING
# Columns 0 and C+1 are the row-end dummies; path column c is drawn at c+1.
set rucell [res_unit RU]
set ru_padw [expr {$RU_w - 0.10}]
set xr0 [expr {$capcol_right + $col_gap}]
set arr_margin [expr {$RU_w / 2.0 + 1.0 + $ring_w}]    ;# unit centre to the ring's outer edge
set arr_hh [expr {($R - 1) / 2.0 * $py + $ru_hb + $G(res_end) + 1.0 + $ring_w}]
set arr_top [expr {$rb_yc - $rb_hh - $row_gap}]
set arr_bot [expr {$arr_top - 2 * $arr_hh}]
set arr_left $xr0
set arr_right [expr {$xr0 + 2 * $arr_margin + ($C + 1) * $px}]
proc col_x {j} { global arr_left arr_margin px; return [expr {$arr_left + $arr_margin + $j * $px}] }
proc row_y {r} { global arr_top arr_hh R py; return [expr {$arr_top - $arr_hh + (($R - 1) / 2.0 - $r) * $py}] }
proc pad_y {r end} {
    global ru_pady
    return [expr {[row_y $r] + ($end eq "top" ? $ru_pady : -$ru_pady)}]
}
proc unit_m1 {x y} {
    global ru_padw ru_pady
    rect m1 [expr {$x - $ru_padw / 2}] [expr {$y - $ru_pady}] [expr {$x + $ru_padw / 2}] [expr {$y + $ru_pady}]
}
set ndummy 0
for {set r 0} {$r < $R} {incr r} {
    foreach j [list 0 [expr {$C + 1}]] {
        getcell $rucell child 0 0 parent [um [col_x $j]] [um [row_y $r]]
        identify LOAD_dummy_[incr ndummy]
        unit_m1 [col_x $j] [row_y $r]
    }
}
# units of the path: names, spares, links
array set spare_rows {}
for {set p 0} {$p < $N} {incr p} {
    lassign [path_cell $p] r c
    set x [col_x [expr {$c + 1}]]
    set y [row_y $r]
    getcell $rucell child 0 0 parent [um $x] [um $y]
    if {[lindex $seq $p] eq "spare"} {
        identify LOAD_dummy_[incr ndummy]
        unit_m1 $x $y
        lappend spare_rows($c) $r
    } else {
        identify $unitname($p)
    }
    if {$p + 1 < $N && [lindex $seq $p] ne "spare" && [lindex $seq $p] eq [lindex $seq [expr {$p + 1}]]} {
        lassign [path_cell [expr {$p + 1}]] r2 c2
        if {$c2 == $c} {
            # same column: bar across the row gap
            set ra [expr {min($r, $r2)}]
            rect m1 [expr {$x - $ru_padw / 2}] [pad_y $ra bottom] [expr {$x + $ru_padw / 2}] [pad_y [expr {$ra + 1}] top]
        } else {
            # next column: link along the edge row
            set yp [pad_y $r [expr {$r == 0 ? "top" : "bottom"}]]
            rect m1 $x [expr {$yp - 0.5}] [col_x [expr {$c2 + 1}]] [expr {$yp + 0.5}]
        }
    }
}
# row-end dummies to the ring
foreach j [list 0 [expr {$C + 1}]] xe [list [expr {$arr_left + 0.1}] [expr {$arr_right - 0.1}]] {
    for {set r 0} {$r < $R} {incr r} {
        rect m1 [col_x $j] [expr {[row_y $r] - 0.5}] $xe [expr {[row_y $r] + 0.5}]
    }
}
set arr_ring [guard_ring p $arr_left $arr_bot $arr_right $arr_top]
lassign $arr_ring al ab ar at
# spares: the run in each column joined on metal1, and a metal3 tie to the
# nearer bar of the ring
foreach c [array names spare_rows] {
    lassign [lsort -integer $spare_rows($c)] r1
    set r2 [lindex [lsort -integer $spare_rows($c)] end]
    if {$r2 - $r1 + 1 != [llength $spare_rows($c)]} { error "the spares of column $c are not one run" }
    set x [col_x [expr {$c + 1}]]
    rect m1 [expr {$x - $ru_padw / 2}] [pad_y $r2 bottom] [expr {$x + $ru_padw / 2}] [pad_y $r1 top]
    set xt [snapv [expr {$x - $px / 4.0}]]
    if {$r1 <= $R - 1 - $r2} {
        set y1 [pad_y $r1 top]; set y2 $at
    } else {
        set y1 [pad_y $r2 bottom]; set y2 $ab
    }
    via_stack $xt $y1 m1 m3
    via_stack $xt $y2 m1 m3
    m3_line vss $xt $y1 $y2
}
puts "ARRAY RING: [expr {$arr_right - $arr_left}] x [expr {2 * $arr_hh}]"

# MOS ROWS
# ring size of a row before drawing it
proc row_half {dev n {gap ""}} {
    global G fgap ring_clear ring_w
    upvar #0 $dev P
    if {$gap eq ""} { set gap $fgap }
    set l [expr {double($P(l))}]
    set pitch [expr {$l + 2 * $G(diffext) + $gap}]
    return [expr {($n - 1) / 2.0 * $pitch + $l / 2.0 + $G(diffext) + $ring_clear + $ring_w}]
}
proc row_hh {dev} { return [expr {[device_row_height $dev] / 2.0}] }
# ABBA pattern, n fingers each
proc abba {a b n} {
    set out {}
    for {set i 0} {$i < 2 * $n} {incr i} { lappend out [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}] }
    return $out
}
proc centroid_offset {pattern dev} {
    set idx [lsearch -all $pattern $dev]
    set sum 0.0
    foreach i $idx { set sum [expr {$sum + $i}] }
    return [expr {$sum / [llength $idx] - ([llength $pattern] - 1) / 2.0}]
}
array set role {
    M12P {outp vbp vdd} M12N {outn vbp vdd}
    M14P {outp vfb vss} M14N {outn vfb vss}
}

# SWITCHES
# Two rows of two switches under the array, each switch in its own n-well ring
# (the body, ct). Fingers alternate so that neighbouring strips share a net.
# The left switch of a row has its gate bus on top and its tracks high, the
# right one its gate below and its tracks low, so that either switch's buses
# may run on over the other. The S/D strips stay on li, as do those of M12 and
# M14, to cut the coupling across each gate: with every switch off, ap and an
# swing in opposite phase.
set ytop [expr {$arr_bot - $row_gap}]
set sw_right $xr0
foreach pair $swrows {
    set hh [row_hh SW[lindex $pair 0]]
    set yc [expr {$ytop - $hh}]
    set x $xr0
    foreach i $pair side {1 -1} {
        set nf [set SW${i}(nf)]
        set wf [expr {double([set SW${i}(w)]) / $nf}]
        if {$wf < 4.3} { error "SW$i: four track levels need fingers of 4.3 um or more" }
        set t1 [expr {$wf / 2.0 - 0.7}]
        set t2 [expr {$t1 - 1.2}]
        set rhalf [row_half SW$i $nf]
        set fingers {}
        for {set f 0} {$f < $nf} {incr f} {
            if {$f % 2} { lappend fingers [list SW$i an$i gb$i ap$i] } else { lappend fingers [list SW$i ap$i gb$i an$i] }
        }
        set tracks [list ap$i [expr {$side * $t1}] an$i [expr {$side * $t2}]]
        set sw($i) [device_row SW$i SW$i $yc $fingers [list gb$i [expr {$side > 0 ? "top" : "bottom"}]] \
            $tracks ct [expr {$x + $rhalf}] "" pads]
        dict set sw($i) yc $yc
        dict set sw($i) tracks $tracks
        dict set sw($i) gate [expr {$yc + $side * [dict get $sw($i) gy]}]
        set x [expr {$x + 2 * $rhalf + $well_gap}]
    }
    set sw_right [expr {max($sw_right, $x - $well_gap)}]
    set ytop [expr {$yc - $hh - $well_gap}]
}

# OUTPUT ROWS
# M12 (pMOS, vdd ring) and M14 (nMOS, vss ring) side by side; the outp and outn
# tracks are at the same height in both rows and run on as one line.
set pat12 [abba M12P M12N $M12(nf)]
set pat14 [abba M14P M14N $M14(nf)]
foreach pat [list $pat12 $pat14] {
    foreach d [lsort -unique $pat] {
        puts [format "PATTERN %s: offset of %s %.2f fingers" [join $pat " "] $d [centroid_offset $pat $d]]
    }
}
foreach dev {M12 M14} {
    if {double([set ${dev}(w)]) / [set ${dev}(nf)] < 3.0} { error "$dev: three track levels need fingers of 3 um or more" }
}
set hh [expr {max([row_hh M12], [row_hh M14])}]
set ymc [expr {$ytop - $hh}]
set half12 [row_half M12 [expr {[llength $pat12] + 2}]]
set half14 [row_half M14 [expr {[llength $pat14] + 2}]]
set m12 [device_row M12 M12 $ymc [pattern_row $pat12 vdd] {vbp top} {outp 1.2 outn 0.0 vdd -1.2} vdd \
    [expr {$xr0 + $half12}] "" pads]
set m14 [device_row M14 M14 $ymc [pattern_row $pat14 vss] {vfb bottom} {outp 1.2 outn 0.0 vss -1.2} vss \
    [expr {$xr0 + 2 * $half12 + $row_gap + $half14}] "" pads]
set mrow_right [expr {$xr0 + 2 * $half12 + $row_gap + 2 * $half14}]

# INVERTERS
# Right of the gate bias strings: the pMOS row over the nMOS row, one finger
# each per inverter, at the pitch of the array columns so that each input and
# output runs on a metal3 slot. Inputs leave upwards, outputs down.
set invs {{b0 gb0} {b1 gb1} {b2 gb2} {b3 gb3} {rs rsb} {rsb rsi}}
set ninv [llength $invs]
set inv_gap [expr {$px - double($INVP(l)) - 2 * $G(diffext)}]
set inv_sx [expr {double($INVP(l)) / 2.0 + $G(diffcont)}]
set hp [row_hh INVP]
set hn [row_hh INVN]
# source track and drain via offsets
foreach dev {INVP INVN} {
    set inv_t($dev) [expr {min(0.5, double([set ${dev}(w)]) / [set ${dev}(nf)] / 2.0 - 0.23)}]
    if {$inv_t($dev) < 0.27} { error "$dev: the source track and the drain vias need fingers of 1 um or more" }
}
set half_inv [row_half INVP $ninv $inv_gap]
# first finger: its output strip on the right-hand slot of an array column
set x_first [expr {$rb_xc + $rb_hw + $row_gap + $half_inv - ($ninv - 1) / 2.0 * $px}]
set j0 [expr {int(ceil(($x_first + $inv_sx - $px / 4.0 - [col_x 0]) / $px))}]
set inv_xc [expr {[col_x $j0] + $px / 4.0 - $inv_sx + ($ninv - 1) / 2.0 * $px}]
set fp {}; set fn {}
set i 0
foreach inv $invs {
    lassign $inv in out
    lappend fp [list MP$i vdd $in $out]
    lappend fn [list MN$i vss $in $out]
    incr i
}
set ypc [expr {$cap_top - $hp}]
set ync [expr {$ypc - $hp - $row_gap - $hn}]
set invp [device_row INVP INVP $ypc $fp [concat {*}[lmap inv $invs {list [lindex $inv 0] bottom}]] \
    [list vdd $inv_t(INVP)] vdd $inv_xc $inv_gap]
set invn [device_row INVN INVN $ync $fn [concat {*}[lmap inv $invs {list [lindex $inv 0] top}]] \
    [list vss -$inv_t(INVN)] vss $inv_xc $inv_gap]
puts "RIGHT COLUMN: x $xr0 .. [expr {max($arr_right, $sw_right, $mrow_right)}], bottom [expr {$ymc - $hh}]"

# ROUTING
# Vertical metal3 runs on slots a quarter column either side of each array
# column, over the array and the rows below it. The slots are snapped to the
# grid, because a via centred off the grid is rounded to less than its full
# size and Magic then writes no cut for it.
set slots {}
for {set j 0} {$j <= $C + 1} {incr j} {
    lappend slots [snapv [expr {[col_x $j] - $px / 4.0}]] [snapv [expr {[col_x $j] + $px / 4.0}]]
}
proc find_slot {net xpref y1 y2 {xmin -1e9} {xmax 1e9}} {
    global slots
    set best ""
    foreach x $slots {
        if {$x < $xmin || $x > $xmax || ![m3_free $net $x $y1 $y2]} { continue }
        if {$best eq "" || abs($x - $xpref) < abs($best - $xpref)} { set best $x }
    }
    if {$best eq ""} { error "no free metal3 slot for $net near x=$xpref, y=$y1..$y2" }
    return $best
}
# metal3 landings on row tracks
array set land {}
proc land_on {net x y} {
    global land
    via_stack $x $y m2 m3
    lappend land($net) [list $x $y]
}

# destinations below the array
foreach k {0 1} {
    set ct_y($k) [lindex [dict get $sw([lindex $swrows $k 0]) ring] 3]
}
foreach i [array names sw] {
    dict for {net off} [dict get $sw($i) tracks] { set dest($net) [expr {[dict get $sw($i) yc] + $off}] }
    set dest(gb$i) [dict get $sw($i) gate]
}
set dest(outp) [expr {$ymc + 1.2}]
set dest(outn) $ymc
set dest(ct) $ct_y(0)
set ybc(vss) [lindex $gmpin(vss) 1]
# rsi runs between outp and outn, which swing in opposite phase
set ybc(outp) [expr {$gm_y1 - 0.60}]
set ybc(rsi) [expr {$ybc(outp) - 0.80}]
set ybc(outn) [expr {$ybc(rsi) - 0.80}]
set dest(rsi) $ybc(rsi)
set cell_bot [expr {$ybc(outn) - 0.40}]
set cell_top [expr {$cap_top + 2.00}]

# INVERTER WIRING
# outputs drop from both drains on their slot; inputs rise from both gates on
# the slot to the left to the top edge; rsb joins the last inverter's gate
set inv_xs [dict get $invp xs]
set gyp [expr {$ypc - [dict get $invp gy]}]
set gyn [expr {$ync + [dict get $invn gy]}]
set ydp [expr {$ypc - $inv_t(INVP)}]
set ydn [expr {$ync + $inv_t(INVN)}]
# The outputs cross the load array on metal5, clear of the array's own metal3
# and metal4. Below the nMOS row each output steps on metal4 to its metal5
# line, and the lines are spread to metal5's pitch.
set outs {}
foreach inv $invs {
    if {[lindex $inv 1] ne "rsb"} { lappend outs [lindex $inv 1] }
}
set x5c [expr {([lindex $inv_xs 0] + [lindex $inv_xs end]) / 2.0 + $inv_sx}]
set drop [dict create]
set k 0
foreach out $outs {
    dict set drop $out [list [snapv [expr {$x5c + ($k - ([llength $outs] - 1) / 2.0) * 3.2}]] \
        [snapv [expr {$ync - $hn - 0.8 - 1.3 * $k}]]]
    incr k
}
set i 0
foreach inv $invs {
    lassign $inv in out
    set xi [lindex $inv_xs $i]
    set xd [expr {$xi + $inv_sx}]
    set xg [expr {$xd - $px / 2.0}]
    via_stack $xd $ydp m1 m3
    via_stack $xd $ydn m1 m3
    if {$out eq "rsb"} {
        m3_line $out $xd $ydp $ydn
        set rsb_x $xd
    } else {
        lassign [dict get $drop $out] x5 yj
        m3_line $out $xd $ydp $yj
        via_stack $xd $yj m3 m4
        m4_line $out $yj $xd $x5
        via_stack $x5 $yj m4 m5
        rect m5 [expr {$x5 - 0.8}] $dest($out) [expr {$x5 + 0.8}] $yj
        via_stack $x5 $dest($out) m2 m5
        m3_line $out $x5 $dest($out) $dest($out)
        if {$out ne "rsi"} { lappend land($out) [list $x5 $dest($out)] }
    }
    foreach y [list $gyp $gyn] {
        m2_line $in $y $xi $xg
        via_stack $xg $y m2 m3
    }
    if {$in eq "rsb"} {
        m3_line $in $xg $gyn $ydp
        via_stack $xg $ydp m2 m3
        m2_line rsb $ydp $rsb_x $xg
    } else {
        m3_line $in $xg $gyn $cell_top
        set port_at($in) [list $xg $cell_top m3]
    }
    incr i
}
# source tracks to the rings
foreach row [list $invp $invn] net {vdd vss} y [list [expr {$ypc + $inv_t(INVP)}] [expr {$ync - $inv_t(INVN)}]] {
    lassign [dict get $row ring] rl rb rr rt
    m2_line $net $y $rl [expr {[lindex $inv_xs 0] - $inv_sx}]
    via_stack $rl $y m1 m2
}

# ARRAY PINS
# A pin is the free end pad of a segment. Each gets a via1 on one of four
# metal2 levels over its pad row and a short piece to a metal3 slot of its own
# column. A P node and an N node swing in opposite phase, so a net is kept off
# the units of the other side: its metal3 runs take the slots with the fewest
# such units under them, and runs across columns go on metal4, well above the
# unit pads.
set levels {-0.81 -0.27 0.27 0.81}
proc pin_xy {pin} {
    lassign $pin r c end
    return [list [col_x [expr {$c + 1}]] [pad_y $r $end]]
}

# side of every unit by drawing column and row
array set side_at {}
for {set p 0} {$p < $N} {incr p} {
    lassign [path_cell $p] r c
    set side_at($r,[expr {$c + 1}]) [expr {[lindex $seq $p] eq "spare" ? "" : [lindex $seq $p 1]}]
}
# units of the other side under a metal3 run, each counted by the share of
# its length that the run covers, and metal3 of the other side in the next
# slots, whose coupling over a unit's length counts twice a unit's
proc slot_cost {side x y1 y2} {
    global side_at R py rgap px m3_side
    if {$side eq ""} { return 0.0 }
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set j [expr {round(($x - [col_x 0]) / $px)}]
    set h [expr {($py - $rgap) / 2.0}]
    set cost 0.0
    for {set r 0} {$r < $R} {incr r} {
        if {![info exists side_at($r,$j)] || $side_at($r,$j) in [list "" $side]} { continue }
        set yc [row_y $r]
        set cover [expr {min($y2, $yc + $h) - max($y1, $yc - $h)}]
        if {$cover > 0} { set cost [expr {$cost + $cover / (2 * $h)}] }
    }
    foreach l $m3_side([expr {$side eq "p" ? "n" : "p"}]) {
        lassign $l lx ly1 ly2
        if {abs($lx - $x) > 1.0} { continue }
        set cover [expr {min($y2, $ly2) - max($y1, $ly1)}]
        if {$cover > 0} { set cost [expr {$cost + 2.0 * $cover / (2 * $h)}] }
    }
    return $cost
}
# slots for the metal2 piece from a pin: the two over its own column, then the
# nearest of each neighbour, whose pad the piece crosses
proc stub_slots {pin} {
    global px side_at
    lassign $pin r c
    lassign [pin_xy $pin] xp
    set out [list [list [snapv [expr {$xp - $px / 4.0}]] 0.0] [list [snapv [expr {$xp + $px / 4.0}]] 0.0]]
    foreach s {-1 1} {
        set j [expr {$c + 1 + $s}]
        set cost 2.0
        if {[info exists side_at($r,$j)] && $side_at($r,$j) ni [list "" $side_at($r,[expr {$c + 1}])]} {
            set cost 5.0
        }
        lappend out [list [snapv [expr {$xp + $s * 0.75 * $px}]] $cost]
    }
    return $out
}

# heights for a metal4 run near Y: steps from Y and the middles of the unit
# bodies, where a run crosses no pad
proc m4_heights {y} {
    global R
    set out {}
    foreach k {0 1 -1 2 -2 3 -3 4 -4} { lappend out [expr {$y + 0.8 * $k}] }
    for {set r 0} {$r < $R} {incr r} {
        foreach d {0 -0.8 0.8} {
            set yb [expr {[row_y $r] + $d}]
            if {abs($yb - $y) < 4.0} { lappend out $yb }
        }
    }
    return $out
}
# pads of the other side under a metal4 run, and metal4 of the other side
# alongside it
proc m4_cost {side y x1 x2} {
    global side_at R C px py rgap G m4_lines
    if {$side eq ""} { return 0.0 }
    lassign [lsort -real [list $x1 $x2]] x1 x2
    set cost 0.0
    for {set j 0} {$j <= $C + 1} {incr j} {
        if {[col_x $j] < $x1 - 0.7 || [col_x $j] > $x2 + 0.7} { continue }
        for {set r 0} {$r < $R} {incr r} {
            if {![info exists side_at($r,$j)] || $side_at($r,$j) in [list "" $side]} { continue }
            foreach end {top bottom} {
                if {abs($y - [pad_y $r $end]) < $G(res_end) / 2.0 + 0.2} { set cost [expr {$cost + 1.5}] }
            }
        }
    }
    foreach l $m4_lines {
        lassign $l n ly lx1 lx2
        if {abs($ly - $y) > 1.5 || [net_side $n] in [list "" $side]} { continue }
        set cover [expr {min($x2, $lx2) - max($x1, $lx1)}]
        if {$cover > 0} { set cost [expr {$cost + 2.0 * $cover / ($py - $rgap)}] }
    }
    return $cost
}
# a route from a pin at XP: metal2 at level Y to slot XS, metal3 to YH,
# metal4 along YH to slot X (where X is not XS), and metal3 on to Y2
proc draw_route {net xp y xs yh x y2} {
    via_stack $xp $y m1 m2
    m2_line $net $y $xp $xs
    via_stack $xs $y m2 m3
    m3_line $net $xs $y $yh
    if {abs($x - $xs) > 1e-6} {
        via_stack $xs $yh m3 m4
        m4_line $net $yh $xs $x
        via_stack $x $yh m3 m4
    }
    m3_line $net $x $yh $y2
}
proc route_ok {net xp y xs yh x y2} {
    if {![m2_free $net $y $xp $xs] || ![m3_free $net $xs $y $yh] || ![m3_free $net $x $yh $y2]} { return 0 }
    return [expr {abs($x - $xs) < 1e-6 || [m4_free $net $yh $xs $x]}]
}

# OUTER PINS
# from the pin's slot down, or along metal4 to a better slot first. A route
# costs 10 for each unit of the other side that its metal3 crosses, and a
# little for its length, its metal4 and a piece over a neighbouring pad.
proc route_pin {net pin ydest} {
    global levels slots px
    lassign [pin_xy $pin] xp yp
    set side [net_side $net]
    set best ""
    foreach off $levels {
        set y [expr {$yp + $off}]
        foreach stub [stub_slots $pin] {
            lassign $stub xs cs
            foreach yh [m4_heights $y] {
                set c1 [expr {$cs + 10 * [slot_cost $side $xs $y $yh] + 0.01 * abs($yh - $y)}]
                foreach x $slots {
                    set cost [expr {$c1 + 10 * [slot_cost $side $x $yh $ydest]}]
                    if {abs($x - $xs) > 1e-6} {
                        set cost [expr {$cost + 0.5 + 0.1 * abs($x - $xs) / $px}]
                        if {$best ne "" && $cost >= [lindex $best 0] - 1e-9} { continue }
                        set cost [expr {$cost + [m4_cost $side $yh $xs $x]}]
                    } elseif {abs($yh - $y) > 1e-6} { continue }
                    if {$best ne "" && $cost >= [lindex $best 0] - 1e-9} { continue }
                    if {![route_ok $net $xp $y $xs $yh $x $ydest]} { continue }
                    set best [list $cost $xp $y $xs $yh $x]
                }
            }
        }
    }
    if {$best eq ""} { error "array pin of $net at $pin has no route" }
    draw_route $net {*}[lrange $best 1 end] $ydest
    return [lindex $best end]
}

# JUMPERS
# from one pin's slot along metal4 to a slot of the other pin's column, and on
# metal3 to the other pin's level
proc route_jumper {net pa pb} {
    global levels px
    set side [net_side $net]
    set best ""
    foreach {p1 p2} [list $pa $pb $pb $pa] {
        lassign [pin_xy $p1] xa ya
        lassign [pin_xy $p2] xb yb
        foreach oa $levels {
            set y1 [expr {$ya + $oa}]
            foreach stub_a [stub_slots $p1] {
                lassign $stub_a sa ca
                if {![m2_free $net $y1 $xa $sa]} { continue }
                foreach yh [m4_heights $y1] {
                    set c1 [expr {$ca + 10 * [slot_cost $side $sa $y1 $yh] + 0.01 * abs($yh - $y1)}]
                    foreach ob $levels {
                        set y2 [expr {$yb + $ob}]
                        foreach stub_b [stub_slots $p2] {
                            lassign $stub_b sb cb
                            if {abs($sa - $sb) < 1e-6 && abs($yh - $y1) > 1e-6} { continue }
                            set cost [expr {$c1 + $cb + 10 * [slot_cost $side $sb $yh $y2] + 0.1 * abs($sb - $sa) / $px
                                + 0.01 * abs($y2 - $yh)}]
                            if {$best ne "" && $cost >= [lindex $best 0] - 1e-9} { continue }
                            set cost [expr {$cost + [m4_cost $side $yh $sa $sb]}]
                            if {$best ne "" && $cost >= [lindex $best 0] - 1e-9} { continue }
                            if {![m2_free $net $y2 $xb $sb] || ![route_ok $net $xa $y1 $sa $yh $sb $y2]} { continue }
                            set best [list $cost $xa $y1 $sa $yh $sb $y2 $xb]
                        }
                    }
                }
            }
        }
    }
    if {$best eq ""} { error "jumper $net from $pa to $pb has no route" }
    lassign $best cost xa y1 sa yh sb y2 xb
    via_stack $sb $y2 m2 m3
    draw_route $net $xa $y1 $sa $yh $sb $y2
    m2_line $net $y2 $sb $xb
    via_stack $xb $y2 m1 m2
}
set outer {}
set jumps {}
foreach pn $pins {
    lassign $pn net pin
    if {[string match j* $net]} { dict lappend jumps $net $pin } else { lappend outer $pn }
}
# outer pins from the top row down, so that long drops take their slots first
foreach pn [lsort -command {apply {{a b} {
    expr {[lindex $a 1 0] - [lindex $b 1 0]}}}} $outer] {
    lassign $pn net pin
    set x [route_pin $net $pin $dest($net)]
    land_on $net $x $dest($net)
}
dict for {net pp} $jumps {
    route_jumper $net [lindex $pp 0] [lindex $pp 1]
}
puts "ARRAY ROUTED: [llength $outer] outer pins, [dict size $jumps] jumpers"

# CONTROL AND OUTPUT WIRING
# ct: a metal2 line over the top bar of each switch row's rings, via1 onto
# every ring, the two lines joined by a metal3 drop that runs on to the port;
# each line reaches every landing of the array's ct pins at its height
set x_ct [find_slot ct $xr0 $ct_y(0) $cell_bot]
lappend land(ct) [list $x_ct $ct_y(0)] [list $x_ct $ct_y(1)]
foreach k {0 1} {
    set ids [lindex $swrows $k]
    set x1 [lindex [dict get $sw([lindex $ids 0]) ring] 0]
    set x2 [lindex [dict get $sw([lindex $ids 1]) ring] 2]
    foreach l $land(ct) {
        lassign $l lx ly
        if {abs($ly - $ct_y($k)) < 1e-3} { set x1 [expr {min($x1, $lx)}]; set x2 [expr {max($x2, $lx)}] }
    }
    m2_line ct $ct_y($k) $x1 $x2
    foreach i $ids {
        lassign [dict get $sw($i) ring] rl rb rr rt
        for {set x $rl} {$x <= $rr + 1e-6} {set x [expr {$x + ($rr - $rl) / 4.0}]} {
            via_stack $x $rt m1 m2
        }
    }
}
via_stack $x_ct $ct_y(0) m2 m3
via_stack $x_ct $ct_y(1) m2 m3
m3_line ct $x_ct $ct_y(0) $cell_bot
set port_at(ct) [list $x_ct $cell_bot m3]

# vbp from pga_gm's top over to the gap beside the MIM block, down to M12's gate bus
set x_vdd [expr {$capcol_right + 0.60}]
set x_vbp [expr {$x_vdd + 0.80}]
lassign $gmpin(vbp) xg yg
rect m3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$ychan + 0.2}]
via_stack $xg $ychan m2 m3
m2_line vbp $ychan $xg $x_vbp
via_stack $x_vbp $ychan m2 m3
# a tall MIM block lifts M12's gate bus above the channel
set y_m12g [expr {$ymc + [dict get $m12 gy]}]
m3_line vbp $x_vbp [expr {max($ychan, $y_m12g)}] $cell_bot
land_on vbp $x_vbp $y_m12g
set port_at(vbp) [list $x_vbp $cell_bot m3]

# vfb up from the bottom edge to M14's gate bus
lassign [dict get $m14 ring] rl rb rr rt
set y [expr {$ymc - [dict get $m14 gy]}]
set x [find_slot vfb [expr {($rl + $rr) / 2.0}] $y $cell_bot $rl $rr]
m3_line vfb $x $y $cell_bot
land_on vfb $x $y
set port_at(vfb) [list $x $cell_bot m3]

# BOTTOM CHANNEL
# rsi, outp and outn on metal2 under pga_gm and the output rows, from pga_gm's
# pins to metal3 in the right-hand column
foreach net {rs outp outn} bnet {rsi outp outn} {
    lassign $gmpin($net) x y
    m3_line $bnet $x $y $ybc($bnet)
    via_stack $x $ybc($bnet) m2 m3
}
m2_line rsi $ybc(rsi) [lindex $gmpin(rs) 0] [lindex [dict get $drop rsi] 0]
foreach net {outp outn} {
    set x [find_slot $net $xr0 $cell_bot $dest($net) $xr0 $mrow_right]
    m3_line $net $x $cell_bot $dest($net)
    land_on $net $x $dest($net)
    via_stack $x $ybc($net) m2 m3
    m2_line $net $ybc($net) [lindex $gmpin($net) 0] $x
    set port_at($net) [list $x $cell_bot m3]
}

# DEVICE ROW TRACKS
# each track piece of a row, stretched over the metal3 landings at its height
foreach net [array names seg] {
    foreach s $seg($net) {
        lassign $s y x1 x2
        if {[info exists land($net)]} {
            foreach l $land($net) {
                lassign $l lx ly
                if {abs($ly - $y) < 1e-3} { set x1 [expr {min($x1, $lx)}]; set x2 [expr {max($x2, $lx)}] }
            }
        }
        m2_line $net $y $x1 $x2
    }
}

# SUPPLIES
# vdd: pga_gm's top ring, down the gap beside the MIM block to M12's ring and
# the bottom edge, and up to a metal2 line over the inverters' pMOS ring
lassign $gmpin(vdd) xv yv
via_stack [expr {$xv + 1.0}] $yv m1 m2
m2_line vdd $yv [expr {$xv + 1.0}] $x_vdd
via_stack $x_vdd $yv m2 m3
lassign [dict get $invp ring] rl rb rr rt
m3_line vdd $x_vdd $rt $cell_bot
via_stack $x_vdd $rt m2 m3
m2_line vdd $rt $x_vdd $rr
foreach x [list $rl [expr {($rl + $rr) / 2.0}] $rr] { via_stack $x $rt m1 m2 }
lassign [dict get $m12 ring] rl rb rr rt
set y [expr {$ymc - 2.4}]
via_stack $x_vdd $y m2 m3
m2_line vdd $y $x_vdd $rl
via_stack $rl $y m1 m2
set port_at(vdd) [list $x_vdd $cell_bot m3]

# vss: pga_gm's bottom ring along the bottom channel to M14's ring, up from
# there to the array's ring, and from the array's ring to the gate bias ring
# and the inverters' nMOS ring
lassign $gmpin(vss) xs ys
lassign [dict get $m14 ring] rl rb rr rt
set x [find_slot vss [expr {($rl + $rr) / 2.0}] $ys $cell_bot $rl $rr]
via_stack [expr {$xs + 1.0}] $ys m1 m2
m2_line vss $ys [expr {$xs + 1.0}] $x
via_stack $x $ys m2 m3
via_stack $x $rb m1 m3
m3_line vss $x $rb $cell_bot
set port_at(vss) [list $x $cell_bot m3]
set x [find_slot vss [expr {($rl + $rr) / 2.0}] $rt $ab $rl $rr]
via_stack $x $rt m1 m3
via_stack $x $ab m1 m3
m3_line vss $x $rt $ab
foreach ring [list [list [expr {$rb_xc - $rb_hw + $ring_w / 2}] [expr {$rb_yc - $rb_hh + $ring_w / 2}] \
        [expr {$rb_xc + $rb_hw - $ring_w / 2}]] [dict get $invn ring]] {
    lassign $ring rl rb rr
    set x [find_slot vss [expr {($rl + $rr) / 2.0}] $at $rb $rl $rr]
    via_stack $x $rb m1 m3
    via_stack $x $at m1 m3
    m3_line vss $x $at $rb
}

# PORTS
foreach net {inp inn} {
    set port_at($net) [list $xline(L,$lineof($net)) $cap_top m3]
}
lassign $rbpin(vbi) x y
m3_line vbi $x $y $cell_top
set port_at(vbi) [list $x $cell_top m3]
set pidx 1
foreach net {inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vdd vss} {
    lassign $port_at($net) x y layer
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make $pidx
    incr pidx
}
# inner nets that a bench probes by name
foreach net {gp gn} {
    set x [expr {[lindex $rbpin($net) 0] - 1.0}]
    box values [um [expr {$x - 0.2}]] [um [expr {$ytrk($net) - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ytrk($net) + 0.2}]]
    label $net c m4
}

# WRITE
write_cell $cell $gds_out
