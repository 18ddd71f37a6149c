source [file join [file dirname [info script]] draw.tcl]
set ::top fcs_fast
load fcs_fast -silent

set xc 30.0     ;# axis of every row
set gap 1.0     ;# diffusion to diffusion in a row

# units centred on the axis with their diffusions centred on yc, whichever
# side takes the gate contacts
proc centred {yc items} {
    set w [expr {-$::gap}]
    foreach it $items {
        lassign $it inst type wf l nf side
        set w [expr {$w + $nf * $l + ($nf - 1) * $::sd_gap + 0.68 + $::gap}]
    }
    set x [expr {$::xc - $w / 2.0}]
    foreach it $items {
        lassign $it inst type wf l nf side
        set half [expr {($nf * $l + ($nf - 1) * $::sd_gap + 0.68) / 2.0}]
        set y [expr {$side eq "t" ? $yc + $::shift : $yc - $::shift}]
        mos $inst $type $wf $l $nf [expr {$x + $half}] $y $side
        set x [expr {$x + 2 * $half + $::gap}]
    }
}

# dummy gate end to the ring side on metal1
proc dummy_to_ring {inst x} {
    tie_dummy $inst
    set y [expr {$::side($inst) eq "t" ? $::dtop($inst) - 0.05 : $::dbot($inst) + 0.05}]
    set xs [expr {$x < $::xc ? $::sd($inst,0) : $::sd($inst,$::nf($inst))}]
    rect m1 [expr {min($x, $xs)}] [expr {$y - 0.35}] [expr {max($x, $xs)}] [expr {$y + 0.35}]
}

# metal3 track across a ring, dropped to its metal1 sides
proc ring_track {y x1 x2} {
    set a [expr {$x1 + 0.18}]
    set b [expr {$x2 - 0.18}]
    hwire m3 $y $a $b
    vias $a $y 1 3
    vias $b $y 1 3
}

# metal4 trunks, mirrored about the axis; tn and tp share the axis
array set trunk [list tn $xc tp $xc bp [expr {$xc - 1.0}] bn [expr {$xc + 1.0}] \
    y [expr {$xc - 2.0}] x [expr {$xc + 2.0}]]

# nmos tail mtn, 8u/8u fingers in pairs, two units a row on three rows so
# that each row's halves sit either side of the axis
set tn_rows {5.6 15.65 25.7}
set k 0
foreach yc $tn_rows {
    centred $yc [list [list dnl$k n 8 8 1 t] [list mtn${k}a n 8 8 2 t] \
        [list mtn${k}b n 8 8 2 t] [list dnr$k n 8 8 1 t]]
    incr k
}

# nmos pair mn1 (y) and mn2 (x), 3-finger units in abba abba abba, so that
# both share one centroid on the axis; mn1 takes its gates above, mn2 below
set yn 33.3
set pattern {1 2 2 1 1 2 2 1 1 2 2 1}
set items [list {dnp0 n 3 0.45 1 t}]
set count(1) 0; set count(2) 0
set units(n1) {}; set units(n2) {}
foreach d $pattern {
    set name mn${d}_$count($d)
    lappend items [list $name n 3 0.45 3 [expr {$d == 1 ? "t" : "b"}]]
    lappend units(n$d) $name
    incr count($d)
}
lappend items {dnp1 n 3 0.45 1 t}
centred $yn $items

# substrate ring of the nmos rows, a wide vss rail below it
set nx1 [expr {$xc - 28.6}]
set nx2 [expr {$xc + 28.6}]
set nring [list $nx1 0.0 $nx2 37.2]
ring p {*}$nring
rect m1 $nx1 -2.0 $nx2 0.36

foreach k {0 1 2} {
    dummy_to_ring dnl$k [expr {$nx1 + 0.2}]
    dummy_to_ring dnr$k [expr {$nx2 - 0.2}]
}
dummy_to_ring dnp0 [expr {$nx1 + 0.2}]
dummy_to_ring dnp1 [expr {$nx2 - 0.2}]

