source [file join [file dirname [info script]] draw.tcl]
set ::top fcs_gain
load fcs_gain -silent

set xc 20.0     ;# axis of every row
set gap 1.0     ;# diffusion to diffusion in a row
set xr 28.0     ;# right edge of the rows' rings, the channel starts past it

proc centred {y items} {
    set w 0.0
    foreach it $items {
        lassign $it inst type wf l nf side
        set w [expr {$w + $nf * $l + ($nf - 1) * $::sd_gap + 0.68 + $::gap}]
    }
    row [expr {$::xc - ($w - $::gap) / 2.0}] $y $::gap $items
}

# channel trunks, one metal4 line a net
set tx 29.4
foreach net {dn1 dn2 sp sn y x dp1 dp2 tp vdd} {
    set trunk($net) $tx
    set used($net) {}
    set tx [expr {$tx + 1.2}]
}
set xend [expr {$tx + 0.6}]

# metal3 track along a row out to its net's trunk
proc track {net y x1} {
    hwire m3 $y $x1 $::trunk($net)
    vias $::trunk($net) $y 3 4
    lappend ::used($net) $y
}

# dummy resistors, both ends down and up to their ring
proc dummy_ends {names ring_bottom yb yt ring_top} {
    foreach r $names {
        vwire m1 $::rx($r) $ring_bottom $yb 0.4
        vwire m1 $::rx($r) $yt $ring_top 0.4
    }
}

# series joints of two resistors in abba at height y, the inner pair's on
# metal2 and the outer pair's across it on metal3
proc joints {a1 b1 b2 a2 y} {
    hwire m2 $y $::rx($b1) $::rx($b2) 0.37
    vias $::rx($a1) $y 2 3
    vias $::rx($a2) $y 2 3
    hwire m3 $y $::rx($a1) $::rx($a2)
}

# a pair unit's gate line on metal2 out to its net's trunk
proc gate_to_trunk {net unit} {
    hwire m2 $::gl($unit) $::gx($unit) $::trunk($net) 0.3
    vias $::trunk($net) $::gl($unit) 2 4
    lappend ::used($net) $::gl($unit)
}

# one terminal (d or s) of a device's units onto its net's track
proc units_to {net term y units} {
    foreach u $units {tap_sd $u $term $y}
    track $net $y $::sd([lindex $units 0],[expr {$term eq "d" ? 0 : 1}])
}

# nmos rows and their resistors in one substrate ring
# tail mtn 8u/1u, one 4 um finger each side of the axis
centred 4.6 {{n0l n 4 1 1 t} {mtna n 4 1 1 t} {mtnb n 4 1 1 t} {n0r n 4 1 1 t}}
# pair mn1 (y) and mn2 (x), 10 um fingers in abba about the axis, so that a
# linear gradient moves both alike; mn1 takes its gate at the top, mn2 below
centred 14.6 {{n1l n 10 0.5 1 t} {mn1a n 10 0.5 1 t} {mn2a n 10 0.5 1 b}
              {mn2b n 10 0.5 1 b} {mn1b n 10 0.5 1 t} {n1r n 10 0.5 1 t}}
# cascodes mcn1, mcn2, 5 um fingers in abba
centred 24.2 {{n2l n 5 0.5 1 t} {mcn1a n 5 0.5 1 t} {mcn2a n 5 0.5 1 t}
              {mcn2b n 5 0.5 1 t} {mcn1b n 5 0.5 1 t} {n2r n 5 0.5 1 t}}

set nring {0.6 0.6 28.0 29.6}
ring p {*}$nring

# dummies to the ring
foreach {d dir} {n0l l n0r r n1l l n1r r n2l l n2r r} {
    tie_dummy $d
    set yt [expr {$::dtop($d) - 0.05}]
    if {$dir eq "l"} {
        rect m1 12.0 [expr {$yt - 0.35}] $::sd($d,0) [expr {$yt + 0.35}]
    } else {
        rect m1 $::sd($d,1) [expr {$yt - 0.35}] [expr {$xr - 0.2}] [expr {$yt + 0.35}]
    }
}
# ring spine between resistors and rows, for the left dummies
vwire m1 12.0 0.8 29.4 0.4
# tail sources down to the ring
foreach d {mtna mtnb} {
    vwire m1 $::sd($d,1) 0.8 [expr {$::dbot($d) + 0.2}] 0.3
}

