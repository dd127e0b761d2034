# PARAMETERS
source build/pga_gm/params.tcl

set cell pga_gm
set gds_out build/gds/pga_gm.gds

source layout/draw.tcl

# START
drc off
snap internal
cellname create $cell
load $cell

# FINGER PATTERNS (common centroid, mirror symmetric, dummies at both ends)
# devices by role: name -> {drain gate source}
array set role {
    M1P {xp gp sp}  M1N {xn gn sn}
    M2P {xp vbp vdd} M2N {xn vbp vdd}
    M6P {sp xp vss} M6N {sn xn vss}
    M8P {outp xp vss} M8N {outn xn vss}
    MSW {ta rs tb}
}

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
write_cell $cell $gds_out
