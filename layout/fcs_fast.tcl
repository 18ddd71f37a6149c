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
# and none on the drains, which keeps metal2 off the drains along the fingers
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
# an n-well with its ring, the row's end dummies tied to it
proc well_ring {box left right} {
    rect nwell {*}$box
    ring n {*}$box
    dummy_to_ring $left [expr {[lindex $box 0] + 0.2}]
    dummy_to_ring $right [expr {[lindex $box 2] - 0.2}]
}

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
# give trunks of one length, and the tail track between the two drain
# tracks couples each to the quiet tail rather than to the other
proc pair_row {dev type wf yc tail drains} {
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

    foreach d {1 2} net $drains gate {y x} y [list [expr {$yc - 1.2}] [expr {$yc + 1.2}]] {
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

# cascode row, one 6-finger unit a side at xc -/+ off with a dummy outside
# each, so that the y and x trunks pass between them. the odd strips are the
# drains, three inner ones a unit, and take no metal2: only a via stack each
# to the gn track. the even strips go to the track of the pair's drain.
# contacts on the middle 40 % of the strips halve the metal1 that couples gn
# to the gates and to the source strips; the tracks must stay on that part
proc cascode_row {dev type wf yc side off ysrc ygn} {
    set l 0.45
    set half [expr {(6 * $l + 5 * $::sd_gap + 0.68) / 2.0}]
    set dhalf [expr {($l + 0.68) / 2.0}]
    set y [expr {$side eq "t" ? $yc + $::shift : $yc - $::shift}]
    set bare {viasrc 0 viadrn 0}
    foreach k {1 2} sign {-1 1} dummy {dl dr} {
        set u $dev$k
        set x [expr {$::xc + $sign * $off}]
        mos $u $type $wf $l 6 $x $y $side [concat $bare diffcov 40]
        mos $dev$dummy $type $wf $l 1 [expr {$x + $sign * ($half + $::gap + $dhalf)}] $y $side $bare
        foreach i {0 2 4 6} {vias $::sd($u,$i) $ysrc 1 3}
        foreach i {1 3 5} {vias $::sd($u,$i) $ygn 1 3}
        hwire m3 $ysrc $::sd($u,0) $::sd($u,6)
        hwire m3 $ygn $::sd($u,1) $::sd($u,5)
        vias $::sd($u,3) $ysrc 3 4
        vias $::sd($u,3) $ygn 3 4
        tap_g $u
    }
    hwire m2 $::gl(${dev}1) [lindex $::gx(${dev}1) 0] $::xbias 0.3
}

# metal4 trunks mirrored about the axis, tn and tp on it; each side's
# internal drains and gn node on one column above its cascodes
set off 5.64
array set trunk [list tn $xc tp $xc y [expr {$xc - 2.0}] x [expr {$xc + 2.0}] \
    cnx [expr {$xc - $off}] cnz [expr {$xc + $off}] cpx [expr {$xc - $off}] cpz [expr {$xc + $off}] \
    gnx [expr {$xc - $off}] gnz [expr {$xc + $off}]]
set xbias [expr {$xc + 29.6}]    ;# bias gate lines end past the nmos ring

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
pair_row mn n 3 $yn tn {cnx cnz}

# nmos cascodes mcn1 (x side) and mcn2 (z side), gates below on vfcn 1 um
# above the pair's y line, gn tracks on top towards the pmos cascodes
set ycn [expr {$yn + 5.6}]
set ygnn [expr {$ycn + 0.5}]
cascode_row mcn n 4 $ycn b $off [expr {$ycn - 0.5}] $ygnn

# substrate ring of the nmos rows, a wide vss rail below it
set nx1 [expr {$xc - 28.6}]
set nx2 [expr {$xc + 28.6}]
set ntop [expr {$ycn + 3.4}]
set nring [list $nx1 0.0 $nx2 $ntop]
ring p {*}$nring
rect m1 $nx1 -2.0 $nx2 0.36

# tie from the ring's top down between the cascodes, since the ring's top
# alone is over 20 um from the upper tail row (LU.b)
set tx1 [expr {$xc - 0.18}]
set tx2 [expr {$xc + 0.18}]
set ty1 [expr {$ycn - 1.6}]
rect hvpsd $tx1 $ty1 $tx2 $ntop
rect hvpsc [expr {$tx1 + 0.07}] [expr {$ty1 + 0.07}] [expr {$tx2 - 0.07}] [expr {$ntop - 0.07}]
rect m1 $tx1 $ty1 $tx2 $ntop

foreach k {0 1 2} {
    dummy_to_ring dnl$k [expr {$nx1 + 0.2}]
    dummy_to_ring dnr$k [expr {$nx2 - 0.2}]
}
dummy_to_ring mnd0 [expr {$nx1 + 0.2}]
dummy_to_ring mnd1 [expr {$nx2 - 0.2}]
dummy_to_ring mcndl [expr {$nx1 + 0.2}]
dummy_to_ring mcndr [expr {$nx2 - 0.2}]

# tail sources to the ring, drains onto tn, vbfn out past the ring on metal2
tail_rows $tn_rows mtn {a b} tn $nx1 $nx2 $xbias
vwire m2 $xbias $gl(mtn0a) $gl(mtn2a) 0.3

# pmos cascodes mcp1 and mcp2 in a vdd well of their own, gates above on
# vfcp, gn tracks below towards the nmos cascodes
set cy1 [expr {$ntop + 1.9}]
set ycp [expr {$cy1 + 4.4}]
set ygnp [expr {$ycp - 0.8}]
cascode_row mcp p 6 $ycp t $off [expr {$ycp + 0.8}] $ygnp

set cx1 [expr {$xc - 11.8}]
set cx2 [expr {$xc + 11.8}]
set cy2 [expr {$ycp + 4.95}]
set cring [list $cx1 $cy1 $cx2 $cy2]
well_ring $cring mcpdl mcpdr

# pmos pair mp1 (y) and mp2 (x), 4 um fingers, in a well of its own on tp
set py1 [expr {$cy2 + 3.3}]
set yp [expr {$py1 + 3.95}]
pair_row mp p 4 $yp tp {cpx cpz}

set px1 [expr {$xc - 25.8}]
set px2 [expr {$xc + 25.8}]
set pring [list $px1 $py1 $px2 [expr {$py1 + 7.9}]]
well_ring $pring mpd0 mpd1

ring_track $yp $px1 $px2

# pmos tail mtp, 10u/4u fingers in pairs, three units a row on two rows
# with the middle unit on the axis, in the vdd well
set vy1 [expr {[lindex $pring 3] + 3.3}]
set tp_rows [list [expr {$vy1 + 6.4}] [expr {$vy1 + 18.45}]]
set k 0
foreach yc $tp_rows {
    centred $yc [list [list dpl$k p 10 4 1 t] [list mtp${k}a p 10 4 2 t] \
        [list mtp${k}b p 10 4 2 t] [list mtp${k}c p 10 4 2 t] [list dpr$k p 10 4 1 t]]
    incr k
}
set vx1 [expr {$xc - 21.6}]
set vx2 [expr {$xc + 21.6}]
set vy2 [expr {$vy1 + 25.5}]
set vring [list $vx1 $vy1 $vx2 $vy2]
rect nwell {*}$vring
ring n {*}$vring
rect m1 $vx1 [expr {$vy2 - 0.36}] $vx2 [expr {$vy2 + 2.0}]
foreach k {0 1} {
    dummy_to_ring dpl$k [expr {$vx1 + 0.2}]
    dummy_to_ring dpr$k [expr {$vx2 - 0.2}]
}

tail_rows $tp_rows mtp {a b c} tp $vx1 $vx2 $xbias
vwire m2 $xbias $gl(mtp0a) $gl(mtp1a) 0.3

# the cascode well's ring up the left side to the vdd ring; it carries no
# current, so metal1 of the ring's width does
set sx [expr {$nx1 + 0.18}]
hwire m1 [expr {$cy2 - 0.18}] $sx $cx1 0.36
vwire m1 $sx [expr {$cy2 - 0.18}] [expr {$vy1 + 0.18}] 0.36
hwire m1 [expr {$vy1 + 0.18}] $sx $vx1 0.36

# trunks; gnx and gnz only span the gap between the cascode rows
vwire m4 $trunk(tn) [expr {[lindex $tn_rows 0] + 1.0}] $yn 0.4
vwire m4 $trunk(cnx) [expr {$yn - 1.2}] [expr {$ycn - 0.5}] 0.4
vwire m4 $trunk(cnz) [expr {$yn + 1.2}] [expr {$ycn - 0.5}] 0.4
vwire m4 $trunk(gnx) $ygnn $ygnp 0.4
vwire m4 $trunk(gnz) $ygnn $ygnp 0.4
vwire m4 $trunk(cpx) [expr {$ycp + 0.8}] [expr {$yp - 1.2}] 0.4
vwire m4 $trunk(cpz) [expr {$ycp + 0.8}] [expr {$yp + 1.2}] 0.4
vwire m4 $trunk(y) $gl(mn1_0) $gl(mp1_0) 0.4
vwire m4 $trunk(x) $gl(mn2_0) $gl(mp2_0) 0.4
vwire m4 $trunk(tp) $yp [expr {[lindex $tp_rows 1] + 1.0}] 0.4

# ports
pin vdd m1 $xc [expr {$vy2 + 1.0}]
pin vss m1 $xc -1.0
pin y m4 $trunk(y) [expr {$yn + 5.0}]
pin x m4 $trunk(x) [expr {$yn + 5.0}]
pin gnx m4 $trunk(gnx) [expr {($ygnn + $ygnp) / 2.0}]
pin gnz m4 $trunk(gnz) [expr {($ygnn + $ygnp) / 2.0}]
pin vbfn m2 $xbias $gl(mtn1a)
pin vbfp m2 $xbias $gl(mtp0a)
pin vfcp m2 $xbias $gl(mcp1)
pin vfcn m2 $xbias $gl(mcn1)

finish