# tail drains, tn out to the resistors
set y_tn 4.82
tap_sd mtna d $y_tn
tap_sd mtnb d $y_tn
hwire m3 $y_tn 6.44 $::sd(mtnb,0)
# pair sources and drains
set y_ns1 11.0; set y_ns2 12.2; set y_dn1 16.6; set y_dn2 17.8
foreach {d net} {mn1a ns1 mn1b ns1 mn2a ns2 mn2b ns2} {tap_sd $d s [set y_$net]}
units_to dn1 d $y_dn1 {mn1a mn1b}
units_to dn2 d $y_dn2 {mn2a mn2b}
# cascodes
units_to dn1 s 22.4 {mcn1a mcn1b}
units_to dn2 s 23.4 {mcn2a mcn2b}
units_to sp d 25.0 {mcn1a mcn1b}
units_to sn d 26.0 {mcn2a mcn2b}

# gates, bias lines out to the right edge on metal2
foreach d {mtna mtnb mn1a mn1b mn2a mn2b mcn1a mcn1b mcn2a mcn2b} {tap_g $d}
hwire m2 $::gl(mtna) $::gx(mtna) $xend 0.3
hwire m2 $::gl(mcn1a) $::gx(mcn1a) $xend 0.3
gate_to_trunk y mn1a
gate_to_trunk x mn2a

# rsn1 and rsn2 as two 19 um segments each in series, abba with a dummy at
# each end, so that a straight 38 um pair would not match across a gradient
set rl 19.0
set ry 14.6
set rend [expr {$rl / 2.0 + 0.28}]
set k 0
foreach r {rnd0 rsn1a rsn2a rsn2b rsn1b rnd1} {
    set rx($r) [expr {2.0 + 1.48 * $k}]
    place $r sg13g2::rppd $rx($r) $ry [list w 1 l $rl bar 0 guard 0]
    incr k
}
set yb [expr {$ry - $rend}]
set yt [expr {$ry + $rend}]
dummy_ends {rnd0 rnd1} 0.8 $yb $yt 29.4
joints rsn1a rsn2a rsn2b rsn1b $yt
# tn on the tail track, ns1 and ns2 up to the pair tracks
vias $rx(rsn2b) $yb 2 3
vias $rx(rsn1b) $yb 2 3
foreach {r net} {rsn1a ns1 rsn2a ns2} {
    vias $rx($r) $yb 2 4
    vwire m4 $rx($r) $yb [set y_$net]
    vias $rx($r) [set y_$net] 3 4
    hwire m3 [set y_$net] $rx($r) [expr {$::sd(mn1b,1)}]
}

# pmos rows, each in a well with its own tie ring
# cascodes mcp1, mcp2, 10 um fingers in abba, vdd well
centred 38.0 {{p2l p 10 0.5 1 t} {mcp1a p 10 0.5 1 t} {mcp2a p 10 0.5 1 t}
              {mcp2b p 10 0.5 1 t} {mcp1b p 10 0.5 1 t} {p2r p 10 0.5 1 t}}
# pair mp1 (y), mp2 (x), abba, in a well of its own on tp
centred 55.0 {{p1l p 10 0.5 1 t} {mp1a p 10 0.5 1 t} {mp2a p 10 0.5 1 b}
              {mp2b p 10 0.5 1 b} {mp1b p 10 0.5 1 t} {p1r p 10 0.5 1 t}}
# tail mtp 28u/1u, two 7 um fingers each side of the axis
centred 69.9 {{p0l p 7 1 1 t} {mtpa p 7 1 2 t} {mtpb p 7 1 2 t} {p0r p 7 1 1 t}}

