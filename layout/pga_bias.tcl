# PARAMETERS
source build/pga_bias/params.tcl

set cell pga_bias
set gds_out build/gds/pga_bias.gds

source layout/draw.tcl

# MIM generator (cap_mim_m3_1_draw): metal3 surrounds the cap by 0.2 on three
# sides and carries the bottom-plate contact strip on the fourth; the top plate
# is inset by 0.195.
set G(mim_bot) 0.20
set G(mim_top) 0.195
set G(capm_clear) 1.34    ;# capm.11: unrelated metal3 to a cap

# Layout choices (not device sizes)
set well_gap   2.00   ;# between the rings of two n-wells (nwell.2a plus the 0.3 well margins)
set cap_gap    1.20   ;# metal3 gap between the two MIM caps
set cap_inset  0.80   ;# the caps' metal3 inside the divider block's outer edge
set piece_max  23.0   ;# longest resistor piece in the bottom band
set rc_max     3.5    ;# longest piece of the vcm_ref string
set lvl        0.45   ;# metal2 levels over a resistor pad, either side of its centre

# START
drc off
snap internal
cellname create $cell
load $cell

# REGISTRIES
# Metal2 and metal3 lines of every net; a clash with another net stops the
# generator. Metal3 also keeps capm.11 clear of the MIM caps, except where the
# net is the cap's own bottom plate.
set m2_lines {}
set m3_lines {}
set keepout {}
proc m2_free {net y x1 x2} {
    global m2_lines why
    lassign [lsort -real [list $x1 $x2]] x1 x2
    foreach l $m2_lines {
        lassign $l n ly lx1 lx2
        if {$n ne $net && abs($ly - $y) < 0.54 && $lx1 < $x2 + 0.6 && $lx2 > $x1 - 0.6} { set why $l; return 0 }
    }
    return 1
}
proc m2_line {net y x1 x2} {
    global m2_lines trk_w why
    if {![m2_free $net $y $x1 $x2]} { error "metal2 of $net at y=$y x=$x1..$x2 clashes with $why" }
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lappend m2_lines [list $net $y $x1 $x2]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - $trk_w/2}] [expr {$x2 + 0.2}] [expr {$y + $trk_w/2}]
}
proc m3_free {net x y1 y2} {
    global m3_lines keepout why
    lassign [lsort -real [list $y1 $y2]] y1 y2
    foreach l $m3_lines {
        lassign $l n lx ly1 ly2
        if {$n ne $net && abs($lx - $x) < 0.80 && $ly1 < $y2 + 0.8 && $ly2 > $y1 - 0.8} { set why $l; return 0 }
    }
    foreach k $keepout {
        lassign $k n kx1 ky1 kx2 ky2
        if {$n ne $net && $x + 0.2 > $kx1 && $x - 0.2 < $kx2 && $y2 + 0.2 > $ky1 && $y1 - 0.2 < $ky2} { set why $k; return 0 }
    }
    return 1
}
proc m3_line {net x y1 y2} {
    global m3_lines m3_w why
    if {![m3_free $net $x $y1 $y2]} { error "metal3 of $net at x=$x y=$y1..$y2 clashes with $why" }
    lassign [lsort -real [list $y1 $y2]] y1 y2
    lappend m3_lines [list $net $x $y1 $y2]
    rect m3 [expr {$x - $m3_w/2}] [expr {$y1 - 0.2}] [expr {$x + $m3_w/2}] [expr {$y2 + 0.2}]
}
# metal3 landings on row tracks and gate buses, which stretch the tracks
array set land {}
proc land_on {net x y} {
    global land
    via_stack $x $y m2 m3
    lappend land($net) [list $x $y]
}
# the free x nearest to XPREF for a metal3 line of NET, in steps of 0.05
# between X1 and X2
proc free_x {net xpref y1 y2 x1 x2} {
    for {set k 0} {$k < 400} {incr k} {
        foreach x [list [expr {$xpref + 0.05 * $k}] [expr {$xpref - 0.05 * $k}]] {
            set x [snapv $x]
            if {$x >= $x1 && $x <= $x2 && [m3_free $net $x $y1 $y2]} { return $x }
        }
    }
    error "no free metal3 for $net near x=$xpref"
}
# a metal3 line from a landing at Y1 to a landing at Y2
proc drop {net x y1 y2} {
    land_on $net $x $y1
    land_on $net $x $y2
    m3_line $net $x $y1 $y2
}
# via from a ring's metal1 up to metal3
proc ring_tap {net x y} {
    global m2_lines
    via_stack $x $y m1 m3
    lappend m2_lines [list $net $y $x $x]
}

# CENTROID PATTERNS
# Fingers of several devices in one row with every device's centroid on the
# row centre. With at most one odd count the row is a half and its mirror,
# the odd device in the middle; each half spreads every device evenly. With
# more odd counts every arrangement within half a finger of the centre is
# searched: the exact ones first, then the fewest neighbouring fingers of one
# device. Where no arrangement is exact, the offsets are printed.
proc spread_half {counts size} {
    set slots {}
    foreach {dev c} $counts {
        for {set j 0} {$j < $c} {incr j} { lappend slots [list [expr {($j + 0.5) * $size / $c}] $dev] }
    }
    return [lmap s [lsort -real -index 0 $slots] { lindex $s 1 }]
}
proc centroid_pattern {counts} {
    set total 0
    set odd {}
    foreach {dev c} $counts {
        incr total $c
        if {$c % 2} { lappend odd $dev }
    }
    if {[llength $odd] <= 1} {
        set half [spread_half [concat {*}[lmap {dev c} $counts { list $dev [expr {$c / 2}] }]] [expr {$total / 2}]]
        set pattern [concat $half $odd [lreverse $half]]
        check_centroid $pattern
    } else {
        set pattern [search_pattern $counts $total]
    }
    foreach {dev c} $counts {
        set off 0.0
        foreach i [lsearch -all $pattern $dev] { set off [expr {$off + $i - ($total - 1) / 2.0}] }
        if {abs($off) > 1e-9} { puts [format "PATTERN %s: centroid of %s %.2f fingers off the centre" $pattern $dev [expr {$off / $c}]] }
    }
    return $pattern
}
proc search_pattern {counts total} {
    global best_pattern best_cost
    if {$total > 14} { error "no centroid search over $total fingers" }
    set best_pattern ""
    set best_cost 1e9
    place_device $counts [lrepeat $total ""] $total 0
    if {$best_pattern eq ""} { error "no pattern for $counts within half a finger of the centre" }
    return $best_pattern
}
proc place_device {counts pattern total miss} {
    global best_pattern best_cost
    if {[llength $counts] == 0} {
        set cost [expr {100 * $miss}]
        for {set i 1} {$i < $total} {incr i} {
            if {[lindex $pattern $i] eq [lindex $pattern [expr {$i - 1}]]} { incr cost }
        }
        if {$cost < $best_cost} { set best_cost $cost; set best_pattern $pattern }
        return
    }
    lassign $counts dev c
    set free {}
    for {set i 0} {$i < $total} {incr i} {
        if {[lindex $pattern $i] eq ""} { lappend free $i }
    }
    # twice the sum of the places against c (total - 1): equal on the centre
    set want [expr {$c * ($total - 1)}]
    foreach pick [choose $free $c] {
        set sum 0
        foreach i $pick { incr sum [expr {2 * $i}] }
        set d [expr {abs($sum - $want)}]
        if {$d > 1} { continue }
        set p $pattern
        foreach i $pick { lset p $i $dev }
        place_device [lrange $counts 2 end] $p $total [expr {$miss + $d}]
    }
}
proc choose {items k} {
    if {$k == 0} { return [list {}] }
    set out {}
    for {set i 0} {$i <= [llength $items] - $k} {incr i} {
        foreach rest [choose [lrange $items [expr {$i + 1}] end] [expr {$k - 1}]] {
            lappend out [concat [list [lindex $items $i]] $rest]
        }
    }
    return $out
}
# ABAB... in pairs: A B B A A B B A, n places of each
proc abba {a b n} {
    set out {}
    for {set i 0} {$i < 2 * $n} {incr i} { lappend out [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}] }
    return $out
}

