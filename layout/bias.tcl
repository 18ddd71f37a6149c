source [file join [file dirname [info script]] draw.tcl]
set ::top bias
load bias -silent

set x0 0.6      ;# left edge of the left column's rings
set gap 1.0     ;# diffusion to diffusion in a row
set pitch 0.7   ;# gate lines and tracks
set xrow(l) 2.6
set xmax(l) 0.0
set xmax(r) 0.0

# rows of units with their gates at the top. the gate lines run above on
# metal2, drains and sources drop on metal2 to metal3 tracks below, and
# terminals on the row's supply drop on metal1 to a rail under the tracks.
# rows of the left column wire to the channel on their right, rows of the
# right column to it on their left. items {inst type wf l nf gate drain
# source}, a dummy has "-" for its nets
set rows {}
proc unit_row {side yb supply items} {
    set gates {}
    set tracks {}
    set hmax 0.0
    foreach it $items {
        lassign $it inst type wf l nf g d s
        set hmax [expr {max($hmax, $wf)}]
        if {$g eq "-"} continue
        if {$g ni $gates} {lappend gates $g}
        foreach n [list $d $s] {
            if {$n ne $supply && $n ni $tracks} {lappend tracks $n}
        }
    }
    set rail [expr {$yb + 0.3}]
    set dbot [expr {$rail + 1.55 + $::pitch * ([llength $tracks] - 1)}]
    set dtop [expr {$dbot + $hmax}]
    set x $::xrow($side)
    foreach it $items {
        lassign $it inst type wf l nf
        set half [expr {($nf * $l + ($nf - 1) * $::sd_gap + 0.68) / 2.0}]
        mos $inst $type $wf $l $nf [expr {$x + $half}] [expr {$dtop - $wf / 2.0 + $::shift}] t
        set x [expr {$x + 2 * $half + $::gap}]
    }
    lappend ::rows [list $side $items $supply $gates $tracks $rail $dbot $dtop]
    set ::xmax($side) [expr {max($::xmax($side), $x - $::gap)}]
    return [expr {$dtop + 0.55 + $::pitch * ([llength $gates] - 1) + 0.19}]
}


# a wire on metal2 or metal3 from the devices at x to the net's metal4 trunk.
# from the right column it climbs to metal5 past the last trunk and crosses
# the channel there, clear of the left column's wires
proc link {side net y x layer} {
    set w [expr {$layer == 2 ? 0.3 : 0.4}]
    if {$side eq "l"} {
        hwire m$layer $y $x $::trunk($net) $w
        vias $::trunk($net) $y $layer 4
    } else {
        hwire m$layer $y $::xstack $x $w
        vias $::xstack $y $layer 5 h
        hwire m5 $y $::trunk($net) $::xstack 0.4
        vias $::trunk($net) $y 4 5
    }
    lappend ::reach($net) $y
}

# the far end of a wire, seen from the channel
proc far {side xs} {
    expr {$side eq "l" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}
}

proc wire_row {row x1 x2} {
    lassign $row side items supply gates tracks rail dbot dtop
    # the rail is a tie strip as well, for the latch-up distance
    set kind [expr {$supply eq "vss" ? "p" : "n"}]
    rect hv${kind}sd $x1 [expr {$rail - 0.18}] $x2 [expr {$rail + 0.18}]
    rect hv${kind}sc $x1 [expr {$rail - 0.11}] $x2 [expr {$rail + 0.11}]
    hwire m1 $rail $x1 $x2 0.6
    set gl [expr {$dtop + 0.55}]
    foreach it $items {
        lassign $it inst type wf l nf g d s
        if {$g eq "-"} {
            tie_dummy $inst
            vwire m1 $::sd($inst,0) $rail [expr {$::dbot($inst) + 0.2}] 0.3
            continue
        }
        set yg [expr {$gl + $::pitch * [lsearch $gates $g]}]
        foreach gx $::gx($inst) {
            rect m1 [expr {$gx - 0.15}] [expr {$dtop + 0.14}] [expr {$gx + 0.15}] [expr {$yg + 0.19}]
            vias $gx $yg 1 2
            lappend ends(g,$g) $gx
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set n [expr {$i % 2 ? $s : $d}]
            set sx $::sd($inst,$i)
            if {$n eq $supply} {
                vwire m1 $sx $rail [expr {$::dbot($inst) + 0.2}] 0.3
            } else {
                set yt [expr {$dbot - 0.75 - $::pitch * [lsearch $tracks $n]}]
                vwire m2 $sx $yt [expr {$::dbot($inst) + 0.3}] 0.3
                vias $sx $yt 2 3
                lappend ends(t,$n) $sx
            }
        }
    }
    foreach g $gates {
        link $side $g [expr {$gl + $::pitch * [lsearch $gates $g]}] [far $side $ends(g,$g)] 2
    }
    foreach n $tracks {
        link $side $n [expr {$dbot - 0.75 - $::pitch * [lsearch $tracks $n]}] [far $side $ends(t,$n)] 3
    }
}

