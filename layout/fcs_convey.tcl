source [file join [file dirname [info script]] draw.tcl]
set ::top fcs_convey
load fcs_convey -silent

# every row is centred on x = 0, the axis of the x and z branches
set gap 1.0

# a row of units centred on the axis, items {inst device type wf l nf side};
# the units of each device are kept in units(device)
proc centred {y items} {
    set w 0.0
    set plain {}
    foreach it $items {
        lassign $it inst dev type wf l nf side
        set w [expr {$w + $nf * $l + ($nf - 1) * $::sd_gap + 0.68 + $::gap}]
        lappend plain [list $inst $type $wf $l $nf $side]
        lappend ::units($dev) $inst
    }
    row [expr {-($w - $::gap) / 2.0}] $y $::gap $plain
}

# units from a pattern of letters, each letter {device type wf l nf side},
# with a one-finger dummy of the end units' kind at both ends
proc pattern {y name letters kinds} {
    array set kind $kinds
    lassign $kind([string index $letters 0]) dev type wf l nf side
    set items [list [list ${name}l dummy $type $wf $l 1 t]]
    set k 0
    foreach c [split $letters ""] {
        lassign $kind($c) dev type wf l nf side
        lappend items [list $name$k $dev $type $wf $l $nf $side]
        incr k
    }
    lappend items [list ${name}r dummy $type $wf $l 1 t]
    centred $y $items
    return [list ${name}l ${name}r]
}

# strips of one terminal of a device, d even and s odd
proc strips {dev term} {
    set xs {}
    foreach u $::units($dev) {
        for {set i [expr {$term eq "d" ? 0 : 1}]} {$i <= $::nf($u)} {incr i 2} {
            lappend xs $::sd($u,$i)
        }
    }
    return $xs
}

# metal3 track at y over a device's strips, run on to the x given
proc track {dev term y w args} {
    foreach u $::units($dev) {tap_sd $u $term $y}
    set xs [concat [strips $dev $term] $args]
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $w
}

# metal2 gate line, run on to the x given
proc gateline {dev args} {
    set xs $args
    foreach u $::units($dev) {
        tap_g $u
        set xs [concat $xs $::gx($u)]
    }
    set u [lindex $::units($dev) 0]
    hwire m2 $::gl($u) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    return $::gl($u)
}

# dummies tied at their gated end and strapped to the ring's inner edge
proc dummies {pair xin} {
    lassign $pair l r
    foreach d $pair {
        tie_dummy $d
        set yt [expr {$::dtop($d) - 0.05}]
        if {$d eq $l} {
            rect m1 [expr {-$xin}] [expr {$yt - 0.35}] $::sd($d,0) [expr {$yt + 0.35}]
        } else {
            rect m1 $::sd($d,1) [expr {$yt - 0.35}] $xin [expr {$yt + 0.35}]
        }
    }
}

