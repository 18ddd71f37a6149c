units microns
snap internal

# the kit's hv mos generator with gate contacts on one side shifts the
# diffusion 0.095 um away from them and puts the strips on a pitch of l + 0.38
set ::sd_gap 0.38
set ::pad_y 0.22
set ::shift 0.095

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# wires by centre line and width
proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# via stack from metal a up to metal b; the wires that meet there give the
# 0.05 um end enclosure, a level passed through gets a landing drawn along a
# vertical (v) or horizontal (h) wire
proc vias {x y a b {along v}} {
    lassign [expr {$along eq "v" ? {0.15 0.25} : {0.25 0.15}}] hx hy
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$m > $a} {
            rect m$m [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        }
    }
}

# a generated cell with its origin at (x, y)
proc place {inst gencell x y params} {
    set def [magic::gencell_makecell $gencell {*}$params]
    load $::top
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
    return $def
}

# hv mos unit of nf fingers wf wide, gate contacts on side t or b only, so
# that two devices of a row can take their gates to two lines; extra holds
# more generator parameters. strips are
# indexed 0 .. nf, drains even; the gate line gl sits 0.55 um out, where its
# via1 clears the strips' metal2
proc mos {inst type wf l nf x y side {extra {}}} {
    set topc [expr {$side eq "t" ? 1 : 0}]
    set botc [expr {1 - $topc}]
    place $inst sg13g2::sg13_hv_${type}mos $x $y [concat [list w $wf l $l nf $nf \
        topc $topc botc $botc conn_gates 1 guard 0 viagate 0] $extra]
    set pitch [expr {$l + $::sd_gap}]
    for {set i 0} {$i <= $nf} {incr i} {
        set ::sd($inst,$i) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set ::gx($inst) [list]
    for {set i 0} {$i < $nf} {incr i} {
        lappend ::gx($inst) [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set ::nf($inst) $nf
    set ::side($inst) $side
    set ::dx($inst) [expr {($nf * $l + ($nf - 1) * $::sd_gap + 0.68) / 2.0}]
    set yc [expr {$side eq "t" ? $y - $::shift : $y + $::shift}]
    set ::dtop($inst) [expr {$yc + $wf / 2.0}]
    set ::dbot($inst) [expr {$yc - $wf / 2.0}]
    set ::gl($inst) [expr {$side eq "t" ? $::dtop($inst) + 0.55 : $::dbot($inst) - 0.55}]
    set ::lo($inst) [expr {$::dbot($inst) + 0.3}]
    set ::hi($inst) [expr {$::dtop($inst) - 0.3}]
}

# units left to right from x0, items {inst type wf l nf side}
proc row {x0 y gap items} {
    set x $x0
    foreach it $items {
        lassign $it inst type wf l nf side
        set half [expr {($nf * $l + ($nf - 1) * $::sd_gap + 0.68) / 2.0}]
        mos $inst $type $wf $l $nf [expr {$x + $half}] $y $side
        set x [expr {$x + 2 * $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# one terminal's strips (d or s) to a metal3 track at y
proc tap_sd {inst term y} {
    set start [expr {$term eq "d" ? 0 : 1}]
    for {set i $start} {$i <= $::nf($inst)} {incr i 2} {
        vias $::sd($inst,$i) $y 2 3
    }
}

# gate bar out to the metal2 gate line, which is the caller's
proc tap_g {inst} {
    set b [expr {$::side($inst) eq "t" ? 1 : -1}]
    foreach gx $::gx($inst) {
        set y0 [expr {$::gl($inst) - $b * 0.41}]
        set y1 [expr {$::gl($inst) + $b * 0.19}]
        rect m1 [expr {$gx - 0.15}] [expr {min($y0, $y1)}] [expr {$gx + 0.15}] [expr {max($y0, $y1)}]
        vias $gx $::gl($inst) 1 2
    }
}

# dummy gate, drain and source joined at the gated end
proc tie_dummy {inst} {
    set x1 [expr {$::sd($inst,0) - 0.15}]
    set x2 [expr {$::sd($inst,$::nf($inst)) + 0.15}]
    if {$::side($inst) eq "t"} {
        rect m1 $x1 [expr {$::dtop($inst) - 0.4}] $x2 [expr {$::dtop($inst) + 0.3}]
    } else {
        rect m1 $x1 [expr {$::dbot($inst) - 0.3}] $x2 [expr {$::dbot($inst) + 0.4}]
    }
}

# tie ring, kind p (substrate) or n (well, drawn 0.62 um beyond the ring for
# NW.e1), outer edge x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2 {w 0.36}} {
    set d [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}]
    set c [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    }
    foreach {a b c2 d2} [list \
            $x1 $y1 $x2 [expr {$y1 + $w}] \
            $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2 \
            [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $d $a $b $c2 $d2
        rect $c [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c2 - 0.07}] [expr {$d2 - 0.07}]
        rect m1 $a $b $c2 $d2
    }
}

# port label on metal already drawn at (x, y)
proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# gds into the run folder
proc finish {} {
    select top cell
    save $::top
    gds write $::top.gds
    quit -noprompt
}
