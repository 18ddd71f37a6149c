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
set xgp 85.0; set xgn 30.0
foreach {net x} {x -31.0 gpx -32.5 dpx -34.0 dnx -34.0 rp -35.5 rn -35.5
                 vcp -37.0 vcn -37.0 vbc2c -38.5 vbc1x -38.5
                 z 31.0 gpz 32.5 dpz 34.0 dnz 34.0 vbt 35.5 vbc1c 37.0} {
    set ch($net) $x
}

# trunks of gnx and gnz, kept short since they set the fast path's pole,
# and of the diode sources' drains and sources; the sources' trunks come
# down from the outer strips of rsx and rsz, beside the pmos tail resistors
set xgnx -14.0; set xgnz 14.0
set xdsx -20.0; set xdsz 20.0
set xssx -70.905; set xssz 70.905

# band heights
set yrn 53.0                ;# nmos tail resistors and cfn
set ntring {-122 102 122 176}
set ynt {115.0 139.0 163.0}
set nsring {-28 176 28 204}
set yns1 180.4; set yns2 186.9; set yns4 192.9; set yns3 198.9
set psring {-30.5 208 30.5 241.5}
set yps3 213.4; set yps2b 221.4; set yps2 228.9; set yps1 236.4
set ptring {-135.2 241.5 135.2 315.5}
set ypt {254.5 278.5 302.5}
set yrp 365.0               ;# pmos tail resistors and cfp
set ygnr [expr {[lindex $ntring 1] - 2.0}]  ;# gnr and gpr cross to their filters here
set ygpr [expr {[lindex $ptring 3] + 2.0}]