# poly resistors as series segments standing on ybot, each resistor's
# segments side by side and joined alternately at the top and the bottom, so
# that both its ends come out at the bottom; items {name net1 net2 length
# count}, dummies {name - - length 1}. every head the split adds is worth
# 0.135 um of body in the kit's model, so the segments are that much shorter
# and the chain simulates as the schematic's one resistor
set resistors {}
proc seg_length {length count} {
    expr {round(($length - 0.135 * (2 * $count - 2)) / $count / 0.005) * 0.005}
}
proc res_group {x ybot w items} {
    set p [expr {$w + 0.48}]
    foreach it $items {
        lassign $it name a b length count
        set l [seg_length $length $count]
        set segs {}
        for {set k 0} {$k < $count} {incr k} {
            place $name$k sg13g2::rppd $x [expr {$ybot + $l / 2.0}] [list w $w l $l bar 0 guard 0]
            lappend segs $x
            set x [expr {$x + $p}]
        }
        lappend ::resistors [list $name $a $b $l $segs $ybot $w]
    }
    return [expr {$x - $p}]
}

proc wire_res {res ytracks yring} {
    lassign $res name a b l segs ybot w
    set yh0 [expr {$ybot - 0.24}]
    set yh1 [expr {$ybot + $l + 0.24}]
    set hw [expr {$w / 2.0 - 0.1}]
    if {$a eq "-"} {
        # dummy heads to the substrate ring, the top one by a metal1 spine beside it
        set x [lindex $segs 0]
        set sx [expr {$x + $::res_spine($name)}]
        vwire m1 $x $yring $yh0 0.4
        vwire m1 $sx $yring $yh1 0.4
        hwire m1 $yh1 $x $sx 0.3
        return
    }
    for {set k 0} {$k < [llength $segs] - 1} {incr k} {
        set y [expr {$k % 2 ? $yh0 : $yh1}]
        set xa [lindex $segs $k]
        set xb [lindex $segs [expr {$k + 1}]]
        rect m1 [expr {$xa - $hw}] [expr {$y - 0.145}] [expr {$xb + $hw}] [expr {$y + 0.145}]
    }
    foreach n [list $a $b] x [list [lindex $segs 0] [lindex $segs end]] {
        if {$n eq "vss"} {
            vwire m1 $x $yring $yh0 0.4
        } else {
            set yt [dict get $ytracks $n]
            vwire m2 $x $yt $yh0 0.3
            vias $x $yt 2 3
            lappend ::res_ends($n) $x
        }
    }
}

# left column, nmos rows in one substrate ring
set yr0 0.6
set yb [expr {$yr0 + 0.8}]