# wells and rings
set p2ring {12.6 31.5 27.4 44.6}
set p1ring {12.6 48.3 27.4 61.4}
set p0ring {12.6 65.1 27.4 75.0}
foreach r {p2ring p1ring p0ring} {
    lassign [set $r] a b c d
    rect nwell $a $b $c $d
    ring n $a $b $c $d
}
foreach {d dir ringx} {p2l l 12.6 p2r r 27.4 p1l l 12.6 p1r r 27.4 p0l l 12.6 p0r r 27.4} {
    tie_dummy $d
    set yt [expr {$::dtop($d) - 0.05}]
    if {$dir eq "l"} {
        rect m1 [expr {$ringx + 0.2}] [expr {$yt - 0.35}] $::sd($d,0) [expr {$yt + 0.35}]
    } else {
        rect m1 $::sd($d,1) [expr {$yt - 0.35}] [expr {$ringx - 0.2}] [expr {$yt + 0.35}]
    }
}
foreach d {mtpa mtpb} {
    vwire m1 $::sd($d,1) 65.3 [expr {$::dbot($d) + 0.2}] 0.3
}
# rings to their trunks
foreach {r net} {p2ring vdd p0ring vdd p1ring tp} {
    set yy [expr {[lindex [set $r] 1] + 0.18}]
    vias 27.22 $yy 1 3
    track $net $yy 27.22
}

# cascodes
units_to sp d 34.0 {mcp1a mcp1b}
units_to sn d 35.0 {mcp2a mcp2b}
units_to dp1 s 40.0 {mcp1a mcp1b}
units_to dp2 s 41.0 {mcp2a mcp2b}
# pair
set y_ps1 51.4; set y_ps2 52.4
foreach {d net} {mp1a ps1 mp1b ps1 mp2a ps2 mp2b ps2} {tap_sd $d s [set y_$net]}
units_to dp1 d 57.0 {mp1a mp1b}
units_to dp2 d 58.0 {mp2a mp2b}
# tail drains on tp, from the resistors to the trunk
set y_tp 70.0
foreach d {mtpa mtpb} {tap_sd $d d $y_tp}

foreach d {mcp1a mcp1b mcp2a mcp2b mp1a mp1b mp2a mp2b mtpa mtpb} {tap_g $d}
hwire m2 $::gl(mcp1a) $::gx(mcp1a) $xend 0.3
hwire m2 $::gl(mtpa) [lindex $::gx(mtpa) 0] $xend 0.3
gate_to_trunk y mp1a
gate_to_trunk x mp2a

# rsp1 and rsp2 as rsn, in a substrate ring of their own
set ry [expr {$y_tp - $rend}]
set yb [expr {$ry - $rend}]
set yt [expr {$ry + $rend}]
set k 0
foreach r {rpd0 rsp1a rsp2a rsp2b rsp1b rpd1} {
    set rx($r) [expr {2.0 + 1.48 * $k}]
    place $r sg13g2::rppd $rx($r) $ry [list w 1 l $rl bar 0 guard 0]
    incr k
}
set prring [list 0.6 [expr {$yb - 1.6}] 11.0 [expr {$yt + 1.6}]]
ring p {*}$prring
dummy_ends {rpd0 rpd1} [expr {[lindex $prring 1] + 0.2}] $yb $yt [expr {[lindex $prring 3] - 0.2}]
joints rsp1a rsp2a rsp2b rsp1b $yb
vias $rx(rsp2b) $yt 2 3
vias $rx(rsp1b) $yt 2 3
track tp $y_tp $rx(rsp2b)
foreach {r net} {rsp1a ps1 rsp2a ps2} {
    vias $rx($r) $yt 2 4
    vwire m4 $rx($r) $yt [set y_$net]
    vias $rx($r) [set y_$net] 3 4
    hwire m3 [set y_$net] $rx($r) [expr {$::sd(mp1b,1)}]
}
# resistor ring to the nmos ring
vwire m1 1.0 29.4 [expr {[lindex $prring 1] + 0.2}] 0.4

# trunks only as long as their rows need, ports at their top ends, since
# every um of sp and sn adds to the slow path's c_s
foreach net [array names trunk] {
    set upper($net) [tcl::mathfunc::max {*}$used($net)]
    vwire m4 $trunk($net) [tcl::mathfunc::min {*}$used($net)] $upper($net) 0.4
}
foreach net {sp sn y x vdd} {
    pin $net m4 $trunk($net) $upper($net)
}
pin vss m1 14.0 0.78
pin vb1 m2 $xend $::gl(mtna)
pin vbc1 m2 $xend $::gl(mcn1a)
pin vbc2 m2 $xend $::gl(mcp1a)
pin vb2 m2 $xend $::gl(mtpa)

finish
