# PARAMETERS
source build/pga_gm/params.tcl

set cell pga_gm
set gds_out build/gds/pga_gm.gds

# Generator geometry (sky130A.tcl ruleset; the pfet draw proc overrides
# gate_to_polycont with 0.32).
set G(diffcont)   [dict get $sky130::ruleset gate_to_diffcont]  ;# gate edge to S/D contact centre
set G(polycont_n) [dict get $sky130::ruleset gate_to_polycont]  ;# diff edge to gate contact centre
set G(polycont_p) 0.32
set G(diffext)    [dict get $sky130::ruleset diff_extension]    ;# diffusion beyond the gate
set G(strip_hw)   0.115   ;# half width of a S/D metal1 strip (mcon 0.17 + 2 x 0.03)
# res_high_po generator: the body is drawn l - 0.16 long (l_delta = -0.08 at each
# end); each end is a 2.16 um poly contact whose metal1 pad is inset by 0.025.
set G(res_ldelta) -0.08
set G(res_end)    2.16

# Layout choices (not device sizes)
set fgap       0.35   ;# diffusion gap between neighbouring fingers
set rgap       0.48   ;# poly gap between neighbouring resistor units (generator res_spacing)
set ring_w     0.41   ;# guard ring tap width (0.17 licon + 2 x 0.12)
set ring_clear 0.60   ;# from row contents to the inner edge of a ring
set row_gap    1.60   ;# between the outer edges of two rings
set trk_w      0.40   ;# metal2 track width
set m3_w       0.40   ;# metal3 line width

# DRAWING HELPERS
proc snapv {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return [format "%.3fum" [snapv $v]] }

# paint LAYER over the box x1 y1 x2 y2 (um, any corner order)
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}
# paint LAYER over a box of width W and height H centred on x y
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# VIA STACK: contacts at x y from layer FROM up to layer TO (li m1 m2 m3), each
# with square landing pads that meet the directional enclosure rules.
proc via_stack {x y from to} {
    set order {li m1 m2 m3}
    set i0 [lsearch $order $from]
    set i1 [lsearch $order $to]
    for {set i $i0} {$i < $i1} {incr i} {
        switch [lindex $order $i] {
            li { crect li $x $y 0.33 0.33; crect m1 $x $y 0.35 0.35; crect mcon $x $y 0.17 0.17 }
            m1 { crect m1 $x $y 0.36 0.36; crect m2 $x $y 0.36 0.36; crect via1 $x $y 0.26 0.26 }
            m2 { crect m2 $x $y 0.40 0.40; crect m3 $x $y 0.40 0.40; crect via2 $x $y 0.28 0.28 }
        }
    }
}

# NET REGISTRY
# seg(net) holds metal2 track pieces {y x1 x2}; m3x(net) the x of the net's
# vertical metal3 line. Tracks are drawn (and stretched to the metal3 line) at
# the end, in ROUTING.
array set seg {}
proc add_seg {net y x1 x2} {
    global seg
    set y [snapv $y]
    lassign [lsort -real [list $x1 $x2]] x1 x2
    # pieces of one net at the same y merge into one track
    set out {}
    if {[info exists seg($net)]} {
        foreach s $seg($net) {
            lassign $s sy sx1 sx2
            if {$sy == $y} {
                set x1 [expr {min($x1, $sx1)}]; set x2 [expr {max($x2, $sx2)}]
            } else {
                lappend out $s
            }
        }
    }
    lappend out [list $y $x1 $x2]
    set seg($net) $out
}