# tail sources to the ring, drains onto tn
foreach yc $tn_rows k {0 1 2} {
    set y_vss [expr {$yc - 1.0}]
    set y_tn [expr {$yc + 1.0}]
    foreach u [list mtn${k}a mtn${k}b] {
        tap_sd $u s $y_vss
        tap_sd $u d $y_tn
    }
    ring_track $y_vss $nx1 $nx2
    hwire m3 $y_tn $sd(mtn${k}a,0) $sd(mtn${k}b,2)
    vias $trunk(tn) $y_tn 3 4
}

# pair tracks, bp and bn either side of tn as in the pmos row, so that each
# couples to the quiet tail node and not to the other
set y_nbp [expr {$yn - 1.0}]
set y_ntn $yn
set y_nbn [expr {$yn + 1.0}]
foreach u [concat $units(n1) $units(n2)] {tap_sd $u s $y_ntn}
foreach u $units(n1) {tap_sd $u d $y_nbp}
foreach u $units(n2) {tap_sd $u d $y_nbn}
set first [lindex $items 1 0]
set last [lindex $items end-1 0]
hwire m3 $y_ntn $sd($first,1) $sd($last,3)
hwire m3 $y_nbp $sd([lindex $units(n1) 0],0) $sd([lindex $units(n1) end],2)
hwire m3 $y_nbn $sd([lindex $units(n2) 0],0) $sd([lindex $units(n2) end],2)
vias $trunk(tn) $y_ntn 3 4
vias $trunk(bp) $y_nbp 3 4
vias $trunk(bn) $y_nbn 3 4

# gates: vbfn out past the ring on metal2, y and x up their trunks
set xbias [expr {$nx2 + 1.0}]
foreach k {0 1 2} {
    tap_g mtn${k}a
    tap_g mtn${k}b
    hwire m2 $gl(mtn${k}a) [lindex $gx(mtn${k}a) 0] $xbias 0.3
}
vwire m2 $xbias $gl(mtn0a) $gl(mtn2a) 0.3
foreach u [concat $units(n1) $units(n2)] {tap_g $u}
set u1 $units(n1); set u2 $units(n2)
hwire m2 $gl([lindex $u1 0]) [lindex $gx([lindex $u1 0]) 0] [lindex $gx([lindex $u1 end]) end] 0.3
hwire m2 $gl([lindex $u2 0]) [lindex $gx([lindex $u2 0]) 0] [lindex $gx([lindex $u2 end]) end] 0.3
vias $trunk(y) $gl([lindex $u1 0]) 2 4
vias $trunk(x) $gl([lindex $u2 0]) 2 4

# pmos pair mp1 (y) and mp2 (x) as the nmos pair, 4 um fingers, in a well
# of its own on tp; gates again y above and x below so that the y and x
# trunks come out the same length
set yp 43.05
set items [list {dpp0 p 4 0.45 1 t}]
set count(1) 0; set count(2) 0
set units(p1) {}; set units(p2) {}
foreach d $pattern {
    set name mp${d}_$count($d)
    lappend items [list $name p 4 0.45 3 [expr {$d == 1 ? "t" : "b"}]]
    lappend units(p$d) $name
    incr count($d)
}
lappend items {dpp1 p 4 0.45 1 t}
centred $yp $items

set px1 [expr {$xc - 25.8}]
set px2 [expr {$xc + 25.8}]
set pring [list $px1 39.1 $px2 47.0]
rect nwell {*}$pring
ring n {*}$pring
dummy_to_ring dpp0 [expr {$px1 + 0.2}]
dummy_to_ring dpp1 [expr {$px2 - 0.2}]