# MOS ROWS
# outer half width of a row's ring
proc row_half {dev n} {
    global G fgap ring_clear ring_w
    upvar #0 $dev P
    set l [expr {double($P(l))}]
    set pitch [expr {$l + 2 * $G(diffext) + $fgap}]
    return [expr {($n - 1) / 2.0 * $pitch + $l / 2.0 + $G(diffext) + $ring_clear + $ring_w}]
}
# A row whose ring's outer left edge is at XL. Returns device_row's dict with
# the row's left and right edges added.
proc place_row {name dev yc fingers gside tracks rail xl} {
    set half [row_half $dev [llength $fingers]]
    set row [device_row $name $dev $yc $fingers $gside $tracks $rail [expr {$xl + $half}]]
    dict set row left $xl
    dict set row right [expr {$xl + 2 * $half}]
    dict set row yc $yc
    return $row
}
# a source strip joined to the ring on metal1 (single-finger start-up devices)
proc strip_to_ring {row side} {
    global G
    set x [lindex [dict get $row xs] 0]
    set yc [dict get $row yc]
    set sx [dict get $row sx]
    set edge [expr {$side < 0 ? [dict get $row left] + 0.1 : [dict get $row right] - 0.1}]
    rect m1 [expr {$x + $side * $sx}] [expr {$yc - 0.5}] $edge [expr {$yc + 0.5}]
}

# RESISTOR BLOCKS
# A res_high_po or res_xhigh_po unit of the width of DEV and length L
proc res_cell {dev l} {
    upvar #0 $dev P
    set w [expr {double($P(w))}]
    set gen [format "%s_%sp%s" $P(model) [expr {int($w)}] [format %02d [expr {round(($w - int($w)) * 100)}]]]
    set name [magic::gencell_makecell sky130::$gen w $w l $l nx 1 m 1 guard 0 vias 1 full_metal 1]
    load $::cell
    return $name
}
# pieces of one unit of DEV, each at most MAX long, on the 5 nm grid; an
# even count keeps both ends of every string at the top
proc pieces {dev max {even 0}} {
    upvar #0 $dev P
    set k [expr {int(ceil(double($P(l)) / $max - 1e-9))}]
    if {$even && $k % 2} { incr k }
    return [list $k [snapv [expr {double($P(l)) / $k}]]]
}
# One row of vertical pieces of DEV, length L, in a p+ ring whose outer left
# edge is at XL and outer top at YT. LABELS names each piece, left to right
# ("dummy" for a dummy). The end dummies are tied to the ring.
proc res_block {name dev l labels xl yt} {
    global G rgap ring_w
    upvar #0 $dev P
    set w [expr {double($P(w))}]
    set cellname [res_cell $dev $l]
    set n [llength $labels]
    set pitch [expr {$w + $rgap}]
    set margin [expr {$w / 2.0 + 1.0 + $ring_w}]
    set hh [expr {$l / 2.0 + $G(res_ldelta) + $G(res_end) + 1.0 + $ring_w}]
    set pady [expr {$l / 2.0 + $G(res_ldelta) + $G(res_end) / 2.0}]
    set padw [expr {$w - 0.10}]
    set yc [expr {$yt - $hh}]
    set xr [expr {$xl + 2 * $margin + ($n - 1) * $pitch}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set x [snapv [expr {$xl + $margin + $i * $pitch}]]
        lappend xs $x
        getcell $cellname child 0 0 parent [um $x] [um $yc]
        set label [lindex $labels $i]
        if {$label eq "dummy"} {
            identify ${name}_dummy_$i
            rect m1 [expr {$x - $padw / 2}] [expr {$yc - $pady}] [expr {$x + $padw / 2}] [expr {$yc + $pady}]
            if {$i == 0 || $i == $n - 1} {
                rect m1 $x [expr {$yc - 0.5}] [expr {$i == 0 ? $xl + 0.1 : $xr - 0.1}] [expr {$yc + 0.5}]
            }
        } else {
            identify $label
        }
    }
    set ring [guard_ring p $xl [expr {$yc - $hh}] $xr $yt]
    puts "BLOCK $name: $cellname pieces=$n pitch=$pitch ring [expr {$xr - $xl}] x [expr {2 * $hh}]"
    return [dict create xs $xs yc $yc pady $pady padw $padw ring $ring left $xl right $xr \
        top $yt bottom [expr {$yc - $hh}]]
}
# pad centre of piece I at the top (1) or bottom (-1) end
proc pad_xy {blk i s} {
    return [list [lindex [dict get $blk xs] $i] [expr {[dict get $blk yc] + $s * [dict get $blk pady]}]]
}
# A chain through the pieces at POSITIONS, entered at the top of the first.
# Neighbours are joined by a metal1 bar across their pads, others by a
# metal2 jumper over the pads between, on the first free of the pad's levels.
# Returns the end (1 top, -1 bottom) where the chain leaves its last piece.
proc chain {blk net positions} {
    global lvl
    set s -1
    set padw [dict get $blk padw]
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        set a [lindex $positions $k]
        set b [lindex $positions [expr {$k + 1}]]
        lassign [pad_xy $blk $a $s] xa y
        lassign [pad_xy $blk $b $s] xb
        if {abs($a - $b) == 1} {
            rect m1 $xa [expr {$y - 0.5}] $xb [expr {$y + 0.5}]
        } else {
            set done 0
            foreach dy [list [expr {$s * $lvl}] [expr {-$s * $lvl}]] {
                if {[m2_free ${net}_$k [expr {$y + $dy}] $xa $xb]} {
                    via_stack $xa [expr {$y + $dy}] m1 m2
                    via_stack $xb [expr {$y + $dy}] m1 m2
                    m2_line ${net}_$k [expr {$y + $dy}] $xa $xb
                    set done 1
                    break
                }
            }
            if {!$done} { error "no level for the jumper of $net from $a to $b" }
        }
        set s [expr {-$s}]
    }
    return $s
}
# a terminal of a chain: metal1 to metal3 on level DY of the pad, or the
# other level where a jumper of another net runs on DY
proc res_pin {net blk i s dy} {
    lassign [pad_xy $blk $i $s] x y
    if {![m2_free $net [expr {$y + $dy}] $x $x]} { set dy [expr {-$dy}] }
    set y [expr {$y + $dy}]
    via_stack $x $y m1 m3
    m2_line $net $y $x $x
    return [list $x $y]
}