# GUARD RING
# Closed ring whose tap bars have their outer edges on x1 y1 x2 y2:
# tap diffusion (psd: p+ tap in the substrate, nsd: n+ tap in the n-well),
# licon along the whole loop, li, mcon and metal1 all closed loops.
# For an n ring the n-well is painted over the ring and everything inside.
proc guard_ring {kind x1 y1 x2 y2} {
    global ring_w
    if {$kind eq "p"} {
        set tap psd; set con psc
    } else {
        set tap nsd; set con nsc
        rect nwell [expr {$x1 - 0.30}] [expr {$y1 - 0.30}] [expr {$x2 + 0.30}] [expr {$y2 + 0.30}]
    }
    set h [expr {$ring_w / 2.0}]
    # centre lines of the four bars
    set cl [expr {$x1 + $h}]; set cr [expr {$x2 - $h}]
    set cb [expr {$y1 + $h}]; set ct [expr {$y2 - $h}]
    foreach {layer w} [list $tap $ring_w $con 0.17 li 0.33 mcon 0.17 m1 $ring_w] {
        set e [expr {$w / 2.0}]
        rect $layer [expr {$cl - $e}] [expr {$cb - $e}] [expr {$cr + $e}] [expr {$cb + $e}]
        rect $layer [expr {$cl - $e}] [expr {$ct - $e}] [expr {$cr + $e}] [expr {$ct + $e}]
        rect $layer [expr {$cl - $e}] [expr {$cb - $e}] [expr {$cl + $e}] [expr {$ct + $e}]
        rect $layer [expr {$cr - $e}] [expr {$cb - $e}] [expr {$cr + $e}] [expr {$ct + $e}]
    }
    return [list $cl $cb $cr $ct]
}

# DEVICE ROW
# One row of single-finger MOS cells from the generator (guard ring off), centred
# on x = 0 with the diffusion centred on y = YC, then its group guard ring.
#   dev      the params array name (M1, M2, M6, MSW; M8 shares M6's finger)
#   fingers  one entry per finger, left to right: {kind left gate right}
#            kind: the device (for the report), or "dummy"; left/right: the nets
#            of the left and right S/D strips; gate: the gate net.
#   gside    gate net -> top or bottom (where its metal2 bus runs)
#   tracks   S/D net -> y offset of its metal2 track from YC
#   rail     the bulk net (vss or vdd) the dummies and the ring belong to
# Returns a dict: ring (centre-line box of the ring), top and bottom (outer
# y of the ring), half (outer half width of the ring).
proc device_row {name dev yc fingers gside tracks rail} {
    global G fgap ring_w ring_clear trk_w
    upvar #0 $dev P
    set model $P(model)
    set w [expr {double($P(w)) / $P(nf)}]     ;# gencell w is per finger
    set l [expr {double($P(l))}]
    set pmos [string match "*pfet*" $model]
    set gtp [expr {$pmos ? $G(polycont_p) : $G(polycont_n)}]

    set cellname [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 full_metal 1]
    load pga_gm

    set n [llength $fingers]
    set pitch [expr {$l + 2*$G(diffext) + $fgap}]
    set sx [expr {$l/2.0 + $G(diffcont)}]                 ;# S/D strip centre from finger centre
    set gy [expr {$w/2.0 + $gtp}]                         ;# gate contact centre from YC
    set gvy [expr {$gy + 0.40}]                           ;# gate via1 / metal2 bus
    set dhw [expr {$l/2.0 + $G(diffext)}]                 ;# half width of a finger's diffusion

    set xs {}
    set gx [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set x [snapv [expr {($i - ($n - 1) / 2.0) * $pitch}]]
        lappend xs $x
        lassign [lindex $fingers $i] kind left gate right
        getcell $cellname child 0 0 parent [um $x] [um $yc]
        identify ${name}_$i
        if {$kind eq "dummy"} {
            # DUMMY: metal1 over the whole finger ties drain, gate and source together
            set e [expr {$sx + $G(strip_hw)}]
            rect m1 [expr {$x - $e}] [expr {$yc - $gy - 0.115}] [expr {$x + $e}] [expr {$yc + $gy + 0.115}]
        } else {
            # GATE: metal1 riser from the top or bottom contact to a via1 on the bus
            set s [expr {[dict get $gside $gate] eq "top" ? 1 : -1}]
            set hw [expr {max(0.18, $l/2.0 - 0.08 + 0.06)}]
            rect m1 [expr {$x - $hw}] [expr {$yc + $s*$gy}] [expr {$x + $hw}] [expr {$yc + $s*($gvy + 0.18)}]
            via_stack $x [expr {$yc + $s*$gvy}] m1 m2
            dict lappend gx $gate $x
            # the unused gate contact on the other side: metal1 grown to the minimum area
            rect m1 [expr {$x - $hw}] [expr {$yc - $s*($gy - 0.115)}] [expr {$x + $hw}] [expr {$yc - $s*($gy + 0.145)}]
        }
        # S/D: via1 from each strip onto its net's track
        foreach {net xx} [list $left [expr {$x - $sx}] $right [expr {$x + $sx}]] {
            if {[dict exists $tracks $net]} {
                set y [expr {$yc + [dict get $tracks $net]}]
                via_stack $xx $y m1 m2
                add_seg $net $y $xx $xx
            }
        }
    }
    # GATE BUSES
    dict for {gate xl} $gx {
        set s [expr {[dict get $gside $gate] eq "top" ? 1 : -1}]
        add_seg $gate [expr {$yc + $s*$gvy}] [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl]
    }
    # GUARD RING around the row
    set half [expr {[lindex $xs end] + $dhw + $ring_clear + $ring_w}]
    set hh [expr {$gvy + 0.20 + $ring_clear + $ring_w}]
    set ring [guard_ring [expr {$pmos ? "n" : "p"}] -$half [expr {$yc - $hh}] $half [expr {$yc + $hh}]]
    # dummies at the row ends: metal1 bar to the ring
    foreach i [list 0 [expr {$n - 1}]] side {-1 1} {
        if {[lindex $fingers $i 0] eq "dummy"} {
            set x [lindex $xs $i]
            rect m1 $x [expr {$yc - 0.5}] [expr {$side * ($half - 0.1)}] [expr {$yc + 0.5}]
        }
    }
    puts "ROW $name: $model w=$w l=$l fingers=$n pitch=$pitch ring half-width=$half height=[expr {2*$hh}]"
    return [dict create ring $ring top [expr {$yc + $hh}] bottom [expr {$yc - $hh}] half $half]
}