set y_pbp [expr {$yp - 1.0}]
set y_ptp $yp
set y_pbn [expr {$yp + 1.0}]
foreach u [concat $units(p1) $units(p2)] {tap_sd $u s $y_ptp}
foreach u $units(p1) {tap_sd $u d $y_pbp}
foreach u $units(p2) {tap_sd $u d $y_pbn}
ring_track $y_ptp $px1 $px2
hwire m3 $y_pbp $sd([lindex $units(p1) 0],0) $sd([lindex $units(p1) end],2)
hwire m3 $y_pbn $sd([lindex $units(p2) 0],0) $sd([lindex $units(p2) end],2)
vias $trunk(tp) $y_ptp 3 4
vias $trunk(bp) $y_pbp 3 4
vias $trunk(bn) $y_pbn 3 4

foreach u [concat $units(p1) $units(p2)] {tap_g $u}
set u1 $units(p1); set u2 $units(p2)
hwire m2 $gl([lindex $u1 0]) [lindex $gx([lindex $u1 0]) 0] [lindex $gx([lindex $u1 end]) end] 0.3
hwire m2 $gl([lindex $u2 0]) [lindex $gx([lindex $u2 0]) 0] [lindex $gx([lindex $u2 end]) end] 0.3
vias $trunk(y) $gl([lindex $u1 0]) 2 4
vias $trunk(x) $gl([lindex $u2 0]) 2 4

# pmos tail mtp, 10u/4u fingers in pairs, three units a row on two rows,
# the middle unit on the axis; vdd well and ring
set tp_rows {56.7 68.75}
set k 0
foreach yc $tp_rows {
    centred $yc [list [list dpl$k p 10 4 1 t] [list mtp${k}a p 10 4 2 t] \
        [list mtp${k}b p 10 4 2 t] [list mtp${k}c p 10 4 2 t] [list dpr$k p 10 4 1 t]]
    incr k
}
set vx1 [expr {$xc - 21.6}]
set vx2 [expr {$xc + 21.6}]
set vring [list $vx1 50.3 $vx2 75.8]
rect nwell {*}$vring
ring n {*}$vring
rect m1 $vx1 75.44 $vx2 77.8
foreach k {0 1} {
    dummy_to_ring dpl$k [expr {$vx1 + 0.2}]
    dummy_to_ring dpr$k [expr {$vx2 - 0.2}]
}

foreach yc $tp_rows k {0 1} {
    set y_vdd [expr {$yc - 1.0}]
    set y_tp [expr {$yc + 1.0}]
    foreach u [list mtp${k}a mtp${k}b mtp${k}c] {
        tap_sd $u s $y_vdd
        tap_sd $u d $y_tp
        tap_g $u
    }
    ring_track $y_vdd $vx1 $vx2
    hwire m3 $y_tp $sd(mtp${k}a,0) $sd(mtp${k}c,2)
    vias $trunk(tp) $y_tp 3 4
    hwire m2 $gl(mtp${k}a) [lindex $gx(mtp${k}a) 0] $xbias 0.3
}
vwire m2 $xbias $gl(mtp0a) $gl(mtp1a) 0.3

# trunks
vwire m4 $trunk(tn) [expr {[lindex $tn_rows 0] + 1.0}] $y_ntn 0.4
vwire m4 $trunk(bp) $y_nbp $y_pbp 0.4
vwire m4 $trunk(bn) $y_nbn $y_pbn 0.4
vwire m4 $trunk(y) $gl([lindex $units(n1) 0]) $gl([lindex $units(p1) 0]) 0.4
vwire m4 $trunk(x) $gl([lindex $units(n2) 0]) $gl([lindex $units(p2) 0]) 0.4
vwire m4 $trunk(tp) $y_ptp [expr {[lindex $tp_rows 1] + 1.0}] 0.4

# ports
pin vdd m1 $xc 76.8
pin vss m1 $xc -1.0
pin y m4 $trunk(y) [expr {$yn + 5.0}]
pin x m4 $trunk(x) [expr {$yn + 5.0}]
pin bp m4 $trunk(bp) [expr {$yn + 5.0}]
pin bn m4 $trunk(bn) [expr {$yn + 5.0}]
pin vbfn m2 $xbias $gl(mtn1a)
pin vbfp m2 $xbias $gl(mtp0a)

finish
