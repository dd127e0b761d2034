# GEOMETRY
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

# VIA STACK: contacts at x y from layer FROM up to layer TO (li m1 m2 m3 m4 m5),
# each with square landing pads that meet the directional enclosure rules. A
# metal4 or metal5 pad alone is under the minimum area: a wire must join it.
proc via_stack {x y from to} {
    set order {li m1 m2 m3 m4 m5}
    set i0 [lsearch $order $from]
    set i1 [lsearch $order $to]
    for {set i $i0} {$i < $i1} {incr i} {
        switch [lindex $order $i] {
            li { crect li $x $y 0.33 0.33; crect m1 $x $y 0.35 0.35; crect mcon $x $y 0.17 0.17 }
            m1 { crect m1 $x $y 0.36 0.36; crect m2 $x $y 0.36 0.36; crect via1 $x $y 0.26 0.26 }
            m2 { crect m2 $x $y 0.40 0.40; crect m3 $x $y 0.40 0.40; crect via2 $x $y 0.28 0.28 }
            m3 { crect m3 $x $y 0.40 0.40; crect m4 $x $y 0.40 0.40; crect via3 $x $y 0.32 0.32 }
            m4 { crect m4 $x $y 1.18 1.18; crect m5 $x $y 1.60 1.60; crect via4 $x $y 1.18 1.18 }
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
#   xc       the row centre (default 0)
#   gap      the diffusion gap between fingers (default fgap)
#   sdmetal  full: metal1 over the whole of every S/D strip (default); pads: the
#            strips stay on li, with metal1 only at their via to the track.
#            pads cuts the coupling between the strips on either side of a
#            gate by more than half, for some li resistance in series.
# Returns a dict: ring (centre-line box of the ring), top and bottom (outer
# y of the ring), half (outer half width of the ring), xs (finger centres),
# sx (S/D strip offset from a finger centre), gy (gate bus offset from YC).
proc device_row {name dev yc fingers gside tracks rail {xc 0} {gap ""} {sdmetal full}} {
    global G fgap ring_w ring_clear trk_w
    if {$gap eq ""} { set gap $fgap }
    set cover [expr {$sdmetal eq "full" ? 100 : 0}]               ;# mcon coverage of the strips (%)
    upvar #0 $dev P
    set model $P(model)
    set w [expr {double($P(w)) / $P(nf)}]     ;# gencell w is per finger
    set l [expr {double($P(l))}]
    set pmos [string match "*pfet*" $model]
    set gtp [expr {$pmos ? $G(polycont_p) : $G(polycont_n)}]

    set cellname [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 1 viasrc $cover viadrn $cover viagate 100 full_metal 1]
    load $::cell

    set n [llength $fingers]
    set pitch [expr {$l + 2*$G(diffext) + $gap}]
    set sx [expr {$l/2.0 + $G(diffcont)}]                 ;# S/D strip centre from finger centre
    set gy [expr {$w/2.0 + $gtp}]                         ;# gate contact centre from YC
    set gvy [expr {$gy + 0.40}]                           ;# gate via1 / metal2 bus
    set dhw [expr {$l/2.0 + $G(diffext)}]                 ;# half width of a finger's diffusion

    set xs {}
    set gx [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set x [snapv [expr {$xc + ($i - ($n - 1) / 2.0) * $pitch}]]
        lappend xs $x
        lassign [lindex $fingers $i] kind left gate right
        getcell $cellname child 0 0 parent [um $x] [um $yc]
        identify ${name}_$i
        if {$kind eq "dummy"} {
            # DUMMY: metal1 over the whole finger ties drain, gate and source together
            set e [expr {$sx + $G(strip_hw)}]
            rect m1 [expr {$x - $e}] [expr {$yc - $gy - 0.115}] [expr {$x + $e}] [expr {$yc + $gy + 0.115}]
            # li strips need an mcon each to reach the metal1
            if {!$cover} {
                via_stack [expr {$x - $sx}] $yc li m1
                via_stack [expr {$x + $sx}] $yc li m1
            }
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
                via_stack $xx $y [expr {$cover ? "m1" : "li"}] m2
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
    set half [expr {[lindex $xs end] - $xc + $dhw + $ring_clear + $ring_w}]
    set hh [expr {$gvy + 0.20 + $ring_clear + $ring_w}]
    set ring [guard_ring [expr {$pmos ? "n" : "p"}] [expr {$xc - $half}] [expr {$yc - $hh}] [expr {$xc + $half}] [expr {$yc + $hh}]]
    # dummies at the row ends: metal1 bar to the ring
    foreach i [list 0 [expr {$n - 1}]] side {-1 1} {
        if {[lindex $fingers $i 0] eq "dummy"} {
            set x [lindex $xs $i]
            rect m1 $x [expr {$yc - 0.5}] [expr {$xc + $side * ($half - 0.1)}] [expr {$yc + 0.5}]
        }
    }
    puts "ROW $name: $model w=$w l=$l fingers=$n pitch=$pitch ring half-width=$half height=[expr {2*$hh}]"
    return [dict create ring $ring top [expr {$yc + $hh}] bottom [expr {$yc - $hh}] half $half \
        xs $xs sx $sx gy $gvy]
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
    load $::cell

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

# FINGER PATTERNS
# A finger is {device left_net gate_net right_net}. Left of the row centre the
# drain is on the right strip, right of the centre on the left strip.
proc finger {dev d g s pos half} {
    if {$pos < $half} { return [list $dev $s $g $d] }
    return [list $dev $d $g $s]
}
# the finger list of a row from a device-name pattern, with the drain, gate and
# source nets of each device taken from the global array role; a dummy at each end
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

# every device of a pattern has its centroid on the row centre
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

# WRITE: the cell as GDS, then leave Magic
proc write_cell {cell gds_out} {
    load $cell
    select top cell
    puts "CELL $cell bbox (internal) [box values]"
    file mkdir [file dirname $gds_out]
    gds write $gds_out
    puts "wrote $gds_out"
    quit -noprompt
}