# iref mirror about the reference, and beside it the cascode replicas, the
# constant-gm diode and the start-up. every device keeps the schematic's
# finger width, because the kit's narrow-width shift moves a mirror ratio by
# several percent when a device is split into narrower fingers
set yb [unit_row l $yb vss {
    {na0 n 2.8 1 1 - - -} {mnc2 n 2.8 1 1 iref vbc2 vss} {mnp n 3.5 1 1 iref vb2 vss}
    {mref n 4 1 1 iref iref vss} {msy n 4 1 1 iref ny vss}
    {mnd n 1 2.85 1 iref vbdac vss} {na1 n 1 2.85 1 - - -}
    {nm0 n 5 0.5 1 - - -} {mc1 n 5 0.5 1 vbc1 vbc1 c1} {mny n 10 0.5 1 y vdd ny}
    {mgn n 8 8 1 vbfn vbfn vss} {mss n 6 2.7 1 cgn st vss} {msu n 1 1 1 st vbfp vss}
    {nm1 n 1 1 1 - - -}}]

# constant-gm core, mg1 (a) and mg2 (b) in units of two 6 um fingers, six
# rows with one a each, placed point-symmetric about the array's centre so
# that both devices share it
set k 0
set r 0
foreach pattern {{b a b b b} {b b b a b} {b b a b b} {b b a b b} {b a b b b} {b b b a b}} {
    set items [list [list ng$r.0 n 6 2.7 1 - - -]]
    foreach u $pattern {
        if {$u eq "a"} {
            lappend items [list mg1_$k n 6 2.7 2 cgn cgn vss]
        } else {
            lappend items [list mg2_$k n 6 2.7 2 cgn vbfp cgr]
        }
        incr k
    }
    lappend items [list ng$r.1 n 6 2.7 1 - - -]
    set yb [unit_row l [expr {$yb + 0.6}] vss $items]
    incr r
}

# conveyor reference line
set yb [unit_row l [expr {$yb + 0.6}] vss {
    {nt0 n 2 2 1 - - -} {mtm n 2 2 2 vbt vbt tr} {mtr n 19.5 6 4 tr tr trs} {nt1 n 19.5 6 1 - - -}}]
set ytop_n [expr {$yb + 1.2}]

# channel, one metal4 trunk a net
set nets {vss vdd iref y vb2 vbc1 vbc2 vbfn vbfp vbfg vbt vbdac
          c1 ny py2 py c2 cgn cgr st tr trs}
set tx [expr {$xmax(l) + 2.0 + 1.6}]
foreach n $nets {
    set trunk($n) $tx
    set tx [expr {$tx + 0.8}]
}
set xstack [expr {$tx + 0.2}]
set xr0 [expr {$xstack + 1.6}]
set xrow(r) [expr {$xr0 + 2.0}]

# right column, resistors in a substrate ring of their own
set rtracks {c1 ny py2 py c2 cgr trs}
set ytracks {}
set k 0
foreach n $rtracks {
    dict set ytracks $n [expr {$yr0 + 1.2 + $pitch * ([llength $rtracks] - 1 - $k)}]
    incr k
}
set ybot [expr {$yr0 + 1.2 + $pitch * ([llength $rtracks] - 1) + 1.0}]

# the long cascode-bias resistors of 1 um in one group, rc1 in 6
# segments, rpy in 2, rc2 in 4, with a dummy at each end so that every
# segment has a like neighbour on both sides
set res_spine(rd0) -1.2
set res_spine(rd1) 1.2
set xa [res_group $xrow(r) $ybot 1 [list [list rd0 - - [seg_length 230 6] 1] {rc1_ c1 ny 230 6} \
    {rpy_ py2 py 38 2} {rc2_ py c2 162 4} [list rd1 - - [seg_length 162 4] 1]]]
# the 2 um resistors, rg in 2 segments for the constant-gm cell and rtr in
# 4 for the conveyor reference line, dummies as above
set res_spine(rd2) -1.7
set res_spine(rd3) 1.7
set xb [res_group [expr {$xa + 4.2}] $ybot 2 [list [list rd2 - - [seg_length 43.6 2] 1] \
    {rg_ cgr vss 43.6 2} {rtr_ trs vss 153 4} [list rd3 - - [seg_length 153 4] 1]]]
set ytop_s [expr {$ybot + [seg_length 162 4] + 1.2}]

