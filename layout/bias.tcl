source [file join [file dirname [info script]] draw.tcl]
set ::top bias
load bias -silent

set x0 0.6      ;# left edge of every ring
set xrow 2.6    ;# first diffusion of every row
set gap 1.0     ;# diffusion to diffusion in a row
set pitch 0.7   ;# gate lines and tracks

# rows of units with their gates at the top. the gate lines run above on
# metal2, drains and sources drop on metal2 to metal3 tracks below, and
# terminals on the row's supply drop on metal1 to a rail under the tracks.
# items {inst type wf l nf gate drain source}, a dummy has "-" for its nets
set rows {}
set xmax 0.0
proc unit_row {yb supply items} {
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
    set x $::xrow
    foreach it $items {
        lassign $it inst type wf l nf
        set half [expr {($nf * $l + ($nf - 1) * $::sd_gap + 0.68) / 2.0}]
        mos $inst $type $wf $l $nf [expr {$x + $half}] [expr {$dtop - $wf / 2.0 + $::shift}] t
        set x [expr {$x + 2 * $half + $::gap}]
    }
    lappend ::rows [list $items $supply $gates $tracks $rail $dbot $dtop]
    set ::xmax [expr {max($::xmax, $x - $::gap)}]
    return [expr {$dtop + 0.55 + $::pitch * ([llength $gates] - 1) + 0.19}]
}

# metal4 trunk of a net in the channel, and the heights it reaches
proc reach {net y} {
    lappend ::reach($net) $y
}

proc wire_row {row x1 x2} {
    lassign $row items supply gates tracks rail dbot dtop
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
            lappend left(g,$g) $gx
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
                lappend left(t,$n) $sx
            }
        }
    }
    foreach g $gates {
        set yg [expr {$gl + $::pitch * [lsearch $gates $g]}]
        hwire m2 $yg [tcl::mathfunc::min {*}$left(g,$g)] $::trunk($g) 0.3
        vias $::trunk($g) $yg 2 4
        reach $g $yg
    }
    foreach n $tracks {
        set yt [expr {$dbot - 0.75 - $::pitch * [lsearch $tracks $n]}]
        hwire m3 $yt [tcl::mathfunc::min {*}$left(t,$n)] $::trunk($n)
        vias $::trunk($n) $yt 3 4
        reach $n $yt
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
            lappend ::res_left($n) $x
        }
    }
}

# channel, one metal4 trunk a net
set nets {vss vdd iref y vb2 vbc1 vbc2 vbfn vbfp vbfg vbt vbdac
          c1 ny py2 py c2 cgn cgr st tr trs}

# substrate ring: resistors at the bottom, nmos rows above
set yr0 0.6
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
set xa [res_group 2.6 $ybot 1 [list [list rd0 - - [seg_length 230 6] 1] {rc1_ c1 ny 230 6} \
    {rpy_ py2 py 38 2} {rc2_ py c2 162 4} [list rd1 - - [seg_length 162 4] 1]]]
# the 2 um resistors, rg in 2 segments for the constant-gm cell and rtr in
# 4 for the conveyor reference line, dummies as above
set res_spine(rd2) -1.7
set res_spine(rd3) 1.7
set xb [res_group [expr {$xa + 4.2}] $ybot 2 [list [list rd2 - - [seg_length 43.6 2] 1] \
    {rg_ cgr vss 43.6 2} {rtr_ trs vss 153 4} [list rd3 - - [seg_length 153 4] 1]]]
set xmax [expr {$xb + 2.5}]
set yb [expr {$ybot + [seg_length 162 4] + 1.2}]

# iref mirror, one row about the reference; every device keeps the
# schematic's finger width, because the kit's narrow-width shift moves the
# ratios by several percent when a device is split into narrower fingers
set yb [unit_row $yb vss {
    {na0 n 2.8 1 1 - - -} {mnc2 n 2.8 1 1 iref vbc2 vss} {mnp n 3.5 1 1 iref vb2 vss}
    {mref n 4 1 1 iref iref vss} {msy n 4 1 1 iref ny vss}
    {mnd n 1 2.85 1 iref vbdac vss} {na1 n 1 2.85 1 - - -}}]

# constant-gm core, mg1 (a) and mg2 (b) in units of two 6 um fingers, three
# rows of b b a b b b b a b b, so that both sit on the array's centre
set k 0
foreach r {0 1 2} {
    set items [list [list ng$r.0 n 6 2.7 1 - - -]]
    foreach u {b b a b b b b a b b} {
        if {$u eq "a"} {
            lappend items [list mg1_$k n 6 2.7 2 cgn cgn vss]
        } else {
            lappend items [list mg2_$k n 6 2.7 2 cgn vbfp cgr]
        }
        incr k
    }
    lappend items [list ng$r.1 n 6 2.7 1 - - -]
    set yb [unit_row [expr {$yb + 0.6}] vss $items]
}