# height of a device row's ring (outer), for stacking the rows
proc device_row_height {dev} {
    global G ring_clear ring_w
    upvar #0 $dev P
    set w [expr {double($P(w)) / $P(nf)}]
    set gtp [expr {[string match "*pfet*" $P(model)] ? $G(polycont_p) : $G(polycont_n)}]
    return [expr {2 * ($w/2.0 + $gtp + 0.40 + 0.20 + $ring_clear + $ring_w)}]
}

# RESISTOR ROW
# One row of vertical res_high_po units from the generator (guard ring off),
# centred on x = 0 with the bodies centred on YC.
#   units  one entry per unit, left to right: {name top_net bottom_net}; name
#          "dummy" for a dummy unit (both ends tied to vss).
#   links  ends joined by a metal1 bridge to the next unit: {position top|bottom}
#   tracks net -> y offset of its metal2 track from YC (over the end pads)
proc resistor_row {name yc units links tracks} {
    global G RU rgap ring_w ring_clear
    set w [expr {double($RU(w))}]
    set l [expr {double($RU(l))}]
    set model $RU(model)
    # the kit's generator for a 1.41 um wide res_high_po unit
    set gen [format "%s_%sp%s" $model [expr {int($w)}] [format %02d [expr {round(($w - int($w)) * 100)}]]]
    set cellname [magic::gencell_makecell sky130::$gen w $w l $l nx 1 m 1 guard 0 vias 1 full_metal 1]
    load pga_gm

    set n [llength $units]
    set pitch [expr {$w + $rgap}]
    set hb [expr {$l/2.0 + $G(res_ldelta)}]               ;# half body length
    set pady [expr {$hb + $G(res_end)/2.0}]               ;# end pad centre from YC
    set padh [expr {$G(res_end) - 0.05}]                  ;# end pad metal1 height
    set padw [expr {$w - 0.10}]                           ;# end pad metal1 width

    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set x [snapv [expr {($i - ($n - 1) / 2.0) * $pitch}]]
        lappend xs $x
        lassign [lindex $units $i] uname top bot
        getcell $cellname child 0 0 parent [um $x] [um $yc]
        identify ${name}_$i
        if {$uname eq "dummy"} {
            # DUMMY: metal1 from end to end ties both ends to vss
            rect m1 [expr {$x - $padw/2}] [expr {$yc - $pady}] [expr {$x + $padw/2}] [expr {$yc + $pady}]
            continue
        }
        foreach net [list $top $bot] s {1 -1} {
            if {[dict exists $tracks $net]} {
                set y [expr {$yc + $s * $pady + [dict get $tracks $net]}]
                via_stack $x $y m1 m2
                add_seg $net $y $x $x
            }
        }
    }
    # LINKS between neighbouring ends
    foreach lk $links {
        lassign $lk i side
        set s [expr {$side eq "top" ? 1 : -1}]
        rect m1 [lindex $xs $i] [expr {$yc + $s*($pady - 0.5)}] [lindex $xs [expr {$i + 1}]] [expr {$yc + $s*($pady + 0.5)}]
    }
    # GUARD RING
    set half [expr {[lindex $xs end] + $w/2.0 + 1.0 + $ring_w}]
    set hh [expr {$hb + $G(res_end) + 1.0 + $ring_w}]
    set ring [guard_ring p -$half [expr {$yc - $hh}] $half [expr {$yc + $hh}]]
    foreach i [list 0 [expr {$n - 1}]] side {-1 1} {
        if {[lindex $units $i 0] eq "dummy"} {
            set x [lindex $xs $i]
            rect m1 $x [expr {$yc - 0.5}] [expr {$side * ($half - 0.1)}] [expr {$yc + 0.5}]
        }
    }
    puts "ROW $name: $gen w=$w l=$l units=$n pitch=$pitch ring half-width=$half height=[expr {2*$hh}]"
    return [dict create ring $ring top [expr {$yc + $hh}] bottom [expr {$yc - $hh}] half $half \
        xs $xs pady $pady]
}