# mpy in a well of its own on py2, beside the resistors and below their
# shortest heads, so that its wires cross the group over the bodies alone
set xq0 [expr {$xb + 3.0}]
set yq0 [expr {$ybot + 1.0}]
set xrow(r) [expr {$xq0 + 2.0}]
set yb [unit_row r [expr {$yq0 + 0.8}] py2 {
    {pq0 p 10 0.5 1 - - -} {mpy p 10 0.5 1 y vss py} {pq1 p 10 0.5 1 - - -}}]
set qring [list $xq0 $yq0 [expr {$::sd(pq1,1) + 2.0}] [expr {$yb + 1.2}]]
set xmax(r) [expr {[lindex $qring 2] + 2.5}]
set xrow(r) [expr {$xr0 + 2.0}]

# pmos rows in one vdd well: the vb2 mirror about its diode, the vbc2 diode,
# the constant-gm mirror about its diode, whole fingers as above
set yp0 [expr {$ytop_s + 3.5}]
set yb [unit_row r [expr {$yp0 + 0.8}] vdd {
    {pa0 p 5 1 1 - - -} {mpc1 p 5 1 1 vb2 vbc1 vdd} {mpt p 10 1 1 vb2 vbt vdd}
    {mpref p 10 1 1 vb2 vb2 vdd} {mpc2 p 14 1 1 vb2 py2 vdd}
    {mst p 1 4 1 vb2 st vdd} {pa1 p 1 4 1 - - -}
    {pc0 p 10 0.5 1 - - -} {mc2 p 10 0.5 1 vbc2 vbc2 c2} {pc1 p 10 0.5 1 - - -}
    {pg0 p 10 4 1 - - -} {mg5 p 10 4 1 vbfp vbfn vdd} {mg3 p 10 4 1 vbfp vbfp vdd}
    {mg4 p 10 4 1 vbfg cgn vdd} {pg1 p 10 4 1 - - -}}]
# dac diode, 32 fingers of 1 um in eight rows
foreach r {0 1 2 3 4 5 6 7} {
    set yb [unit_row r [expr {$yb + 0.6}] vdd [list \
        [list pd$r.0 p 1 8 1 - - -] [list mpd_$r p 1 8 4 vbdac vbdac vdd] [list pd$r.1 p 1 8 1 - - -]]]
}
set ytop_p [expr {$yb + 1.2}]

# rings, each tied to its net's trunk at a bottom corner by the channel
set xr2 [expr {$xmax(r) + 2.0}]
set nring [list $x0 $yr0 [expr {$xmax(l) + 2.0}] $ytop_n]
set sring [list $xr0 $yr0 $xr2 $ytop_s]
set pring [list $xr0 $yp0 $xr2 $ytop_p]
foreach r [list $nring $sring] {
    ring p {*}$r
}
foreach r [list $qring $pring] {
    lassign $r a b c d
    rect nwell $a $b $c $d
    ring n $a $b $c $d
}
foreach {r n col} [list $nring vss l $qring py2 r $sring vss r $pring vdd r] {
    lassign $r a b c d
    set yy [expr {$b + 0.18}]
    set xx [expr {$col eq "l" ? $c - 0.18 : $a + 0.18}]
    vias $xx $yy 1 3
    link $col $n $yy $xx 3
}

# rows, rails from ring to ring
foreach row $rows {
    set supply [lindex $row 2]
    set ring [dict get [list vss $nring py2 $qring vdd $pring] $supply]
    wire_row $row [expr {[lindex $ring 0] + 0.2}] [expr {[lindex $ring 2] - 0.2}]
}

# resistors, tracks under them
foreach res $resistors {wire_res $res $ytracks [expr {$yr0 + 0.2}]}
foreach n $rtracks {
    link r $n [dict get $ytracks $n] [far r $res_ends($n)] 3
}

# trunks and ports
set ytop [expr {max($ytop_n, $ytop_p) + 1.0}]
foreach n $nets {
    set ylo [tcl::mathfunc::min {*}$reach($n)]
    set yhi [tcl::mathfunc::max {*}$reach($n)]
    if {$n in {vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfg vbt vbdac}} {
        set yhi $ytop
        pin $n m4 $trunk($n) $ytop
    }
    vwire m4 $trunk($n) $ylo $yhi 0.4
}

finish