# DEVICES BY ROLE
# name -> {drain gate source}
array set role {
    MP3 {trep vbp_ota vdd}  MP4 {tail vbp_ota vdd}  MP9 {oa vbp_ota vdd}  MP10 {vfb vbp_ota vdd}
    MP8 {vbp_ota vq trep}
    MP6 {da ctdiv tail}  MP7 {db vq tail}
    MP1 {vbp vbp vdd}  MP2 {vbn vbp vdd}  MP5A {vr vbp vdd}  MP5B {vbi vbp vr}
    MS2 {su vbn vdd}
    MN1 {vbn vbn vss}  MN2 {vbp vbn rsrc}  MN3 {vbp_ota vbn vss}
    MN5 {db vfb vss}  MN6 {da oa vss}  MN7 {db oa vss}
    MS1 {vbp su vbn}  MS3 {su vbn vss}  MN4 {vbi vbi vbis}
}
# the params array of each device, and the rows that share one finger
array set dev_of {
    MP3 MPO MP4 MPT MP9 MPL MP10 MPL MP8 MPQ MP6 MPI MP7 MPI MP1 MPR MP2 MPR MP5A MPV MP5B MPV
    MS2 MSP MN1 MNR MN2 MNK MN3 MNO MN5 MNF MN6 MND MN7 MNM MS1 MSK MS3 MSN MN4 MNV
}
proc finger_count {dev} { upvar #0 $::dev_of($dev) P; return $P(nf) }
proc same_finger {devs} {
    upvar #0 $::dev_of([lindex $devs 0]) A
    foreach d [lrange $devs 1 end] {
        upvar #0 $::dev_of($d) B
        if {$A(model) ne $B(model) || $A(l) != $B(l) || abs(double($A(w))/$A(nf) - double($B(w))/$B(nf)) > 1e-9} {
            error "[lindex $devs 0] and $d must share one finger (model, w/nf, l) to share a row"
        }
    }
}
proc counts {devs} { concat {*}[lmap d $devs { list $d [finger_count $d] }] }

# PATTERNS
foreach devs {{MP3 MP4 MP9 MP10} {MP1 MP2 MP5A MP5B} {MN1 MN2 MN3} {MN5 MN6 MN7} {MP6 MP7}} { same_finger $devs }
set pat_ota  [centroid_pattern [counts {MP3 MP4 MP9 MP10}]]
# MP1 and MP2 of one finger each cannot share a centroid: they sit side by
# side in the middle, with the stacked MP5A and MP5B either side
if {[finger_count MP1] % 2} {
    set mid {}
    for {set i 0} {$i < [finger_count MP1]} {incr i} { lappend mid MP1 MP2 }
} else {
    set mid [centroid_pattern [counts {MP1 MP2}]]
}
set pat_ref [concat [lrepeat [finger_count MP5A] MP5A] $mid [lrepeat [finger_count MP5B] MP5B]]
set pat_nref [centroid_pattern [counts {MN2 MN3 MN1}]]
set pat_load [centroid_pattern [counts {MN6 MN7 MN5}]]
if {[finger_count MP6] != [finger_count MP7] || [finger_count MP6] % 2} { error "the OTA pair is drawn ABBA" }
set pat_pair [abba MP6 MP7 [finger_count MP6]]
check_centroid $pat_pair
set pat_mp8 [lrepeat [finger_count MP8] MP8]
foreach p {ota ref nref load pair mp8} { puts "PATTERN $p: [set pat_$p]" }
# fingers of a single device, no dummies
proc single {dev} {
    lassign $::role($dev) d g s
    return [list [list $dev $s $g $d]]
}

# SHELF 1: the vbp_ota sources
set top_margin 0.60
set hp [expr {[device_row_height MPO] / 2.0}]
set y1 [expr {-$top_margin - $hp}]
set f_ota [pattern_row $pat_ota vdd]
set xl [expr {-[row_half MPO [llength $f_ota]]}]
set r_ota [place_row OTA_SRC MPO $y1 $f_ota {vbp_ota bottom} {trep 2.2 tail 1.1 oa 0.0 vfb -1.1 vdd -2.2} vdd $xl]

# SHELF 2: the OTA pair, MP8, the vbp row and MS2, each in its own n-well
set y2 [expr {[dict get $r_ota bottom] - $well_gap - [device_row_height MPI] / 2.0}]
set x [dict get $r_ota left]
set r_pair [place_row PAIR MPI $y2 [pattern_row $pat_pair tail] {ctdiv top vq bottom} {da 1.2 tail 0.0 db -1.2} tail $x]
set x [expr {[dict get $r_pair right] + $well_gap}]
set r_mp8 [place_row MP8 MPQ $y2 [pattern_row $pat_mp8 trep] {vq bottom} {vbp_ota 1.2 trep -1.2} trep $x]
set x [expr {[dict get $r_mp8 right] + $well_gap}]
set r_ref [place_row REF_P MPR $y2 [pattern_row $pat_ref vdd] {vbp top} {vbp 2.2 vbn 1.1 vr 0.0 vbi -1.1 vdd -2.2} vdd $x]

# SHELF 3: the nMOS rows
set yb2 [expr {$y2 - [device_row_height MPI] / 2.0}]
set y3 [expr {$yb2 - $row_gap - [device_row_height MND] / 2.0}]
set x [dict get $r_ota left]
set r_load [place_row LOAD MND $y3 [pattern_row $pat_load vss] {oa top vfb bottom} {da 1.2 vss 0.0 db -1.2} vss $x]
# the reference nMOS row reaches under the vbp row, for the vbp and vbn drops
set f_nref [pattern_row $pat_nref vss]
set x [expr {max([dict get $r_load right] + $row_gap, [dict get $r_ref left] + 4.5 - 2 * [row_half MNR [llength $f_nref]])}]
set r_nref [place_row REF_N MNR $y3 $f_nref {vbn top} {vbn 2.2 vbp 1.1 vbp_ota 0.0 rsrc -1.1 vss -2.2} vss $x]
set x [expr {[dict get $r_nref right] + $row_gap}]
set r_ms1 [place_row MS1 MSK $y3 [single MS1] {su top} {vbp 1.1 vbn -1.1} vss $x]
# MS3 sits under MS2 (placed next), whose gate and drain drop onto its own
set half3 [row_half MSN 1]
set x [expr {max([dict get $r_ms1 right] + $row_gap, [dict get $r_ref right] + $well_gap - 0.41 - $half3)}]
set r_ms3 [place_row MS3 MSN $y3 [single MS3] {vbn bottom} {su 0.0} vss $x]
strip_to_ring $r_ms3 -1
set r_ms2 [place_row MS2 MSP $y2 [single MS2] {vbn bottom} {su 0.0} vdd [expr {$x + $half3 + 0.41}]]
strip_to_ring $r_ms2 -1
set x [expr {[dict get $r_ms3 right] + $row_gap}]
set r_mn4 [place_row MN4 MNV $y3 [pattern_row {MN4} vss] {vbi top} {vbi 1.1 vbis -1.1} vss $x]
set yb3 [expr {$y3 - [device_row_height MND] / 2.0}]
foreach r {r_ota r_pair r_mp8 r_ref r_ms2 r_load r_nref r_ms1 r_ms3 r_mn4} {
    puts [format "ROW %-7s x %.2f .. %.2f" $r [dict get [set $r] left] [dict get [set $r] right]]
}

# BAND 4: reference resistor and vcm_ref string
set y4t [expr {$yb3 - $row_gap}]
set xleft [dict get $r_ota left]

# reference resistor: one chain from rsrc to vss, a dummy at each end
lassign [pieces RU 100.0] k_ru l_ru
set labels [list dummy]
for {set i 1} {$i <= $ref_units(count) * $k_ru} {incr i} { lappend labels RR_$i }
lappend labels dummy
# its first piece (rsrc) under the reference nMOS row
set x [expr {[dict get $r_nref left] + 1.5 - (double($RU(w)) / 2.0 + 1.0 + $ring_w) - double($RU(w)) - $rgap}]
set b_rr [res_block RR RU $l_ru $labels [expr {max($xleft, $x)}] $y4t]
set n_rr [expr {[llength $labels] - 2}]
set pos {}
for {set i 1} {$i <= $n_rr} {incr i} { lappend pos $i }
set s [chain $b_rr rr $pos]
# last piece to the dummy: vss
lassign [pad_xy $b_rr $n_rr $s] xa ya
lassign [pad_xy $b_rr [expr {$n_rr + 1}] $s] xb
rect m1 $xa [expr {$ya - 0.5}] $xb [expr {$ya + 0.5}]

# vcm_ref string: RC1 and RC2 (A, vdd to vcm_ref) against RC3 and RC4 (B,
# vcm_ref to vss) in ABBA order; B runs backwards, so that both meet at vcm_ref
lassign [pieces RC $rc_max] k_rc l_rc
set n_rc [expr {2 * $k_rc}]
set pat_rc [abba A B $n_rc]
check_centroid $pat_rc
set labels [list dummy]
set ka 0; set kb 0
foreach p $pat_rc {
    if {$p eq "A"} { lappend labels RC_A[incr ka] } else { lappend labels RC_B[incr kb] }
}
lappend labels dummy
set b_rc [res_block RC RC $l_rc $labels [expr {[dict get $b_rr right] + $row_gap}] $y4t]
set pos_a [lmap i [lsearch -all $pat_rc A] { expr {$i + 1} }]
set pos_b [lreverse [lmap i [lsearch -all $pat_rc B] { expr {$i + 1} }]]
if {[chain $b_rc rca $pos_a] != 1 || [chain $b_rc rcb $pos_b] != 1} { error "the vcm_ref string must end at the top" }
if {abs([lindex $pos_a end] - [lindex $pos_b 0]) != 1} { error "the vcm_ref halves do not meet" }
lassign [pad_xy $b_rc [lindex $pos_a end] 1] xa ya
lassign [pad_xy $b_rc [lindex $pos_b 0] 1] xb
rect m1 $xa [expr {$ya - 0.5}] $xb [expr {$ya + 0.5}]
set yb4 [expr {min([dict get $b_rr bottom], [dict get $b_rc bottom])}]

# BAND 5: the res_high_po strings and the res_xhigh_po dividers
set y5t [expr {$yb4 - $row_gap}]
# sense divider and VDD/4 string in one ring: dummy, RD1 (A) and RD2 (B) in
# ABBA order, B backwards to meet A at ctdiv; then RQ1 to RQ3 (U) either side
# of RQ4 (L), each an exact common centroid; dummy
lassign [pieces RQ $piece_max 1] k_rq l_rq
set pat_rd [abba A B [expr {$k_rq * $divider_units(count)}]]
check_centroid $pat_rd
set n_rd [llength $pat_rd]
set n_u [expr {3 * $k_rq}]
set n_l $k_rq
set u_left [expr {$n_u / 2}]
set pat_rq [concat [lrepeat $u_left U] [lrepeat $n_l L] [lrepeat [expr {$n_u - $u_left}] U]]
check_centroid $pat_rq
set labels [list dummy]
set ka 0; set kb 0
foreach p $pat_rd {
    if {$p eq "A"} { lappend labels RD1_[incr ka] } else { lappend labels RD2_[incr kb] }
}
set ku 0; set kl 0
foreach p $pat_rq {
    if {$p eq "U"} { lappend labels RQU_[incr ku] } else { lappend labels RQ4_[incr kl] }
}
lappend labels dummy
set b_rq [res_block RQ RQ $l_rq $labels $xleft $y5t]
set ipu [expr {round(1.0 / [cif scale out])}]
# MIM caps over the lower half of the divider block, where it has no metal3:
# CD1 (top plate ct, bottom ctdiv) over RD, CD2 (top ctdiv, bottom vss) beside
# it; each cap's bottom-plate strip is on its right, so CD1's strip faces
# CD2's top plate.
foreach cap {CD1 CD2} dev {CDT CDB} {
    upvar 0 $dev P
    set capcell($cap) [magic::gencell_makecell sky130::$P(model) w $P(w) l $P(l) nx 1 ny 1]
    load $capcell($cap)
    select top cell
    lassign [lmap v [box values] { expr {double($v) / $ipu} }] cx1 cy1 cx2 cy2
    load $cell
    set cw [expr {double($P(w))}]
    set cl [expr {double($P(l))}]
    # edges relative to the unit's origin
    set mim($cap,m3) [list $cx1 $cy1 $cx2 $cy2]
    set mim($cap,capm) [list [expr {$cx1 + $G(mim_bot)}] [expr {$cy1 + $G(mim_bot)}] \
        [expr {$cx1 + $G(mim_bot) + $cw}] [expr {$cy1 + $G(mim_bot) + $cl}]]
}
# CD1's right edge lies right of the pair column's vertical lines (ct to vfb, up
# to 12.8 from the pair's left edge), so that the ctdiv line, 1.0 inside that
# edge, clears them
set w_cd1 [expr {[lindex $mim(CD1,m3) 2] - [lindex $mim(CD1,m3) 0]}]
set x [expr {max([dict get $b_rq left] + $cap_inset, [dict get $r_pair left] + 15.30 - $w_cd1)}]
foreach cap {CD1 CD2} {
    lassign $mim($cap,m3) cx1 cy1 cx2 cy2
    set ox [expr {$x - $cx1}]
    set oy [expr {[dict get $b_rq bottom] + $cap_inset - $cy1}]
    getcell $capcell($cap) child 0 0 parent [um $ox] [um $oy]
    identify $cap
    foreach k {m3 capm} {
        lassign $mim($cap,$k) a b c d
        set mim($cap,$k) [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
    }
    lassign $mim($cap,capm) a b c d
    set plate($cap) [list [expr {$a + $G(mim_top)}] [expr {$b + $G(mim_top)}] [expr {$c - $G(mim_top)}] [expr {$d - $G(mim_top)}]]
    # capm.11 for the metal3 of every other net
    lappend keepout [list [expr {$cap eq "CD1" ? "ctdiv" : "vss"}] [expr {$a - $G(capm_clear)}] \
        [expr {$b - $G(capm_clear)}] [expr {$c + $G(capm_clear)}] [expr {$d + $G(capm_clear)}]]
    set x [expr {[lindex $mim($cap,m3) 2] + $cap_gap}]
    puts "MIM $cap: metal3 $mim($cap,m3)"
}
if {[lindex $mim(CD2,m3) 2] > [dict get $b_rq right] - $cap_inset} { error "the MIM caps overhang the divider block" }


set rd_a [lmap i [lsearch -all $pat_rd A] { expr {$i + 1} }]
set rd_b [lreverse [lmap i [lsearch -all $pat_rd B] { expr {$i + 1} }]]
set rq_u [lmap i [lsearch -all $pat_rq U] { expr {$i + 1 + $n_rd} }]
set rq_l [lreverse [lmap i [lsearch -all $pat_rq L] { expr {$i + 1 + $n_rd} }]]
foreach net {rda rdb rqu rql} p [list $rd_a $rd_b $rq_u $rq_l] {
    if {[chain $b_rq $net $p] != 1} { error "string $net must end at the top" }
}
if {abs([lindex $rd_a end] - [lindex $rd_b 0]) != 1} { error "RD1 and RD2 do not meet" }
lassign [pad_xy $b_rq [lindex $rd_a end] 1] xa ya
lassign [pad_xy $b_rq [lindex $rd_b 0] 1] xb
rect m1 $xa [expr {$ya - 0.5}] $xb [expr {$ya + 0.5}]

# level shift strings and the vbi replica resistor: dummy, RA (A) and RB (B)
# in ABBA order, both run from the right (oa, vfb) to the left (da, db); RV;
# dummy
lassign [pieces RV $piece_max 1] k_rv l_rv
set n_ab [expr {$shift_units(count) * $k_rv}]
set pat_ab [abba A B $n_ab]
check_centroid $pat_ab
set n_rv [expr {$vbi_units(count) * $k_rv}]
set labels [list dummy]
set ka 0; set kb 0
foreach p $pat_ab {
    if {$p eq "A"} { lappend labels RA_[incr ka] } else { lappend labels RB_[incr kb] }
}
for {set i 1} {$i <= $n_rv} {incr i} { lappend labels RV_$i }
lappend labels dummy
# the first RV piece (vbis) lies under MN4, so that MN4's source track reaches
# it without running past the rows beside MN4
set x_rv [expr {[dict get $r_mn4 left] + 1.0 - (double($RV(w)) / 2.0 + 1.0 + $ring_w) \
    - (2 * $n_ab + 1) * (double($RV(w)) + $rgap)}]
set b_rv [res_block RV RV $l_rv $labels [expr {max([dict get $b_rq right] + $row_gap, $x_rv)}] $y5t]
set ra [lreverse [lmap i [lsearch -all $pat_ab A] { expr {$i + 1} }]]
set rb [lreverse [lmap i [lsearch -all $pat_ab B] { expr {$i + 1} }]]
set rv {}
for {set i 1} {$i <= $n_rv} {incr i} { lappend rv [expr {$n_ab * 2 + $i}] }
foreach net {ra rb rv} p [list $ra $rb $rv] {
    if {[chain $b_rv $net $p] != 1} { error "string $net must end at the top" }
}
# RV's last piece to the dummy: vss
lassign [pad_xy $b_rv [lindex $rv end] 1] xa ya
lassign [pad_xy $b_rv [expr {[lindex $rv end] + 1}] 1] xb
rect m1 $xa [expr {$ya - 0.5}] $xb [expr {$ya + 0.5}]
set yb5 [expr {min([dict get $b_rq bottom], [dict get $b_rv bottom])}]
puts "BANDS: band 4 from $y4t to $yb4, band 5 from $y5t to $yb5, right [dict get $b_rv right]"

# STRING TERMINALS
# band 5, at the top ends: RD1 from ct, RD2 to vss, the ctdiv bar, RQ1 from
# vdd, RQ4 to vss, and a jumper from the end of RQ3 to the start of RQ4 (vq)
set i_ct [lindex $rd_a 0]
set i_rdss [lindex $rd_b end]
set i_ctdiv [lindex $rd_a end]
set i_vdd [lindex $rq_u 0]
set i_rqss [lindex $rq_l end]
set i_vq [lindex $rq_u end]
lassign [pad_xy $b_rq $i_vq 1] xa ya
lassign [pad_xy $b_rq [lindex $rq_l 0] 1] xb
set dy_vq ""
foreach dy [list $lvl -$lvl] {
    if {[m2_free vq [expr {$ya + $dy}] $xa $xb]} { set dy_vq $dy; break }
}
if {$dy_vq eq ""} { error "no level for the vq jumper" }
via_stack $xa [expr {$ya + $dy_vq}] m1 m2
via_stack $xb [expr {$ya + $dy_vq}] m1 m2
m2_line vq [expr {$ya + $dy_vq}] $xa $xb
set pin(ct) [res_pin ct $b_rq $i_ct 1 $lvl]
set pin(rd_vss) [res_pin vss $b_rq $i_rdss 1 $lvl]
set pin(rq_vdd) [res_pin vdd $b_rq $i_vdd 1 $lvl]
set pin(rq_vss) [res_pin vss $b_rq $i_rqss 1 $lvl]
set pin(vq) [res_pin vq $b_rq $i_vq 1 $dy_vq]
lassign [pad_xy $b_rq $i_ctdiv 1] xa ya
lassign [pad_xy $b_rq [lindex $rd_b 0] 1] xb
set pin(ctdiv) [list [expr {($xa + $xb) / 2.0}] $ya]
# a bar that is not under CD1 steps along a free level of the pads to CD1
set xt [expr {min([lindex $pin(ctdiv) 0], [lindex $mim(CD1,m3) 2] - 1.0)}]
if {$xt < [lindex $pin(ctdiv) 0]} {
    set done 0
    foreach dy [list $lvl -$lvl] {
        if {[m2_free ctdiv [expr {$ya + $dy}] $xt $xa]} {
            via_stack $xa [expr {$ya + $dy}] m1 m2
            m2_line ctdiv [expr {$ya + $dy}] $xt $xa
            set pin(ctdiv) [list $xt [expr {$ya + $dy}]]
            via_stack {*}$pin(ctdiv) m2 m3
            set done 1
            break
        }
    }
    if {!$done} { error "no level from the ctdiv bar to CD1" }
} else {
    via_stack {*}$pin(ctdiv) m1 m3
}
# RA from oa to da, RB from vfb to db, RV from vbis
set pin(da) [res_pin da $b_rv [lindex $ra end] 1 $lvl]
set pin(db) [res_pin db $b_rv [lindex $rb end] 1 $lvl]
set pin(oa) [res_pin oa $b_rv [lindex $ra 0] 1 $lvl]
set pin(vfb) [res_pin vfb $b_rv [lindex $rb 0] 1 $lvl]
set pin(vbis) [res_pin vbis $b_rv [lindex $rv 0] 1 $lvl]
# band 4: rsrc, and vdd, vss and vcm_ref of the vcm_ref string
set pin(rsrc) [res_pin rsrc $b_rr 1 1 $lvl]
set pin(rc_vdd) [res_pin vdd $b_rc [lindex $pos_a 0] 1 $lvl]
set pin(rc_vss) [res_pin vss $b_rc [lindex $pos_b end] 1 $lvl]
lassign [pad_xy $b_rc [lindex $pos_a end] 1] xa ya
lassign [pad_xy $b_rc [lindex $pos_b 0] 1] xb
set pin(vcm_ref) [list [expr {($xa + $xb) / 2.0}] $ya]
via_stack {*}$pin(vcm_ref) m1 m2

# RING BARS
# y of a ring's top or bottom bar, x of its left or right bar
proc bar {row side} {
    global ring_w
    switch $side {
        top    { return [expr {[dict get $row top] - $ring_w / 2.0}] }
        bottom { return [expr {[dict get $row bottom] + $ring_w / 2.0}] }
        left   { return [expr {[dict get $row left] + $ring_w / 2.0}] }
        right  { return [expr {[dict get $row right] - $ring_w / 2.0}] }
    }
}

# ROUTING
# Vertical metal3 lines land on the rows' tracks and gate buses, which are
# stretched to them. Lines are placed from the left edge of the row they
# serve. Nets between rows that share no x run on metal2 in the channels:
# c23 between shelves 2 and 3, c34 under shelf 3, c45 between bands 4 and 5.
set xp [dict get $r_pair left]
set gy_ota [expr {$y1 - [dict get $r_ota gy]}]
set gy_pair_top [expr {$y2 + [dict get $r_pair gy]}]
set gy_pair_bot [expr {$y2 - [dict get $r_pair gy]}]
set gy_ms2 [expr {$y2 - [dict get $r_ms2 gy]}]
set gy_n_top [expr {$y3 + [dict get $r_load gy]}]
set gy_n_bot [expr {$y3 - [dict get $r_load gy]}]
set gy_ms3 [expr {$y3 - [dict get $r_ms3 gy]}]
for {set k 0} {$k < 4} {incr k} { set c23($k) [expr {[dict get $r_pair bottom] + 0.52 - 0.8 * $k}] }
set c34(da) [expr {$gy_n_bot - 0.62}]
set c34(db) [expr {$gy_n_bot - 1.22}]
set c45(vdd) [expr {$yb4 - 0.80}]
set pin_y -0.20

# OTA pair, loads and MIM caps (left column)
set x_ct [expr {$xp + 1.30}]
set x_tail [expr {$xp + 3.80}]
set x_da [expr {$xp + 6.80}]
set x_db [expr {$xp + 8.30}]
set x_oa [expr {$xp + 9.80}]
set x_vfb [expr {$xp + 12.80}]
drop tail $x_tail [expr {$y1 + 1.1}] $y2
drop oa $x_oa $y1 $gy_n_top
drop vfb $x_vfb [expr {$y1 - 1.1}] $gy_n_bot
foreach net {da db} y [list [expr {$y2 + 1.2}] [expr {$y2 - 1.2}]] x [list $x_da $x_db] {
    land_on $net $x $y
    land_on $net $x [expr {$y3 + ($net eq "da" ? 1.2 : -1.2)}]
    via_stack $x $c34($net) m2 m3
    m3_line $net $x $y $c34($net)
    lassign $pin($net) xr yr
    m2_line $net $c34($net) $x $xr
    via_stack $xr $c34($net) m2 m3
    m3_line $net $xr $c34($net) $yr
}
# ctdiv: from CD1's bottom plate up through the RD bar to the pair's top bus
lassign $pin(ctdiv) x_ctdiv
if {$x_ctdiv < $xp + 1.0 || $x_ctdiv > [dict get $r_pair right] - 1.0} { error "ctdiv misses the pair" }
land_on ctdiv $x_ctdiv $gy_pair_top
m3_line ctdiv $x_ctdiv $gy_pair_top [lindex $mim(CD1,m3) 3]

# MIM plates: CD1's bottom-plate strip to CD2's top plate on metal4, a metal4
# tab from CD1's top plate up out of the cap to via3 on ct, capm.11 away, and
# CD2's bottom plate down to the ring
lassign $plate(CD2) px1 py1 px2 py2
lassign $mim(CD1,m3) mx1 my1 mx2 my2
rect m4 [expr {$mx2 - 0.50}] [expr {$py1 + 1.0}] [expr {$px1 + 1.0}] [expr {$py2 - 1.0}]
lassign $plate(CD1) px1 py1 px2 py2
lassign $mim(CD1,capm) cx1 cy1 cx2 cy2
set y_up [expr {$cy2 + $G(capm_clear) + 0.25}]
lassign $pin(ct) x_ct
# the tab leaves the plate at the x nearest to ct and jogs along y_up to it
set x_tab [expr {min(max($x_ct, $px1 + 0.2), $px2 - 0.2)}]
rect m4 [expr {$x_tab - 0.2}] [expr {$py2 - 0.5}] [expr {$x_tab + 0.2}] [expr {$y_up + 0.2}]
rect m4 [expr {min($x_ct, $x_tab) - 0.2}] [expr {$y_up - 0.2}] [expr {max($x_ct, $x_tab) + 0.2}] [expr {$y_up + 0.2}]
via_stack $x_ct $y_up m3 m4
m3_line ct $x_ct $pin_y $y_up
lassign $mim(CD2,m3) mx1 my1 mx2 my2
set x [expr {($mx1 + $mx2) / 2.0}]
ring_tap vss $x [bar $b_rq bottom]
m3_line vss $x [bar $b_rq bottom] $my1

# MP8 and the reference nMOS row (middle)
set xm [dict get $r_mp8 left]
set xn [dict get $r_nref left]
set x_trep [expr {$xm + 1.80}]
drop trep $x_trep [expr {$y1 + 2.2}] [expr {$y2 - 1.2}]
set x_vbp_ota [expr {[dict get $r_nref right] - 20.0}]
if {$x_vbp_ota > [dict get $r_mp8 right] - 1.0} { error "vbp_ota misses MP8" }
land_on vbp_ota $x_vbp_ota $gy_ota
land_on vbp_ota $x_vbp_ota [expr {$y2 + 1.2}]
land_on vbp_ota $x_vbp_ota $y3
m3_line vbp_ota $x_vbp_ota $gy_ota $y3
# vq: from RQ3's end straight up to the bottom gate buses of MP8 and the pair
lassign $pin(vq) xr yr
land_on vq $xr $gy_pair_bot
m3_line vq $xr $yr $gy_pair_bot
if {$xr < $xm + 1.0} { error "vq misses MP8" }
# rsrc: the reference resistor's top end up to the sources of MN2
lassign $pin(rsrc) xr yr
land_on rsrc $xr [expr {$y3 - 1.1}]
m3_line rsrc $xr $yr [expr {$y3 - 1.1}]
if {$xr < $xn + 1.0} { error "rsrc misses the reference nMOS row" }

# reference rows and start-up (right)
set xr_ref [dict get $r_ref left]
set x_vbp [expr {$xr_ref + 1.40}]
set x_vbn [expr {$xr_ref + 3.40}]
if {$x_vbn > [dict get $r_nref right] - 0.5} { error "vbn misses the reference nMOS row" }
m3_line vbp $x_vbp $pin_y [expr {$y3 + 1.1}]
foreach y [list $gy_pair_top [expr {$y2 + 2.2}] [expr {$y3 + 1.1}]] { land_on vbp $x_vbp $y }
foreach y [list [expr {$y2 + 1.1}] $gy_n_top [expr {$y3 + 2.2}] $c23(0)] { land_on vbn $x_vbn $y }
m3_line vbn $x_vbn [expr {$y2 + 1.1}] [expr {$y3 + 2.2}]
# vbp runs on to MS1's drain on the merged track at y3 + 1.1
add_seg vbp [expr {$y3 + 1.1}] [lindex [dict get $r_ms1 xs] 0] [lindex [dict get $r_ms1 xs] 0]
set x_vbn1 [expr {[dict get $r_ms1 left] + 0.55}]
set x_su1 [expr {[dict get $r_ms1 right] - 0.75}]
drop vbn $x_vbn1 $c23(0) [expr {$y3 - 1.1}]
drop su $x_su1 $c23(1) $gy_n_top
# MS2 and MS3 share their x span: vbn on their gates, su on their drains
set x_vbn2 [expr {[dict get $r_ms2 left] + 0.15}]
set x_su2 [expr {$x_vbn2 + 0.85}]
if {$x_su2 > [dict get $r_ms3 right] - 0.3} { error "MS2 and MS3 overlap too little for vbn and su" }
land_on vbn $x_vbn2 $gy_ms2
land_on vbn $x_vbn2 $c23(0)
land_on vbn $x_vbn2 $gy_ms3
m3_line vbn $x_vbn2 $gy_ms2 $gy_ms3
land_on su $x_su2 $y2
land_on su $x_su2 $c23(1)
land_on su $x_su2 $y3
m3_line su $x_su2 $y2 $y3
m2_line vbn $c23(0) $x_vbn $x_vbn2
m2_line su $c23(1) $x_su1 $x_su2
# vbi: MP5B's drain and MN4, and the port
set x_vbi1 [free_x vbi [expr {[dict get $r_ref right] - 5.40}] [expr {$y2 - 1.1}] $c23(2) \
    [expr {[dict get $r_ref left] + 0.8}] [expr {[dict get $r_ref right] - 0.8}]]
set x_vbi [expr {[dict get $r_mn4 left] + 1.15}]
drop vbi $x_vbi1 [expr {$y2 - 1.1}] $c23(2)
foreach y [list $c23(2) $gy_n_top [expr {$y3 + 1.1}]] { land_on vbi $x_vbi $y }
m3_line vbi $x_vbi $pin_y [expr {$y3 + 1.1}]
m2_line vbi $c23(2) $x_vbi1 $x_vbi
# vbis: MN4's source down to RV
lassign $pin(vbis) xr yr
land_on vbis $xr [expr {$y3 - 1.1}]
m3_line vbis $xr [expr {$y3 - 1.1}] $yr
# oa and vfb: the level shift strings up to MP9 and MP10 (vfb on to the port)
lassign $pin(oa) xr yr
land_on oa $xr $y1
m3_line oa $xr $y1 $yr
lassign $pin(vfb) xr yr
land_on vfb $xr [expr {$y1 - 1.1}]
m3_line vfb $xr $pin_y $yr
set x_vfb_pin $xr

# SUPPLIES AND WELLS
# tracks that end on their own ring: the vdd sources, the wells of the pair
# (tail) and MP8 (trep), the vss sources
foreach {row net y} [list $r_ota vdd [expr {$y1 - 2.2}] $r_pair tail $y2 $r_mp8 trep [expr {$y2 - 1.2}] \
        $r_ref vdd [expr {$y2 - 2.2}] $r_load vss $y3 $r_nref vss [expr {$y3 - 2.2}]] {
    set x [bar $row left]
    via_stack $x $y m1 m2
    lappend land($net) [list $x $y]
}
# vdd: port to the top of the vbp_ota ring, that ring to the vbp row's ring,
# that ring to MS2's, and down to the vcm_ref string and (along c45) RQ1
set x_vdd [expr {([dict get $r_ota left] + [dict get $r_ota right]) / 2.0 - 2.0}]
ring_tap vdd $x_vdd [bar $r_ota top]
m3_line vdd $x_vdd $pin_y [bar $r_ota top]
set x [expr {[dict get $r_ref right] - 1.35}]
ring_tap vdd $x [bar $r_ota bottom]
ring_tap vdd $x [bar $r_ref top]
m3_line vdd $x [bar $r_ota bottom] [bar $r_ref top]
set y_vdd [expr {$y2 + 1.0}]
via_stack [bar $r_ref right] $y_vdd m1 m2
via_stack [bar $r_ms2 left] $y_vdd m1 m2
m2_line vdd $y_vdd [bar $r_ref right] [bar $r_ms2 left]
lassign $pin(rc_vdd) xr yr
set xl [free_x vdd $xr $y_vdd $c45(vdd) [expr {[bar $r_ref right] + 0.3}] [expr {[bar $r_ms2 left] - 0.3}]]
via_stack $xl $y_vdd m2 m3
m3_line vdd $xl $y_vdd $c45(vdd)
lassign $pin(rq_vdd) xq yq
m2_line vdd $c45(vdd) $xq [expr {max($xl, $xr)}]
foreach x [list $xl $xr $xq] { via_stack $x $c45(vdd) m2 m3 }
m3_line vdd $xr $yr $c45(vdd)
m3_line vdd $xq $c45(vdd) $yq

# vss: port to MN4's ring; the shelf 3 rings joined on metal2 over their top
# bars; one metal3 line from the reference nMOS ring down through the
# reference resistor's ring to the ring of band 5; the string ends to band 5's
# rings
set x_vss [free_x vss [expr {[dict get $r_mn4 right] - 0.40}] $pin_y [bar $r_mn4 top] \
    [expr {[dict get $r_mn4 left] + 0.40}] [expr {[dict get $r_mn4 right] - 0.40}]]
ring_tap vss $x_vss [bar $r_mn4 top]
m3_line vss $x_vss $pin_y [bar $r_mn4 top]
set yv [bar $r_load top]
foreach row [list $r_load $r_nref $r_ms1 $r_ms3 $r_mn4] {
    via_stack [expr {([dict get $row left] + [dict get $row right]) / 2.0}] $yv m1 m2
}
m2_line vss $yv [bar $r_load left] [bar $r_mn4 right]
set lo [expr {max([dict get $b_rr left], [dict get $r_nref left], [dict get $b_rv left]) + 1.0}]
set hi [expr {min([dict get $b_rr right], [dict get $r_nref right], [dict get $b_rv right]) - 1.0}]
set x [free_x vss [expr {([dict get $b_rr left] + [dict get $b_rr right]) / 2.0 + 0.95}] \
    [bar $r_nref bottom] [bar $b_rv top] $lo $hi]
foreach y [list [bar $r_nref bottom] [bar $b_rr top] [bar $b_rr bottom] [bar $b_rv top]] { ring_tap vss $x $y }
m3_line vss $x [bar $r_nref bottom] [bar $b_rv top]
via_stack [bar $b_rr right] [bar $b_rr top] m1 m2
via_stack [bar $b_rc left] [bar $b_rc top] m1 m2
m2_line vss [bar $b_rr top] [bar $b_rr right] [bar $b_rc left]
via_stack [bar $b_rq right] [bar $b_rq top] m1 m2
via_stack [bar $b_rv left] [bar $b_rv top] m1 m2
m2_line vss [bar $b_rq top] [bar $b_rq right] [bar $b_rv left]
foreach p {rd_vss rq_vss} {
    lassign $pin($p) xr yr
    ring_tap vss $xr [bar $b_rq top]
    m3_line vss $xr [bar $b_rq top] $yr
}
lassign $pin(rc_vss) xr yr
ring_tap vss $xr [bar $b_rc top]
m3_line vss $xr [bar $b_rc top] $yr

# vcm_ref: metal2 from the string's middle to metal3 at the right edge
set x_right [tcl::mathfunc::max {*}[lmap b [list $b_rv $b_rc $r_ota $r_ms2 $r_mn4] { dict get $b right }]]
lassign $pin(vcm_ref) xr yr
set x_cm [expr {$x_right - 0.20}]
m2_line vcm_ref $yr $xr $x_cm
via_stack $x_cm $yr m2 m3
m3_line vcm_ref $x_cm [expr {$yr - 0.30}] [expr {$yr + 0.30}]

# DEVICE ROW TRACKS
# each track piece of a row, stretched over the landings at its height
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

# PORTS
set port_at(vbp) [list $x_vbp $pin_y]
set port_at(vbi) [list $x_vbi $pin_y]
set port_at(vfb) [list $x_vfb_pin $pin_y]
set port_at(ct) [list $x_ct $pin_y]
set port_at(vcm_ref) [list $x_cm $yr]
set port_at(vdd) [list $x_vdd $pin_y]
set port_at(vss) [list $x_vss $pin_y]
set pidx 1
foreach net {vbp vbi vfb ct vcm_ref vdd vss} {
    lassign $port_at($net) x y
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c m3
    port make $pidx
    incr pidx
}

# WRITE
write_cell $cell $gds_out