proc resistor_row_height {} {
    global G RU ring_w
    set hb [expr {double($RU(l))/2.0 + $G(res_ldelta)}]
    return [expr {2 * ($hb + $G(res_end) + 1.0 + $ring_w)}]
}

# START
drc off
snap internal
cellname create $cell
load $cell

# FINGER PATTERNS (common centroid, mirror symmetric, dummies at both ends)
# A finger is {device left_net gate_net right_net}. Left of the row centre the
# drain is on the right strip, right of the centre on the left strip.
proc finger {dev d g s pos half} {
    if {$pos < $half} { return [list $dev $s $g $d] }
    return [list $dev $d $g $s]
}
# devices by role: name -> {drain gate source}
array set role {
    M1P {xp gp sp}  M1N {xn gn sn}
    M2P {xp vbp vdd} M2N {xn vbp vdd}
    M6P {sp xp vss} M6N {sn xn vss}
    M8P {outp xp vss} M8N {outn xn vss}
    MSW {ta rs tb}
}
# build the finger list of a row from a device-name pattern
proc pattern_row {pattern rail} {
    global role
    set n [llength $pattern]
    set out [list [list dummy $rail $rail $rail]]
    set i 0
    foreach d $pattern {
        lassign $role($d) dn gn sn
        lappend out [finger $d $dn $gn $sn $i [expr {$n / 2.0}]]
        incr i
    }
    lappend out [list dummy $rail $rail $rail]
    return $out
}
# ABAB... halves mirrored: the first half of a pattern and its mirror image
proc mirror {half} { return [concat $half [lreverse $half]] }

# the patterns below need even finger counts, and M8 the finger of M6
foreach d {M1 M2 M6 M8} {
    set nf [set ${d}(nf)]
    if {$nf % 2} { error "$d has an odd number of fingers ($nf)" }
}
if {$M8(l) != $M6(l) || $M8(model) ne $M6(model) ||
    abs(double($M8(w))/$M8(nf) - double($M6(w))/$M6(nf)) > 1e-9} {
    error "M6 and M8 must share one finger (model, w/nf, l) to share a row"
}

# M1: ABBA of single fingers, mirrored: M1(nf) fingers of each device
set pat_m1 {}
for {set i 0} {$i < $M1(nf) / 2} {incr i} {
    lappend pat_m1 [expr {$i % 2 ? "M1N" : "M1P"}] [expr {$i % 2 ? "M1P" : "M1N"}]
}
set pat_m1 [mirror $pat_m1]
# M2: ABBA
set pat_m2 {}
for {set i 0} {$i < $M2(nf) / 2} {incr i} {
    lappend pat_m2 [expr {$i % 2 ? "M2N" : "M2P"}] [expr {$i % 2 ? "M2P" : "M2N"}]
}
set pat_m2 [mirror $pat_m2]
# M6/M8: half of each device's fingers on each side, P and N alternating
set half68 {}
set n8 [expr {$M8(nf) / 2}]; set n6 [expr {$M6(nf) / 2}]
set k8 0; set k6 0
while {$k8 < $n8 || $k6 < $n6} {
    if {$k8 < $n8} { lappend half68 M8P M8N; incr k8 }
    if {$k6 < $n6} { lappend half68 M6P M6N; incr k6 }
}
set pat_68 [mirror $half68]
# MSW: all fingers of one device
set pat_sw {}
for {set i 0} {$i < $MSW(nf)} {incr i} { lappend pat_sw MSW }
# CHECKS: every device's fingers have their centroid on the row centre
proc check_centroid {pattern} {
    set n [llength $pattern]
    foreach d [lsort -unique $pattern] {
        set sum 0.0
        set idx [lsearch -all $pattern $d]
        foreach i $idx { set sum [expr {$sum + $i}] }
        if {abs($sum / [llength $idx] - ($n - 1) / 2.0) > 1e-9} {
            error "$d is not common centroid in $pattern"
        }
    }
}
foreach p [list $pat_m1 $pat_m2 $pat_68 $pat_sw] { check_centroid $p }
puts "PATTERN M2:    $pat_m2"
puts "PATTERN M1:    $pat_m1"
puts "PATTERN M6/M8: $pat_68"
puts "PATTERN MSW:   $pat_sw"

