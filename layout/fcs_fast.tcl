source [file join [file dirname [info script]] draw.tcl]
set ::top fcs_fast
load fcs_fast -silent

set xc 30.0     ;# axis of every row
set gap 1.0     ;# diffusion to diffusion in a row

# units centred on the axis, diffusions centred on yc whichever side takes
# the gate contacts, drawn by mos or lean
proc centred {yc items {draw mos}} {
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
        $draw $inst $type $wf $l $nf [expr {$x + $half}] $y $side
        set x [expr {$x + 2 * $half + $::gap}]
    }
}

# pair unit as mos, but metal2 only on the middle 30 % of the source strips
# and none on the drains, which keeps metal2 off bp and bn along the fingers
proc lean {inst type wf l nf x y side} {
    mos $inst $type $wf $l $nf $x $y $side {viasrc 30 viadrn 0}
}

# drain strips of a lean unit up to a metal3 track at y
proc tap_drain {inst y} {
    for {set i 0} {$i <= $::nf($inst)} {incr i 2} {
        vias $::sd($inst,$i) $y 1 3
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

# tail rows, sources onto a track to the ring 1 um below each row's centre,
# drains onto the tail net 1 um above, gates on metal2 out to xbias
proc tail_rows {rows prefix suffixes net x1 x2 xbias} {
    set k 0
    foreach yc $rows {
        set units {}
        foreach suffix $suffixes {lappend units $prefix$k$suffix}
        foreach u $units {
            tap_sd $u s [expr {$yc - 1.0}]
            tap_sd $u d [expr {$yc + 1.0}]
            tap_g $u
        }
        set first [lindex $units 0]
        hwire m2 $::gl($first) [lindex $::gx($first) 0] $xbias 0.3
        ring_track [expr {$yc - 1.0}] $x1 $x2
        set last [lindex $units end]
        hwire m3 [expr {$yc + 1.0}] $::sd([lindex $units 0],0) $::sd($last,$::nf($last))
        vias $::trunk($net) [expr {$yc + 1.0}] 3 4
        incr k
    }
}

# pair row, 3-finger units in abba abba abba between dummies, so that y and
# x share one centroid on the axis. y gates above and x below in both rows
# give trunks of one length, and the tail track between bp and bn couples
# each to the quiet tail rather than to the other
proc pair_row {dev type wf yc tail} {
    set items [list [list ${dev}d0 $type $wf 0.45 1 t]]
    set count(1) 0
    set count(2) 0
    foreach d {1 2 2 1 1 2 2 1 1 2 2 1} {
        set name ${dev}${d}_$count($d)
        lappend items [list $name $type $wf 0.45 3 [expr {$d == 1 ? "t" : "b"}]]
        lappend units($d) $name
        incr count($d)
    }
    lappend items [list ${dev}d1 $type $wf 0.45 1 t]
    centred $yc $items lean

    foreach d {1 2} net {bp bn} gate {y x} y [list [expr {$yc - 1.2}] [expr {$yc + 1.2}]] {
        set first [lindex $units($d) 0]
        set last [lindex $units($d) end]
        foreach u $units($d) {
            tap_sd $u s $yc
            tap_drain $u $y
            tap_g $u
        }
        hwire m3 $y $::sd($first,0) $::sd($last,2)
        vias $::trunk($net) $y 3 4
        hwire m2 $::gl($first) [lindex $::gx($first) 0] [lindex $::gx($last) end] 0.3
        vias $::trunk($gate) $::gl($first) 2 4
    }
    hwire m3 $yc $::sd([lindex $items 1 0],1) $::sd([lindex $items end-1 0],3)
    vias $::trunk($tail) $yc 3 4
}

# metal4 trunks mirrored about the axis, tn and tp on it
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

# nmos pair mn1 (y) and mn2 (x), 3 um fingers
set yn 33.3
pair_row mn n 3 $yn tn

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
dummy_to_ring mnd0 [expr {$nx1 + 0.2}]
dummy_to_ring mnd1 [expr {$nx2 - 0.2}]

# tail sources to the ring, drains onto tn, vbfn out past the ring on metal2
set xbias [expr {$nx2 + 1.0}]
tail_rows $tn_rows mtn {a b} tn $nx1 $nx2 $xbias
vwire m2 $xbias $gl(mtn0a) $gl(mtn2a) 0.3

# pmos pair mp1 (y) and mp2 (x), 4 um fingers, in a well of its own on tp
set yp 43.05
pair_row mp p 4 $yp tp

set px1 [expr {$xc - 25.8}]
set px2 [expr {$xc + 25.8}]
set pring [list $px1 39.1 $px2 47.0]
rect nwell {*}$pring
ring n {*}$pring
dummy_to_ring mpd0 [expr {$px1 + 0.2}]
dummy_to_ring mpd1 [expr {$px2 - 0.2}]

ring_track $yp $px1 $px2

# pmos tail mtp, 10u/4u fingers in pairs, three units a row on two rows
# with the middle unit on the axis, in the vdd well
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

tail_rows $tp_rows mtp {a b c} tp $vx1 $vx2 $xbias
vwire m2 $xbias $gl(mtp0a) $gl(mtp1a) 0.3

# trunks
vwire m4 $trunk(tn) [expr {[lindex $tn_rows 0] + 1.0}] $yn 0.4
vwire m4 $trunk(bp) [expr {$yn - 1.2}] [expr {$yp - 1.2}] 0.4
vwire m4 $trunk(bn) [expr {$yn + 1.2}] [expr {$yp + 1.2}] 0.4
vwire m4 $trunk(y) $gl(mn1_0) $gl(mp1_0) 0.4
vwire m4 $trunk(x) $gl(mn2_0) $gl(mp2_0) 0.4
vwire m4 $trunk(tp) $yp [expr {[lindex $tp_rows 1] + 1.0}] 0.4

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