# a tail with its reference, units of nf 20 um fingers at 2:1 in one
# common-centroid group of three rows, each symmetric about the axis: drains
# on two tracks below each row's centre, sources on two above out to their
# resistor columns at x0, gates on the lines at xg and xgr; returns the
# heights of the tail's gate lines. ends gives each row two more devices and
# their fingers, one unit each at the row's ends (x left, z right) on the
# tail's gate line
proc tails {tail ref type l nf sides ys patterns ring x0 xt xr xg xgr {ends {}}} {
    lassign $sides tside rside
    set lines {}
    set k 0
    foreach y $ys letters $patterns {
        set kinds [list a [list $tail$k $type 20 $l $nf $tside] b [list $ref$k $type 20 $l $nf $rside]]
        if {[llength $ends]} {
            lassign [lindex $ends $k] xdev zdev enf
            lappend kinds x [list $xdev$k $type 20 $l $enf $tside] z [list $zdev$k $type 20 $l $enf $tside]
            set letters x${letters}z
        }
        dummies [pattern $y ${type}t$k $letters $kinds] [expr {[lindex $ring 2] - $::rw}]
        track $tail$k d [expr {$y - 7}] 1.0
        track $ref$k d [expr {$y - 3}] 1.0
        track $tail$k s [expr {$y + 3}] 1.0 [expr {[colx $x0 0] - 3}]
        track $ref$k s [expr {$y + 7}] 1.0 [expr {[colx $x0 1] - 3}]
        vias $xt [expr {$y - 7}] 3 4
        vias $xr [expr {$y - 3}] 3 4
        if {[llength $ends]} {
            set ::units(line$k) [concat $::units($xdev$k) $::units($tail$k) $::units($zdev$k)]
            lappend lines [gateline line$k $xg]
        } else {
            lappend lines [gateline $tail$k $xg]
        }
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
# gates above towards cfp, mrp gates below. the diode sources msx and msz
# close each row on the tail's gate line, 4, 6 and 4 fingers, so that their
# centroids sit on the tail's middle row
set glp [tails mtp mrp p 3.6 4 {t b} $ypt {aabaabbaabaa aabaabbaabaa aabaabbaabaa} $ptring -61.2 $xtp $xdrp $xgp $xgpr \
    {{msx msz 4} {msx msz 6} {msx msz 4}}]
set k 0
foreach y $ypt {
    track msx$k d [expr {$y - 5}] 0.6 $xdsx
    track msz$k d [expr {$y - 5}] 0.6 $xdsz
    track msx$k s [expr {$y + 5}] 0.6 [expr {$xssx + 0.9}]
    track msz$k s [expr {$y + 5}] 0.6 [expr {$xssz - 0.9}]
    vias $xdsx [expr {$y - 5}] 3 4
    vias $xdsz [expr {$y - 5}] 3 4
    foreach x [list $xssx $xssz] {
        viarow [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {$y + 5}] 3 4
    }
    incr k
}
lassign $ptring a b c d
rect nwell $a $b $c $d
ring n {*}$ptring $rw
foreach y [list [expr {[lindex $ypt 0] + 12}] [expr {[lindex $ypt 1] + 12}]] {
    tie n $y [expr {$a + 0.5}] [expr {$c - 0.5}]
}

# metal2 from a diode's drain strip to its own gate line
proc diode_strap {inst strip} {
    set x $::sd($inst,$strip)
    if {$::side($inst) eq "t"} {
        rect m2 [expr {$x - 0.1}] [expr {$::dtop($inst) - 0.1}] [expr {$x + 0.1}] $::gl($inst)
    } else {
        rect m2 [expr {$x - 0.1}] $::gl($inst) [expr {$x + 0.1}] [expr {$::dbot($inst) + 0.1}]
    }
}

# nmos pair mn1 (a) and mn2 (b), four each in abba abba about the diodes
# mdnx (x) and mdnz (z) of one finger each. all keep the schematic's 4 um
# fingers, since narrower ones moved the dark z current by 0.08 ua. the
# diodes share the pair's gate lines, their drains strapped up and down
# to them, and their sources take rn
set kinds {a {mn1 n 4 0.45 1 t} b {mn2 n 4 0.45 1 b} x {mdnx n 4 0.45 1 t} z {mdnz n 4 0.45 1 b}}
dummies [pattern $yns1 ns1 abbaxzabba $kinds] [expr {[lindex $nsring 2] - $rw}]
track mn1 s [expr {$yns1 - 0.7}] 0.3
track mn2 s [expr {$yns1 - 0.7}] 0.3
track mn1 d $yns1 0.3 $ch(dnx)
track mn2 d [expr {$yns1 + 0.7}] 0.3 $ch(dnz)
vias $xtn [expr {$yns1 - 0.7}] 3 4
track mdnx s [expr {$yns1 - 1.4}] 0.3 $ch(rn)
track mdnz d [expr {$yns1 - 1.4}] 0.3 [lindex [strips mdnx s] 0]
foreach u $::units(mdnx) {diode_strap $u 0}
foreach u $::units(mdnz) {diode_strap $u 1}
set ::units(gnx) [concat $::units(mn1) $::units(mdnx)]
set ::units(gnz) [concat $::units(mn2) $::units(mdnz)]
set xn [tcl::mathfunc::max {*}[lmap u $::units(gnx) {lindex $::gx($u) end}]]
set gl(gnx) [gateline gnx $xgnx $xn]
set gl(gnz) [gateline gnz [expr {-$xn}] $xgnz]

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

# reference cascode mcrn
centred $yns3 {{ns3l dummy n 4 0.45 1 t} {mcrn mcrn n 4 0.45 4 b} {ns3r dummy n 4 0.45 1 t}}
dummies {ns3l ns3r} [expr {[lindex $nsring 2] - $rw}]
track mcrn d [expr {$yns3 + 0.3}] 0.3 $xgnr
track mcrn s [expr {$yns3 + 0.9}] 0.3 $xdrn
vias $xgnr [expr {$yns3 + 0.3}] 3 4
vias $xdrn [expr {$yns3 + 0.9}] 3 4
set bias(vcn) [gateline mcrn $ch(vcn)]
ring p {*}$nsring $rw

# reference cascode mcrp between the diode sources' cascodes mcsx and mcsz,
# mirrored; all three gates on mcrp's line, which the narrower mcsx and mcsz
# reach with longer metal1 taps
centred $yps3 {{ps3l dummy p 4 0.45 1 t} {mcsx mcsx p 4 0.45 5 b} {mcrp mcrp p 5 0.45 9 b}
               {mcsz mcsz p 4 0.45 5 b} {ps3r dummy p 4 0.45 1 t}}
dummies {ps3l ps3r} [expr {[lindex $psring 2] - $rw}]
track mcrp d [expr {$yps3 + 0.4}] 0.4
track mcrp s [expr {$yps3 + 1.2}] 0.4
vias $xgpr [expr {$yps3 + 0.4}] 3 4
vias $xdrp [expr {$yps3 + 1.2}] 3 4
# mcsz mirrors mcsx, so its drains are the odd strips
track mcsx d [expr {$yps3 + 1.2}] 0.4 $xgnx
track mcsz s [expr {$yps3 + 1.2}] 0.4 $xgnz
track mcsx s [expr {$yps3 - 1.2}] 0.4 $xdsx
track mcsz d [expr {$yps3 - 1.2}] 0.4 $xdsz
foreach x [list $xgnx $xgnz] {vias $x [expr {$yps3 + 1.2}] 3 4}
foreach x [list $xdsx $xdsz] {vias $x [expr {$yps3 - 1.2}] 3 4}
foreach u {mcsx mcsz} {
    foreach x $::gx($u) {
        rect m1 [expr {$x - 0.15}] [expr {$::gl(mcrp) - 0.19}] [expr {$x + 0.15}] [expr {$::dbot($u) - 0.14}]
        vias $x $::gl(mcrp) 1 2
    }
}
set bias(vcp) [gateline mcrp $ch(vcp) [lindex $::gx(mcsz) end]]

# pmos cascodes mcpx (x) and mcpz (z), 3-finger units, two rows of zxzxzxzzxzxzxz
set k 0
foreach y [list $yps2b $yps2] {
    set kinds [list x [list mcpx$k p 5 0.45 3 t] z [list mcpz$k p 5 0.45 3 t]]
    dummies [pattern $y ps2$k zxzxzxzzxzxzxz $kinds] [expr {[lindex $psring 2] - $rw}]
    track mcpx$k d [expr {$y - 1.2}] 0.4 $ch(x)
    track mcpz$k d [expr {$y - 0.4}] 0.4 $ch(z)
    track mcpx$k s [expr {$y + 0.4}] 0.4 $ch(dpx)
    track mcpz$k s [expr {$y + 1.2}] 0.4 $ch(dpz)
    set ::units(mcp$k) [concat $::units(mcpx$k) $::units(mcpz$k)]
    lappend bias(vbc2c) [gateline mcp$k $ch(vbc2c)]
    incr k
}

# pmos pair mp1 (a) and mp2 (b), 2-finger units in abba, drains inside;
# the diodes mdpx (x) and mdpz (z) as two such units each at the ends, on
# the pair's gate lines with their drains strapped to them
set kinds {a {mp1 p 4 0.45 2 t} b {mp2 p 4 0.45 2 b} x {mdpx p 4 0.45 2 t} z {mdpz p 4 0.45 2 b}}
dummies [pattern $yps1 ps1 xzabbaabbaabbazx $kinds] [expr {[lindex $psring 2] - $rw}]
track mp1 d [expr {$yps1 - 1.2}] 0.4
track mp2 d [expr {$yps1 - 1.2}] 0.4
track mdpx d [expr {$yps1 - 0.4}] 0.4 $ch(rp)
track mdpz d [expr {$yps1 - 0.4}] 0.4
track mp1 s [expr {$yps1 + 0.4}] 0.4 $ch(dpx)
track mp2 s [expr {$yps1 + 1.2}] 0.4 $ch(dpz)
vias $xtp [expr {$yps1 - 1.2}] 3 4
foreach u [concat $::units(mdpx) $::units(mdpz)] {diode_strap $u 1}
set ::units(gpx) [concat $::units(mp1) $::units(mdpx)]
set ::units(gpz) [concat $::units(mp2) $::units(mdpz)]
set gl(gpx) [gateline gpx $ch(gpx)]
set gl(gpz) [gateline gpz $ch(gpz)]
lassign $psring a b c d
rect nwell $a $b $c $d
ring n {*}$psring $rw

# channel trunks and their ports
set ychan [expr {[lindex $psring 3] + 1.0}]
foreach {net ys} [list \
        x [list [expr {$yns2 - 1.2}] [expr {$yps2b - 1.2}] [expr {$yps2 - 1.2}]] \
        z [list [expr {$yns2 - 0.4}] [expr {$yps2b - 0.4}] [expr {$yps2 - 0.4}]] \
        dnx [list $yns1 [expr {$yns2 + 0.4}]] \
        dnz [list [expr {$yns1 + 0.7}] [expr {$yns2 + 1.2}]] \
        dpx [list [expr {$yps1 + 0.4}] [expr {$yps2 + 0.4}] [expr {$yps2b + 0.4}]] \
        dpz [list [expr {$yps1 + 1.2}] [expr {$yps2 + 1.2}] [expr {$yps2b + 1.2}]] \
        rn [list [expr {$yns1 - 1.4}]] \
        rp [list [expr {$yps1 - 0.4}]]] {
    foreach y $ys {vias $ch($net) $y 3 4}
}
foreach {net ya yb} [list \
        x [expr {$yns2 - 1.2}] $ychan \
        z [expr {$yns2 - 0.4}] $ychan \
        dnx $yns1 [expr {$yns2 + 0.4}] \
        dnz [expr {$yns1 + 0.7}] [expr {$yns2 + 1.2}] \
        dpx [expr {$yps2b + 0.4}] [expr {$yps1 + 0.4}] \
        dpz [expr {$yps2b + 1.2}] [expr {$yps1 + 1.2}] \
        rn [expr {$yns1 - 1.4}] [expr {$yns1 - 2.9}] \
        rp [expr {$yps1 - 0.4}] [expr {$yps1 - 1.9}]] {
    vwire m4 $ch($net) $ya $yb 0.6
}
foreach net {x z} {pin $net m4 $ch($net) $ychan}
pin rn m4 $ch(rn) [expr {$yns1 - 2.9}]
pin rp m4 $ch(rp) [expr {$yps1 - 1.9}]

# gnx and gnz from the pair's gate lines up to the diode sources' cascodes
# on trunks of one length, gnx's run on below its line to gnz's
set ygn [expr {$yps3 + 1.2}]
vias $xgnx $gl(gnx) 2 4
vias $xgnz $gl(gnz) 2 4
vwire m4 $xgnx $gl(gnz) $ygn 0.6
vwire m4 $xgnz $gl(gnz) $ygn 0.6
pin gnx m4 $xgnx $ygn
pin gnz m4 $xgnz $ygn

# diode sources' drains up to their rows
vwire m4 $xdsx [expr {$yps3 - 1.2}] [expr {[lindex $ypt 2] - 5}] 0.6
vwire m4 $xdsz [expr {$yps3 - 1.2}] [expr {[lindex $ypt 2] - 5}] 0.6

# gate and bias lines up to short metal4 stubs that carry their ports
foreach {net dir} {vcn 1 vcp 1 vbc1x 1 vbc1c -1 vbt 1 gpx 1 gpz -1} {
    set y [expr {$net in {gpx gpz} ? $gl($net) : $bias($net)}]
    vias $ch($net) $y 2 4
    set end [expr {$y + $dir * 1.5}]
    vwire m4 $ch($net) $y $end 0.6
    pin $net m4 $ch($net) $end
}
# vbc2c joins its two cascode rows' lines
lassign $bias(vbc2c) ya yb
vias $ch(vbc2c) $ya 2 4
vias $ch(vbc2c) $yb 2 4
vwire m4 $ch(vbc2c) $ya $yb 0.6
pin vbc2c m4 $ch(vbc2c) $yb

# middle trunks
vwire m4 $xtp [expr {$yps1 - 1.2}] [expr {[lindex $ypt 2] - 7}] 2.0
vwire m4 $xtn [expr {$yns1 - 0.7}] [expr {[lindex $ynt 0] - 7}] 2.0
vwire m4 $xdrp [expr {$yps3 + 1.2}] [expr {[lindex $ypt 2] - 3}] 0.6
vwire m4 $xdrn [expr {$yns3 + 0.9}] [expr {[lindex $ynt 0] - 3}] 0.6
vwire m4 $xgpr [expr {$yns4 - 0.3}] $ygpr 0.6
vwire m4 $xgnr [expr {$yns3 + 0.3}] $ygnr 0.6
vwire m4 $xgp [lindex $glp 0] [expr {$yrp - 28.85 - 3.5}] 1.0
vwire m4 $xgn [expr {$yrn + 32.0}] [lindex $gln 2] 1.0
pin tgn m4 $xgn [lindex $gln 2]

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

set xr [strips6 rp -61.2 $yrp]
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

# rsx and rsz mirrored either side of the group, two 5.83 um strips each,
# joined at the far end; the outer near head feeds its source's trunk, the
# inner one takes vdd from the ring
foreach {name xo xi} [list rsx $xssx [expr {$xssx + 6.31}] rsz $xssz [expr {$xssz - 6.31}]] {
    place ${name}a sg13g2::rppd $xo $yrp {w 5.83 l 90 bar 0 guard 0}
    place ${name}b sg13g2::rppd $xi $yrp {w 5.83 l 90 bar 0 guard 0}
    set yfar [expr {$yrp + 45.24}]
    foreach x [list $xo $xi] {
        rect m1 [expr {$x - 2}] $yfar [expr {$x + 2}] [expr {$yfar + 2}]
    }
    hwire m1 [expr {$yfar + 2}] $xo $xi 1.2
    rect m1 [expr {$xi - 2}] [expr {[lindex $ptring 3] - 0.5}] [expr {$xi + 2}] $ynear
    viarow [expr {$xo - 0.7}] [expr {$xo + 0.7}] $ynear 2 4
    vwire m4 $xo [expr {[lindex $ypt 0] + 5}] $ynear 2.0
}

# tail gate filters: cfn (top plate tgn, bottom vss) and cfp (top vdd,
# bottom tgp); each plate leaves by a tab towards the rows
place cfn sg13g2::cap_cmim 50.0 $yrn {w 57.7 l 57.7 wmax 60 lmax 60}
place cfp sg13g2::cap_cmim [expr {$xgp + 20}] $yrp {w 57.7 l 57.7 wmax 60 lmax 60}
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
set xoff [expr {$xgp - 30.0}]
rect m5 [expr {26.5 + $xoff}] [expr {$bot - 7}] [expr {33.5 + $xoff}] [expr {$bot - 0.5}]
rect via4 [expr {27.0 + $xoff}] [expr {$bot - 6.5}] [expr {33.0 + $xoff}] [expr {$bot - 3}]
rect m6 [expr {59.5 + $xoff}] [expr {$bot - 7}] [expr {66.5 + $xoff}] [expr {$bot + 2}]
rect m5 [expr {59.5 + $xoff}] [expr {$bot - 7}] [expr {66.5 + $xoff}] [expr {$bot - 2.5}]
rect via5 [expr {60.0 + $xoff}] [expr {$bot - 6.5}] [expr {66.0 + $xoff}] [expr {$bot - 3}]
rect via4 [expr {60.0 + $xoff}] [expr {$bot - 6.5}] [expr {66.0 + $xoff}] [expr {$bot - 3}]
rect m4 [expr {60.0 + $xoff}] [expr {[lindex $ptring 3] - 1}] [expr {66.0 + $xoff}] [expr {$bot - 3}]
viarow [expr {60.5 + $xoff}] [expr {65.5 + $xoff}] [expr {[lindex $ptring 3] - 0.5}] 1 4
rect m1 [expr {60.0 + $xoff}] [expr {[lindex $ptring 3] - 0.5}] [expr {66.0 + $xoff}] [expr {[lindex $ptring 3] + 0.5}]

# rfn and rfp as two 42.5 um rhigh segments each, joined at the far end;
# rfn beside cfn, rfp left of rsx. the generator puts a segment's heads
# 0.24 um beyond its length
set rhead [expr {42.5 / 2.0 + 0.24}]
foreach {name yc dir xa xb} [list rfn $yrn 1 88.0 92.0 rfp $yrp -1 -78.0 -82.0] {
    place ${name}a sg13g2::rhigh $xa $yc {w 0.5 l 42.5 bar 0 guard 0}
    place ${name}b sg13g2::rhigh $xb $yc {w 0.5 l 42.5 bar 0 guard 0}
    set yfar [expr {$yc - $dir * $rhead}]
    hwire m1 $yfar $xa $xb 0.3
    # the heads' metal2 alone is under the minimum area
    foreach x [list $xa $xb] {
        foreach y [list $yfar [expr {$yc + $dir * $rhead}]] {
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] [expr {$y + 0.4}]
        }
    }
    set yend($name) [expr {$yc + $dir * $rhead}]
}

# tgn and tgp from the filter's own end to their trunks, which they meet
# just clear of the caps' tabs; gnr and gpr round to the other end
set ytgn [expr {$ycap + 9}]
set ytgp [expr {$bot - 9}]
vias 88.0 $yend(rfn) 2 3
vwire m3 88.0 $yend(rfn) $ytgn
vias $xgn $ytgn 3 4
hwire m3 $ytgn $xgn 88.0
vias 92.0 $yend(rfn) 2 3
vias $xgnr $ygnr 3 4
hwire m3 $ygnr $xgnr 92.0
vwire m3 92.0 $yend(rfn) $ygnr
vias -78.0 $yend(rfp) 2 3
vwire m3 -78.0 $ytgp $yend(rfp)
vias $xgp $ytgp 3 4
hwire m3 $ytgp $xgp -78.0
vias -82.0 $yend(rfp) 2 3
vias $xgpr $ygpr 3 4
hwire m3 $ygpr $xgpr -82.0
vwire m3 -82.0 $ygpr $yend(rfp)

# supplies on the rings
pin vdd m1 0.0 [expr {[lindex $ptring 3] - 0.5}]
pin vss m1 0.0 [expr {[lindex $ntring 1] + 0.5}]

finish