# Resistor units: p side outer units at both ends (positions 0 and last), n side
# outer units next to them, the inner units between, snaking end to end.
if {$rs_units(outer) != 2} { error "the resistor row is drawn for 2 outer units per side" }
set nin $rs_units(inner)
set nres [expr {2 * $rs_units(outer) + $nin}]
# unit names as in the netlist: R1 R2 (p side), R3 .. (inner), the last two (n side)
set rn_a R[expr {$nres - 1}]; set rn_b R$nres
set runits {}
lappend runits {dummy vss vss}
lappend runits {R1 rp1 sp}               ;# sp - R1 - rp1
lappend runits [list $rn_a rn1 tb]       ;# tb - R13 - rn1
# inner chain from tb (bottom of the first inner unit) to ta
set rlinks {}
set node tb
for {set k 0} {$k < $nin} {incr k} {
    set rnum [expr {3 + $nin - 1 - $k}]   ;# R12 ... R3 from left to right
    set next [expr {$k == $nin - 1 ? "ta" : "ri[expr {$nin - 1 - $k}]"}]
    if {$k % 2 == 0} { lappend runits [list R$rnum $next $node] } else { lappend runits [list R$rnum $node $next] }
    set node $next
}
lappend runits [list $rn_b rn1 sn]       ;# rn1 - R14 - sn
lappend runits {R2 rp1 ta}               ;# rp1 - R2 - ta
lappend runits {dummy vss vss}
# metal1 links: tb between R13 and the first inner unit (bottom), then the snake
lappend rlinks {2 bottom}
for {set k 0} {$k < $nin - 1} {incr k} {
    lappend rlinks [list [expr {3 + $k}] [expr {$k % 2 == 0 ? "top" : "bottom"}]]
}
puts "RESISTOR ROW: [lmap u $runits {lindex $u 0}]"
# the p side (R1, R2), the n side (R13, R14) and the inner units each have
# their centroid on the row centre
check_centroid [lmap u $runits {
    set r [lindex $u 0]
    if {$r eq "dummy"} { string cat D } elseif {[string range $r 1 end] <= $rs_units(outer)} { string cat P } \
        elseif {[string range $r 1 end] > $nres - $rs_units(outer)} { string cat N } else { string cat I }
}]

# ROWS
set y 0.0
# row A: M2 (pMOS current sources)
set h [device_row_height M2]
set yA [expr {$y - $h/2.0}]
set rowA [device_row A M2 $yA [pattern_row $pat_m2 vdd] {vbp top} {xp 1.2 xn 0.0 vdd -1.2} vdd]
set y [expr {$y - $h - $row_gap}]
# row B: M1 (input pair)
set h [device_row_height M1]
set yB [expr {$y - $h/2.0}]
set rowB [device_row B M1 $yB [pattern_row $pat_m1 vss] {gp top gn bottom} {xp 1.8 xn 0.6 sp -0.6 sn -1.8} vss]
set y [expr {$y - $h - $row_gap}]
# row C: M6/M8 (sinks and output devices)
set h [device_row_height M6]
set yC [expr {$y - $h/2.0}]
set rowC [device_row C M6 $yC [pattern_row $pat_68 vss] {xp top xn bottom} \
    {outp 2.2 sp 1.1 vss 0.0 sn -1.1 outn -2.2} vss]