# cascode replicas, constant-gm diode and start-up, conveyor reference line
set yb [unit_row [expr {$yb + 0.6}] vss {
    {nm0 n 5 0.5 1 - - -} {mc1 n 5 0.5 1 vbc1 vbc1 c1} {mny n 10 0.5 1 y vdd ny}
    {mgn n 8 8 1 vbfn vbfn vss} {mss n 6 2.7 1 cgn st vss} {msu n 1 1 1 st vbfp vss}
    {mtm n 2 2 2 vbt vbt tr} {mtr n 19.5 6 4 tr tr trs} {nm1 n 19.5 6 1 - - -}}]
set ytop_n [expr {$yb + 1.2}]

# pmos rows in one vdd well
set yp0 [expr {$ytop_n + 3.5}]
set yb [expr {$yp0 + 0.8}]
# vb2 mirror and constant-gm mirror, each about its diode, whole fingers as above
set yb [unit_row $yb vdd {
    {pa0 p 5 1 1 - - -} {mpc1 p 5 1 1 vb2 vbc1 vdd} {mpt p 10 1 1 vb2 vbt vdd}
    {mpref p 10 1 1 vb2 vb2 vdd} {mpc2 p 14 1 1 vb2 py2 vdd}
    {mst p 1 4 1 vb2 st vdd} {pa1 p 1 4 1 - - -}}]
set yb [unit_row [expr {$yb + 0.6}] vdd {
    {pg0 p 10 4 1 - - -} {mg5 p 10 4 1 vbfp vbfn vdd} {mg3 p 10 4 1 vbfp vbfp vdd}
    {mg4 p 10 4 1 vbfg cgn vdd} {pg1 p 10 4 1 - - -}}]
# vbc2 diode
set yb [unit_row [expr {$yb + 0.6}] vdd {
    {pc0 p 10 0.5 1 - - -} {mc2 p 10 0.5 1 vbc2 vbc2 c2} {pc1 p 10 0.5 1 - - -}}]
# dac diode, 32 fingers of 1 um in four rows
foreach r {0 1 2 3} {
    set yb [unit_row [expr {$yb + 0.6}] vdd [list \
        [list pd$r.0 p 1 8 1 - - -] [list mpd_$r p 1 8 8 vbdac vbdac vdd] [list pd$r.1 p 1 8 1 - - -]]]
}
set ytop_p [expr {$yb + 1.2}]

# mpy in a well of its own on py2
set yq0 [expr {$ytop_p + 3.5}]
set yb [unit_row [expr {$yq0 + 0.8}] py2 {
    {pq0 p 10 0.5 1 - - -} {mpy p 10 0.5 1 y vss py} {pq1 p 10 0.5 1 - - -}}]
set qring [list $x0 $yq0 [expr {$::sd(pq1,1) + 2.0}] [expr {$yb + 1.2}]]

# rings as wide as the widest row, trunks past them
set nring [list $x0 $yr0 [expr {$xmax + 2.0}] $ytop_n]
set pring [list $x0 $yp0 [expr {$xmax + 2.0}] $ytop_p]
set tx [expr {[lindex $nring 2] + 1.6}]
foreach n $nets {
    set trunk($n) $tx
    set tx [expr {$tx + 1.0}]
}

# rings, and each ring to its net's trunk
ring p {*}$nring
foreach r [list $pring $qring] {
    lassign $r a b c d
    rect nwell $a $b $c $d
    ring n $a $b $c $d
}
foreach {r n} [list $nring vss $pring vdd $qring py2] {
    set yy [expr {[lindex $r 1] + 0.18}]
    set xx [expr {[lindex $r 2] - 0.18}]
    vias $xx $yy 1 3
    hwire m3 $yy $xx $trunk($n)
    vias $trunk($n) $yy 3 4
    reach $n $yy
}

# rows, rails from ring to ring
foreach row $rows {
    set supply [lindex $row 1]
    set ring [expr {$supply eq "vss" ? $nring : ($supply eq "vdd" ? $pring : $qring)}]
    wire_row $row [expr {[lindex $ring 0] + 0.2}] [expr {[lindex $ring 2] - 0.2}]
}

# resistors, tracks under them
set yring [expr {$yr0 + 0.2}]
foreach res $resistors {wire_res $res $ytracks $yring}
foreach n $rtracks {
    set yt [dict get $ytracks $n]
    hwire m3 $yt [tcl::mathfunc::min {*}$res_left($n)] $trunk($n)
    vias $trunk($n) $yt 3 4
    reach $n $yt
}

# trunks and ports
set ytop [expr {[lindex $qring 3] + 1.0}]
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