# via stacks in a row, one landing a level
proc viarow {x1 x2 y a b} {
    set n [expr {max(1, int(($x2 - $x1) / 0.6))}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x1 + ($x2 - $x1) * $k / double($n)}]
        for {set m $a} {$m < $b} {incr m} {
            rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    for {set m [expr {$a + 1}]} {$m < $b} {incr m} {
        rect m$m [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
    }
}

set rw 1.0      ;# ring width, the supply rails

# centre of resistor column k, 20 um strips on a 20.48 um pitch from x0
proc colx {x0 k} {expr {$x0 + 10.0 + 20.48 * $k}}

# tie strip across a ring between two tail rows, so that no diffusion lies
# more than 20 um from a tie (LU.b)
proc tie {kind y x1 x2} {
    set d [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}]
    set c [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}]
    rect $d $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $c [expr {$x1 + 0.07}] [expr {$y - 0.11}] [expr {$x2 - 0.07}] [expr {$y + 0.11}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# trunks on metal4: the middle ones cross the rows, the channel ones run
# beside the small rows, x-side nets left and their z-side twins right
set xtp 0.0; set xtn 0.0
set xgpr -2.5; set xdrp 2.5
set xdrn -5.0; set xgnr 5.0
set xgp 30.0; set xgn 30.0
foreach {net x} {x -31.0 bp -32.5 dpx -34.0 dnx -34.0 rp -35.5 rn -35.5
                 vcp -37.0 vcn -37.0 vbc2c -38.5 vbc1x -38.5
                 z 31.0 bn 32.5 dpz 34.0 dnz 34.0 vbt 35.5 vbc1c 37.0} {
    set ch($net) $x
}

# band heights
set yrn 53.0                ;# nmos tail resistors and cfn
set ntring {-122 102 122 176}
set ynt {115.0 139.0 163.0}
set nsring {-28 176 28 204}
set yns1 180.4; set yns2 186.9; set yns4 192.9; set yns3 198.9
set psring {-28 208 28 234}
set yps3 213.4; set yps2 221.4; set yps1 228.9
set ptring {-110 234 110 308}
set ypt {247.0 271.0 295.0}
set yrp 357.5               ;# pmos tail resistors and cfp
set ygnr [expr {[lindex $ntring 1] - 2.0}]  ;# gnr and gpr cross to their filters here
set ygpr [expr {[lindex $ptring 3] + 2.0}]

# a tail with its reference, units of nf 20 um fingers at 2:1 in one
# common-centroid group of three rows, each symmetric about the axis: drains
# on two tracks below each row's centre, sources on two above out to their
# resistor columns at x0, gates on the lines at xg and xgr; returns the
# heights of the tail's gate lines
proc tails {tail ref type l nf sides ys patterns ring x0 xt xr xg xgr} {
    lassign $sides tside rside
    set lines {}
    set k 0
    foreach y $ys letters $patterns {
        set kinds [list a [list $tail$k $type 20 $l $nf $tside] b [list $ref$k $type 20 $l $nf $rside]]
        dummies [pattern $y ${type}t$k $letters $kinds] [expr {[lindex $ring 2] - $::rw}]
        track $tail$k d [expr {$y - 7}] 1.0
        track $ref$k d [expr {$y - 3}] 1.0
        track $tail$k s [expr {$y + 3}] 1.0 [expr {[colx $x0 0] - 3}]
        track $ref$k s [expr {$y + 7}] 1.0 [expr {[colx $x0 1] - 3}]
        vias $xt [expr {$y - 7}] 3 4
        vias $xr [expr {$y - 3}] 3 4
        lappend lines [gateline $tail$k $xg]
        vias $xg [lindex $lines end] 2 4
        vias $xgr [gateline $ref$k $xgr] 2 4
        incr k
    }
    return $lines
}

# nmos tails: mtn and mrn, 3-finger units l = 6; mtn gates below towards cfn,
# mrn gates above towards the reference stack
set gln [tails mtn mrn n 6 3 {b t} $ynt {abaababaaba aabaabaabaa abaababaaba} $ntring -120.0 $xtn $xdrn $xgn $xgnr]
ring p {*}$ntring $rw
foreach y {127.0 151.0} {tie p $y -121.5 121.5}

# pmos tails: mtp and mrp, 4-finger units l = 3.6, as the nmos group; mtp
# gates above towards cfp, mrp gates below
set glp [tails mtp mrp p 3.6 4 {t b} $ypt {aabaabbaabaa aabaabbaabaa aabaabbaabaa} $ptring -108.0 $xtp $xdrp $xgp $xgpr]
lassign $ptring a b c d
rect nwell $a $b $c $d
ring n {*}$ptring $rw
foreach y {259.0 283.0} {tie n $y -109.5 109.5}

# nmos pair mn1 (a) and mn2 (b), interdigitated in the schematic's 4 um
# fingers, since three each can't share a centroid in one row and narrower
# fingers moved the dark z current by 0.08 ua
set kinds {a {mn1 n 4 0.45 1 t} b {mn2 n 4 0.45 1 b}}
dummies [pattern $yns1 ns1 ababab $kinds] [expr {[lindex $nsring 2] - $rw}]
track mn1 s [expr {$yns1 - 0.7}] 0.3
track mn2 s [expr {$yns1 - 0.7}] 0.3
track mn1 d $yns1 0.3 $ch(dnx)
track mn2 d [expr {$yns1 + 0.7}] 0.3 $ch(dnz)
vias $xtn [expr {$yns1 - 0.7}] 3 4
set glbp [list [gateline mn1 $ch(bp)]]
set glbn [list [gateline mn2 $ch(bn)]]

# nmos cascodes, mcnx (x) inside mcnz (z), symmetric about the axis
set kinds {x {mcnx n 4 0.45 1 t} z {mcnz n 4 0.45 1 b}}
dummies [pattern $yns2 ns2 zzxzxzxzz $kinds] [expr {[lindex $nsring 2] - $rw}]
track mcnx d [expr {$yns2 - 1.2}] 0.4 $ch(x)
track mcnz d [expr {$yns2 - 0.4}] 0.4 $ch(z)
track mcnx s [expr {$yns2 + 0.4}] 0.4 $ch(dnx)
track mcnz s [expr {$yns2 + 1.2}] 0.4 $ch(dnz)
set bias(vbc1x) [gateline mcnx $ch(vbc1x)]
set bias(vbc1c) [gateline mcnz $ch(vbc1c)]

# mmid between the two references
set kinds {m {mmid n 2 2 17 b}}
dummies [pattern $yns4 ns4 m $kinds] [expr {[lindex $nsring 2] - $rw}]
track mmid d [expr {$yns4 - 0.3}] 0.3
track mmid s [expr {$yns4 + 0.35}] 0.3
vias $xgpr [expr {$yns4 - 0.3}] 3 4
vias $xgnr [expr {$yns4 + 0.35}] 3 4
set bias(vbt) [gateline mmid $ch(vbt)]

# nmos diodes mdnp and mdnn mirrored about the axis, reference cascode mcrn
# between them
centred $yns3 {{ns3l dummy n 3 0.45 1 t} {mdnp mdnp n 3 0.45 1 t} {mcrn mcrn n 4 0.45 4 b}
               {mdnn mdnn n 3 0.45 1 t} {ns3r dummy n 3 0.45 1 t}}
dummies {ns3l ns3r} [expr {[lindex $nsring 2] - $rw}]
track mdnp s [expr {$yns3 - 0.9}] 0.3 $ch(rn)
track mdnn s [expr {$yns3 - 0.9}] 0.3 $ch(rn)
track mdnp d [expr {$yns3 - 0.3}] 0.3 $ch(bp)
track mdnn d [expr {$yns3 - 0.3}] 0.3 $ch(bn)
track mcrn d [expr {$yns3 + 0.3}] 0.3 $xgnr
track mcrn s [expr {$yns3 + 0.9}] 0.3 $xdrn
vias $xgnr [expr {$yns3 + 0.3}] 3 4
vias $xdrn [expr {$yns3 + 0.9}] 3 4
lappend glbp [gateline mdnp $ch(bp)]
lappend glbn [gateline mdnn $ch(bn)]
set bias(vcn) [gateline mcrn $ch(vcn)]
ring p {*}$nsring $rw

# pmos diodes mdpp and mdpn mirrored about the axis, reference cascode mcrp
centred $yps3 {{ps3l dummy p 4 0.45 1 t} {mdpp mdpp p 4 0.45 3 t} {mcrp mcrp p 5 0.45 9 b}
               {mdpn mdpn p 4 0.45 3 t} {ps3r dummy p 4 0.45 1 t}}
dummies {ps3l ps3r} [expr {[lindex $psring 2] - $rw}]
track mdpp s [expr {$yps3 - 1.2}] 0.4 $ch(rp)
track mdpn s [expr {$yps3 - 1.2}] 0.4 $ch(rp)
track mdpp d [expr {$yps3 - 0.4}] 0.4 $ch(bp)
track mdpn d [expr {$yps3 - 0.4}] 0.4 $ch(bn)
track mcrp d [expr {$yps3 + 0.4}] 0.4
track mcrp s [expr {$yps3 + 1.2}] 0.4
vias $xgpr [expr {$yps3 + 0.4}] 3 4
vias $xdrp [expr {$yps3 + 1.2}] 3 4
lappend glbp [gateline mdpp $ch(bp)]
lappend glbn [gateline mdpn $ch(bn)]
set bias(vcp) [gateline mcrp $ch(vcp)]

# pmos cascodes mcpx (a) and mcpz (b), 3-finger units in abba
set kinds {a {mcpx p 5 0.45 3 t} b {mcpz p 5 0.45 3 t}}
dummies [pattern $yps2 ps2 abbaabbaabba $kinds] [expr {[lindex $psring 2] - $rw}]
track mcpx d [expr {$yps2 - 1.2}] 0.4 $ch(x)
track mcpz d [expr {$yps2 - 0.4}] 0.4 $ch(z)
track mcpx s [expr {$yps2 + 0.4}] 0.4 $ch(dpx)
track mcpz s [expr {$yps2 + 1.2}] 0.4 $ch(dpz)
set ::units(mcp) [concat $::units(mcpx) $::units(mcpz)]
set bias(vbc2c) [gateline mcp $ch(vbc2c)]

# pmos pair mp1 (a) and mp2 (b), 2-finger units in abba, drains inside
set kinds {a {mp1 p 4 0.45 2 t} b {mp2 p 4 0.45 2 b}}
dummies [pattern $yps1 ps1 abbaabbaabba $kinds] [expr {[lindex $psring 2] - $rw}]
track mp1 d [expr {$yps1 - 1.2}] 0.4
track mp2 d [expr {$yps1 - 1.2}] 0.4
track mp1 s [expr {$yps1 + 0.4}] 0.4 $ch(dpx)
track mp2 s [expr {$yps1 + 1.2}] 0.4 $ch(dpz)
vias $xtp [expr {$yps1 - 1.2}] 3 4
lappend glbp [gateline mp1 $ch(bp)]
lappend glbn [gateline mp2 $ch(bn)]
lassign $psring a b c d
rect nwell $a $b $c $d
ring n {*}$psring $rw

# channel trunks and their ports
set ychan [expr {[lindex $psring 3] + 1.0}]
foreach y $glbp {vias $ch(bp) $y 2 4}
foreach y $glbn {vias $ch(bn) $y 2 4}
foreach {net ys} [list \
        x [list [expr {$yns2 - 1.2}] [expr {$yps2 - 1.2}]] \
        z [list [expr {$yns2 - 0.4}] [expr {$yps2 - 0.4}]] \
        dnx [list $yns1 [expr {$yns2 + 0.4}]] \
        dnz [list [expr {$yns1 + 0.7}] [expr {$yns2 + 1.2}]] \
        dpx [list [expr {$yps1 + 0.4}] [expr {$yps2 + 0.4}]] \
        dpz [list [expr {$yps1 + 1.2}] [expr {$yps2 + 1.2}]] \
        rn [list [expr {$yns3 - 0.9}]] \
        rp [list [expr {$yps3 - 1.2}]] \
        bp [list [expr {$yns3 - 0.3}] [expr {$yps3 - 0.4}]] \
        bn [list [expr {$yns3 - 0.3}] [expr {$yps3 - 0.4}]]] {
    foreach y $ys {vias $ch($net) $y 3 4}
}
foreach {net ya yb} [list \
        x [expr {$yns2 - 1.2}] $ychan \
        z [expr {$yns2 - 0.4}] $ychan \
        bp [lindex $glbp 0] $ychan \
        bn [lindex $glbn 0] $ychan \
        dnx $yns1 [expr {$yns2 + 0.4}] \
        dnz [expr {$yns1 + 0.7}] [expr {$yns2 + 1.2}] \
        dpx [expr {$yps2 + 0.4}] [expr {$yps1 + 0.4}] \
        dpz [expr {$yps2 + 1.2}] [expr {$yps1 + 1.2}] \
        rn [expr {$yns3 - 0.9}] [expr {$yns3 + 1.5}] \
        rp [expr {$yps3 - 1.2}] [expr {$yps3 + 1.5}]] {
    vwire m4 $ch($net) $ya $yb 0.6
}
foreach net {x z bp bn} {pin $net m4 $ch($net) $ychan}
pin rn m4 $ch(rn) [expr {$yns3 + 1.5}]
pin rp m4 $ch(rp) [expr {$yps3 + 1.5}]

# bias gate lines up to short metal4 stubs that carry their ports
foreach {net dir} {vcn 1 vcp 1 vbc1x 1 vbc1c -1 vbc2c 1 vbt 1} {
    vias $ch($net) $bias($net) 2 4
    set end [expr {$bias($net) + $dir * 1.5}]
    vwire m4 $ch($net) $bias($net) $end 0.6
    pin $net m4 $ch($net) $end
}

# middle trunks
vwire m4 $xtp [expr {$yps1 - 1.2}] [expr {[lindex $ypt 2] - 7}] 2.0
vwire m4 $xtn [expr {$yns1 - 0.7}] [expr {[lindex $ynt 0] - 7}] 2.0
vwire m4 $xdrp [expr {$yps3 + 1.2}] [expr {[lindex $ypt 2] - 3}] 0.6
vwire m4 $xdrn [expr {$yns3 + 0.9}] [expr {[lindex $ynt 0] - 3}] 0.6
vwire m4 $xgpr [expr {$yns4 - 0.3}] $ygpr 0.6
vwire m4 $xgnr [expr {$yns3 + 0.3}] $ygnr 0.6
vwire m4 $xgp [lindex $glp 0] [expr {$yrp - 28.85 - 3.5}] 1.0
vwire m4 $xgn [expr {$yrn + 32.0}] [lindex $gln 2] 1.0

# tail resistors: rtp and rrp (rtn and rrn) as six 20 um strips of 90 um,
# columns a b a a b a; the strings are 0-5 and 2-3 (tail) and 1-4
# (reference), joined at the far end, so both centroids sit on column 2.5
proc strips6 {name x0 yc} {
    for {set k 0} {$k < 6} {incr k} {
        set x [colx $x0 $k]
        place $name$k sg13g2::rppd $x $yc {w 20 l 90 bar 0 guard 0}
        lappend xs $x
    }
    return $xs
}
# near heads of the strips face the rows, far heads are joined in pairs
proc joints {xs yhead dir} {
    foreach {i j} {2 3 1 4 0 5} k {1 2 3} {
        set yj [expr {$yhead + $dir * 2.0 * $k}]
        foreach c [list $i $j] {
            set x [lindex $xs $c]
            rect m1 [expr {$x - 2}] [expr {min($yhead, $yj)}] [expr {$x + 2}] [expr {max($yhead, $yj)}]
        }
        hwire m1 $yj [lindex $xs $i] [lindex $xs $j] 1.2
    }
}

set xr [strips6 rn -120.0 $yrn]
set ynear [expr {$yrn + 45.24}]
joints $xr [expr {$yrn - 45.24}] -1
# vss ends up to the ring, stn and srn up their trunks
foreach c {3 4 5} {
    set x [lindex $xr $c]
    rect m1 [expr {$x - 8}] $ynear [expr {$x + 8}] [expr {[lindex $ntring 1] + 0.5}]
}
foreach {c net} {0 stn 2 stn 1 srn} {
    set x [lindex $xr $c]
    viarow [expr {$x - 2.5}] [expr {$x + 2.5}] $ynear 2 4
    vwire m4 $x $ynear [expr {[lindex $ynt 2] + ($net eq "stn" ? 3 : 7)}] 6.0
    foreach y $ynt {
        viarow [expr {$x - 2.5}] [expr {$x + 2.5}] [expr {$y + ($net eq "stn" ? 3 : 7)}] 3 4
    }
}

set xr [strips6 rp -108.0 $yrp]
set ynear [expr {$yrp - 45.24}]
joints $xr [expr {$yrp + 45.24}] 1
foreach c {3 4 5} {
    set x [lindex $xr $c]
    rect m1 [expr {$x - 8}] [expr {[lindex $ptring 3] - 0.5}] [expr {$x + 8}] $ynear
}
foreach {c net} {0 stp 2 stp 1 srp} {
    set x [lindex $xr $c]
    viarow [expr {$x - 2.5}] [expr {$x + 2.5}] $ynear 2 4
    vwire m4 $x [expr {[lindex $ypt 0] + ($net eq "stp" ? 3 : 7)}] $ynear 6.0
    foreach y $ypt {
        viarow [expr {$x - 2.5}] [expr {$x + 2.5}] [expr {$y + ($net eq "stp" ? 3 : 7)}] 3 4
    }
}

# tail gate filters: cfn (top plate gn, bottom vss) and cfp (top vdd,
# bottom gp); each plate leaves by a tab towards the rows
place cfn sg13g2::cap_cmim 50.0 $yrn {w 57.7 l 57.7 wmax 60 lmax 60}
place cfp sg13g2::cap_cmim 50.0 $yrp {w 57.7 l 57.7 wmax 60 lmax 60}
set ycap [expr {$yrn + 28.85}]
rect m6 26.5 [expr {$ycap - 2}] 33.5 [expr {$ycap + 7}]
rect m5 26.5 [expr {$ycap + 2.5}] 33.5 [expr {$ycap + 7}]
rect via5 27.0 [expr {$ycap + 3}] 33.0 [expr {$ycap + 6.5}]
rect via4 27.0 [expr {$ycap + 3}] 33.0 [expr {$ycap + 6.5}]
rect m5 60.0 [expr {$ycap + 0.5}] 66.0 [expr {$ycap + 7}]
rect via4 60.5 [expr {$ycap + 3}] 65.5 [expr {$ycap + 6.5}]
rect m4 60.0 [expr {$ycap + 3}] 66.0 [expr {[lindex $ntring 1] + 1}]
viarow 60.5 65.5 [expr {[lindex $ntring 1] + 0.5}] 1 4
rect m1 60.0 [expr {[lindex $ntring 1] - 0.5}] 66.0 [expr {[lindex $ntring 1] + 0.5}]

set bot [expr {$yrp - 28.85}]
rect m5 26.5 [expr {$bot - 7}] 33.5 [expr {$bot - 0.5}]
rect via4 27.0 [expr {$bot - 6.5}] 33.0 [expr {$bot - 3}]
rect m6 59.5 [expr {$bot - 7}] 66.5 [expr {$bot + 2}]
rect m5 59.5 [expr {$bot - 7}] 66.5 [expr {$bot - 2.5}]
rect via5 60.0 [expr {$bot - 6.5}] 66.0 [expr {$bot - 3}]
rect via4 60.0 [expr {$bot - 6.5}] 66.0 [expr {$bot - 3}]
rect m4 60.0 [expr {[lindex $ptring 3] - 1}] 66.0 [expr {$bot - 3}]
viarow 60.5 65.5 [expr {[lindex $ptring 3] - 0.5}] 1 4
rect m1 60.0 [expr {[lindex $ptring 3] - 0.5}] 66.0 [expr {[lindex $ptring 3] + 0.5}]

# rfn and rfp as two 85 um rhigh segments each, joined at the far end
foreach {name yc dir} [list rfn $yrn 1 rfp $yrp -1] {
    place ${name}a sg13g2::rhigh 88.0 $yc {w 0.5 l 85 bar 0 guard 0}
    place ${name}b sg13g2::rhigh 92.0 $yc {w 0.5 l 85 bar 0 guard 0}
    set yfar [expr {$yc - $dir * 42.74}]
    hwire m1 $yfar 88.0 92.0 0.3
    # the heads' metal2 alone is under the minimum area
    foreach x {88.0 92.0} {
        foreach y [list $yfar [expr {$yc + $dir * 42.74}]] {
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] [expr {$y + 0.4}]
        }
    }
    set yend($name) [expr {$yc + $dir * 42.74}]
}
# gn and gp to the filter's own end, gnr and gpr round to the other
vias 88.0 $yend(rfn) 2 3
vias $xgn $yend(rfn) 3 4
hwire m3 $yend(rfn) $xgn 88.0
vias 92.0 $yend(rfn) 2 3
vias $xgnr $ygnr 3 4
hwire m3 $ygnr $xgnr 92.0
vwire m3 92.0 $yend(rfn) $ygnr
vias 88.0 $yend(rfp) 2 3
vias $xgp $yend(rfp) 3 4
hwire m3 $yend(rfp) $xgp 88.0
vias 92.0 $yend(rfp) 2 3
vias $xgpr $ygpr 3 4
hwire m3 $ygpr $xgpr 92.0
vwire m3 92.0 $ygpr $yend(rfp)

# supplies on the rings
pin vdd m1 0.0 [expr {[lindex $ptring 3] - 0.5}]
pin vss m1 0.0 [expr {[lindex $ntring 1] + 0.5}]

finish