set y [expr {$y - $h - $row_gap}]
# row D: Rs
set h [resistor_row_height]
set yD [expr {$y - $h/2.0}]
set rowD [resistor_row D $yD $runits $rlinks {rp1 0.5 rn1 -0.5 ta -0.5 tb -0.5 sp 0.5 sn 0.5}]
set y [expr {$y - $h - $row_gap}]
# row E: MSW
set h [device_row_height MSW]
set yE [expr {$y - $h/2.0}]
set rowE [device_row E MSW $yE [pattern_row $pat_sw vss] {rs top} {ta 0.6 tb -0.6} vss]
set ybot [expr {$y - $h}]

# SUPPLY STRAPS
# the vss rings of rows B..E joined on metal2 at both sides (via1 onto the ring
# metal1), so that each ring stays its own closed loop on every layer
foreach {upper lower} [list $rowB $rowC $rowC $rowD $rowD $rowE] {
    set hx [expr {min([dict get $upper half], [dict get $lower half]) - $ring_w/2.0 - 0.6}]
    set yl [expr {[dict get $lower top] - $ring_w/2.0}]
    set yu [expr {[dict get $upper bottom] + $ring_w/2.0}]
    foreach s {-1 1} {
        foreach dx {-0.25 0.25} {
            via_stack [expr {$s*$hx + $dx}] $yl m1 m2
            via_stack [expr {$s*$hx + $dx}] $yu m1 m2
        }
        rect m2 [expr {$s*$hx - 0.45}] $yl [expr {$s*$hx + 0.45}] $yu
    }
}

# ROUTING
set xmax [tcl::mathfunc::max [dict get $rowA half] [dict get $rowB half] [dict get $rowC half] \
    [dict get $rowD half] [dict get $rowE half]]
set ytop 0.0
# vertical metal3 lines: P-side nets left of the centre, N-side nets mirrored
set xsn [expr {$xmax + 1.0}]
array set m3x [list \
    vbp 0.0  rs 0.0 \
    xp -1.2  xn 1.2 \
    tb -1.2  ta 1.2 \
    gp -2.4  gn 2.4 \
    outp -3.6 outn 3.6 \
    sp -$xsn sn $xsn]
# ports reached at the top or bottom edge
array set portedge {vbp top gp top gn top rs bottom outp bottom outn bottom}

foreach net [array names seg] {
    if {![info exists m3x($net)]} {
        # a net local to one row (rp1, rn1, vss, vdd): metal2 only
        foreach s $seg($net) {
            lassign $s y x1 x2
            rect m2 [expr {$x1 - 0.2}] [expr {$y - $trk_w/2}] [expr {$x2 + 0.2}] [expr {$y + $trk_w/2}]
        }
        continue
    }
    set x $m3x($net)
    set ys {}
    foreach s $seg($net) {
        lassign $s y x1 x2
        set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x)}]
        rect m2 [expr {$x1 - 0.2}] [expr {$y - $trk_w/2}] [expr {$x2 + 0.2}] [expr {$y + $trk_w/2}]
        via_stack $x $y m2 m3
        lappend ys $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    if {[info exists portedge($net)]} {
        if {$portedge($net) eq "top"} { set y2 $ytop } else { set y1 $ybot }
    }
    rect m3 [expr {$x - $m3_w/2}] [expr {$y1 - 0.2}] [expr {$x + $m3_w/2}] [expr {$y2 + 0.2}]
}

# PORTS
set pidx 1
foreach net {gp gn outp outn vbp rs vdd vss} {
    switch $net {
        vdd { lassign [dict get $rowA ring] cl cb cr ct; set box [list [expr {$cl - 0.2}] [expr {$ct - 0.2}] [expr {$cl + 0.2}] [expr {$ct + 0.2}]]; set layer m1 }
        vss { lassign [dict get $rowE ring] cl cb cr ct; set box [list [expr {$cl - 0.2}] [expr {$cb - 0.2}] [expr {$cl + 0.2}] [expr {$cb + 0.2}]]; set layer m1 }
        default {
            set x $m3x($net)
            set y [expr {$portedge($net) eq "top" ? $ytop : $ybot}]
            set box [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
            set layer m3
        }
    }
    lassign $box x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $pidx
    incr pidx
}

# WRITE
select top cell
set bb [box values]
puts "CELL $cell bbox (internal) $bb"
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "wrote $gds_out"
quit -noprompt
