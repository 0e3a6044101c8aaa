# lib.tcl: small drawing procs shared by the csamp layout scripts (Magic, sky130A).
#
# Coordinates are Magic internal units: 1 = 0.005 um (magscale 1 2 on a
# 10 nm lambda). [ms::i UM] converts um to internal units on the 5 nm grid.
#
#   ms::i UM                      um -> internal units (rounded to the grid)
#   ms::read_sizing PATH          the sizing JSON as a Tcl dict (tcllib json)
#   ms::rect LAYER X1 Y1 X2 Y2    paint a box (corners in any order)
#   ms::hwire LAYER Y X1 X2 W     horizontal wire centred on Y, W wide
#   ms::vwire LAYER X Y1 Y2 W     vertical wire centred on X, W wide
#   ms::cbox LAYER X Y W H        box of W x H centred on X Y
#   ms::via1 X Y ?M1? ?M2?        via1 centred on X Y; M1/M2 = h or v: the
#                                 direction in which that metal's pad is
#                                 0.32 um long (0.085 um end enclosure)
#   ms::via2 X Y                  via2 centred on X Y with its met2 (0.37 um
#                                 tall) and met3 (0.33 um square) pads
#   ms::mcon X Y ?M1?             mcon on li with its met1 pad (0.29 um long
#                                 in direction M1, h or v)
#   ms::via3 X Y                  via3 centred on X Y with its met3 (0.38 x
#                                 0.32 um) and met4 (0.33 um square) pads
#   ms::stack X Y                 li to met3: mcon, via1 and via2 stacked
#   ms::pc X Y                    poly contact: licon on a 0.33 x 0.27 um poly
#                                 head with a 0.33 x 0.17 um li pad
#   ms::lih Y X1 X2 / ms::liv X Y1 Y2
#                                 li wire 0.17 um wide between two centres
#   ms::device GROUP SIZING ?KEY VAL ...?
#                                 the kit's gencell for one device group of
#                                 the sizing JSON (model, w, l), nf = 1, no
#                                 guard ring; by default no gate contact and
#                                 li-only source/drain stripes (no mcon or
#                                 met1 on them, which halves their extracted
#                                 capacitance); KEY VAL
#                                 passed on (topc, botc, viasrc ...); equal
#                                 devices share one cell; returns its name.
#                                 Errors on nf or m other than 1.
#   ms::parse_device CELL         (used by ms::device) stripes, gate, poly and
#                                 diffusion of a gencell, read from its .mag
#   ms::geom CELL KEY             that record: s, g, p, gt, gb, d or w (n-well,
#                                 "" for an nfet) in cell coordinates
#   ms::oy CELL EDGE Y            origin y that puts the diffusion's top (t)
#                                 or bottom (b) edge at Y
#   ms::place INST CELL X Y ?NAME?
#                                 place CELL with its origin at X Y, name it
#                                 NAME (default INST) and record its
#                                 terminals in ms::dev(INST,...)
#   ms::tap_rail KIND Y X1 X2 ?GAPS?
#                                 tap strip (KIND n: n-tap, p: p-tap) with li,
#                                 mcon and a met1 rail centred on Y; no li
#                                 in the x intervals GAPS {{a b} ...}
#   ms::pin LAYER X1 Y1 X2 Y2 NAME ?PORT?
#                                 label a metal box; PORT makes it a port
#                                 with that index
#   ms::gate INST SIDE XP YP      gate contact of a device placed without one:
#                                 poly from the gate's end (SIDE t or b) to a
#                                 poly contact at XP YP
#   ms::column NINST PINST XP YP  one poly column joining the gates of two
#                                 devices above one another, with a poly
#                                 contact at XP YP in the gap between them
#   ms::stub STRIPE Y             li from a stripe {xc x1 x2 y1 y2} to Y
#
# A device record (after ms::place) holds, in the parent's coordinates:
#   ms::dev(INST,s)    list of source/drain stripes {xc x1 x2 y1 y2} (the li
#                      over each diffusion contact), left to right
#   ms::dev(INST,gt)   top gate-contact li {x1 y1 x2 y2} ("" if none)
#   ms::dev(INST,gb)   bottom gate-contact li
#   ms::dev(INST,g)    gate (channel) {x1 y1 x2 y2}
#   ms::dev(INST,p)    poly bbox {x1 y1 x2 y2}
#   ms::dev(INST,d)    diffusion bbox {x1 y1 x2 y2}
#   ms::dev(INST,x) ms::dev(INST,y)  origin
#   ms::dev(INST,bb)   the instance's bbox (a pfet's is its n-well)

namespace eval ms {
    variable dev
    variable geom
    variable cells
    variable magdir
    # The caller may set ms::magdir before sourcing; device cells go there.
    if {![info exists magdir]} { set magdir build/mag }
}

proc ms::i {um} { return [expr {int(round($um * 200.0))}] }

proc ms::read_sizing {path} {
    package require json
    set f [open $path r]
    set text [read $f]
    close $f
    return [json::json2dict $text]
}

proc ms::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc ms::hwire {layer y x1 x2 w} {
    set h [expr {$w / 2}]
    ms::rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y - $h + $w}]
}

proc ms::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2}]
    ms::rect $layer [expr {$x - $h}] $y1 [expr {$x - $h + $w}] $y2
}

# Centred box of size W x H.
proc ms::cbox {layer x y w h} {
    set x1 [expr {$x - $w / 2}]
    set y1 [expr {$y - $h / 2}]
    ms::rect $layer $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $h}]
}

# via1: Magic's via1 is drawn with its 0.055 um metal border (0.26 um for one
# 0.15 um cut); each metal gets 0.03 um more on two opposite sides so that
# one direction has the 0.085 um end enclosure.
proc ms::via1 {x y {m1 h} {m2 v}} {
    set c [ms::i 0.26]
    set l [ms::i 0.32]
    if {$m1 eq "h"} { ms::cbox metal1 $x $y $l $c } else { ms::cbox metal1 $x $y $c $l }
    if {$m2 eq "h"} { ms::cbox metal2 $x $y $l $c } else { ms::cbox metal2 $x $y $c $l }
    ms::cbox via1 $x $y $c $c
}

# Device cell for one group of the sizing JSON. The JSON's w_um is one
# finger; this layout draws every device as one finger (nf = 1, m = 1).
# Defaults: no gate contact (the caller draws its own where the wiring
# wants it) and li-only stripes (viasrc, viadrn 0).
proc ms::device {group sizing args} {
    variable geom
    variable cells
    set d [dict get $sizing devices $group]
    set nf [dict get $d nf]
    set m [dict get $d m]
    if {$nf != 1 || $m != 1} {
        error "csamp layout draws nf = 1, m = 1 only; group $group has nf = $nf, m = $m"
    }
    set model sky130_fd_pr__[dict get $d model]
    set params [dict create w [dict get $d w_um] l [dict get $d l_um] nf 1 m 1 guard 0 \
                    topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 1]
    foreach {k v} $args { dict set params $k $v }
    # groups of equal size share one cell
    set key [list $model {*}$params]
    if {[info exists cells($key)]} { return $cells($key) }
    set cell [magic::gencell_makecell sky130::$model {*}$params]
    set geom($cell) [ms::parse_device $cell]
    set cells($key) $cell
    return $cell
}

# Read a gencell's stripes, gate and diffusion from its .mag (written to magdir).
proc ms::parse_device {cell} {
    variable magdir
    set top [cellname list self]
    file mkdir $magdir
    cellname filepath $cell [file normalize $magdir]
    file delete [file join $magdir $cell.mag]
    load $cell
    save
    load $top
    set f [open [file join $magdir $cell.mag] r]
    set text [read $f]
    close $f
    set layer ""
    foreach k {dc pc li diff gate poly nw} { set r($k) {} }
    # Magic writes lambda (10 nm) units unless a "magscale 1 2" line says 5 nm.
    set f 2
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} { set f [expr {2 * $ma / $mb}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} { continue }
        set b [list [expr {$x1 * $f}] [expr {$y1 * $f}] [expr {$x2 * $f}] [expr {$y2 * $f}]]
        switch -glob -- $layer {
            ndiffc - pdiffc { lappend r(dc) $b; lappend r(diff) $b }
            ndiff - pdiff   { lappend r(diff) $b }
            polycont        { lappend r(pc) $b }
            locali          { lappend r(li) $b }
            poly            { lappend r(poly) $b }
            nmos* - pmos*   { lappend r(gate) $b; lappend r(poly) $b }
            nwell           { lappend r(nw) $b }
        }
    }
    set d [ms::bbox $r(diff)]
    set g [ms::bbox $r(gate)]
    lassign $d dx1 dy1 dx2 dy2
    # A stripe is the li over one diffusion contact column: its x is the
    # contact's, its y reaches as far as the li that touches the column.
    set stripes {}
    foreach c $r(dc) {
        lassign $c x1 y1 x2 y2
        set ly1 $y1
        set ly2 $y2
        foreach l $r(li) {
            lassign $l a1 b1 a2 b2
            if {$a1 < $x2 && $a2 > $x1 && $b1 <= $y2 && $b2 >= $y1} {
                set ly1 [expr {min($ly1, $b1)}]
                set ly2 [expr {max($ly2, $b2)}]
            }
        }
        lappend stripes [list [expr {($x1 + $x2) / 2}] $x1 $x2 $ly1 $ly2]
    }
    set stripes [lsort -integer -index 0 $stripes]
    # Gate contacts (if the cell has any): the li pad, 0.08 um beyond the licon in x.
    set gt ""
    set gb ""
    foreach c $r(pc) {
        lassign $c x1 y1 x2 y2
        set pad [list [expr {$x1 - 16}] $y1 [expr {$x2 + 16}] $y2]
        if {$y1 >= $dy2} { set gt $pad } else { set gb $pad }
    }
    set w [expr {[llength $r(nw)] ? [ms::bbox $r(nw)] : ""}]
    return [dict create s $stripes gt $gt gb $gb d $d g $g p [ms::bbox $r(poly)] w $w]
}

proc ms::bbox {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]; set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]; set y2 [expr {max($y2, $b2)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc ms::place {inst cell x y {name ""}} {
    variable geom
    variable dev
    getcell $cell child 0 0 parent $x $y
    identify [expr {$name eq "" ? $inst : $name}]
    set g $geom($cell)
    set s {}
    foreach st [dict get $g s] {
        lassign $st xc x1 x2 y1 y2
        lappend s [list [expr {$xc + $x}] [expr {$x1 + $x}] [expr {$x2 + $x}] \
                       [expr {$y1 + $y}] [expr {$y2 + $y}]]
    }
    set dev($inst,s) $s
    foreach k {gt gb d g p} {
        set r [dict get $g $k]
        if {$r eq ""} { set dev($inst,$k) ""; continue }
        lassign $r x1 y1 x2 y2
        set dev($inst,$k) [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    set dev($inst,x) $x
    set dev($inst,y) $y
    select cell $inst
    set dev($inst,bb) [box values]
    select clear
}

# Origin offset that puts a device's diffusion top (edge t) or bottom (b) at Y.
proc ms::oy {cell edge y} {
    variable geom
    lassign [dict get $geom($cell) d] x1 y1 x2 y2
    if {$edge eq "t"} { return [expr {$y - $y2}] }
    return [expr {$y - $y1}]
}

proc ms::geom {cell key} {
    variable geom
    return [dict get $geom($cell) $key]
}

# li wires 0.17 um wide, given by their centre lines.
proc ms::lih {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    ms::rect locali [expr {$x1 - 17}] [expr {$y - 17}] [expr {$x2 + 17}] [expr {$y + 17}]
}

proc ms::liv {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    ms::rect locali [expr {$x - 17}] [expr {$y1 - 17}] [expr {$x + 17}] [expr {$y2 + 17}]
}

# mcon (0.17 um) on li; met1 0.03 um around it and 0.06 um at the ends of direction M1.
proc ms::mcon {x y {m1 v}} {
    ms::cbox locali $x $y 34 34
    if {$m1 eq "v"} { ms::cbox metal1 $x $y 46 58 } else { ms::cbox metal1 $x $y 58 46 }
    ms::cbox mcon $x $y 34 34
}

# via2: Magic draws it 0.28 um (0.2 um cut, 0.04 um border); met2 0.085 um
# beyond the cut at its ends (vertical), met3 0.065 um around the cut.
proc ms::via2 {x y} {
    ms::cbox metal2 $x $y 56 74
    ms::cbox metal3 $x $y 66 66
    ms::cbox via2 $x $y 56 56
}

# via3: Magic draws it 0.32 um (0.2 um cut, 0.06 um border); met3 0.09 um
# beyond the cut in x (via3.5), met4 0.065 um around it (met4.3).
proc ms::via3 {x y} {
    ms::cbox metal3 $x $y 76 64
    ms::cbox metal4 $x $y 66 66
    ms::cbox via3 $x $y 64 64
}

proc ms::stack {x y} {
    ms::mcon $x $y v
    ms::via1 $x $y v v
    ms::via2 $x $y
}

# Poly contact: licon 0.17 um, poly 0.08 um beyond it in x and 0.05 um in y,
# li 0.08 um beyond it in x (npc comes with Magic's polycont).
proc ms::pc {x y} {
    ms::cbox poly $x $y 66 54
    ms::cbox locali $x $y 66 34
    ms::cbox polycont $x $y 34 34
}

# Tap strip under a met1 rail: diffusion 0.41 um tall, one row of licon,
# li, mcon and a 0.34 um met1 rail, all centred on Y, from X1 to X2.
# GAPS: x intervals {a b} where the rail has no licon, li or mcon (li of
# another net crosses there, under the met1).
proc ms::tap_rail {kind y x1 x2 {gaps {}}} {
    if {$kind eq "n"} { set tap nsd; set ct nsc } else { set tap psd; set ct psc }
    set e [ms::i 0.06]
    ms::hwire $tap $y $x1 $x2 [ms::i 0.41]
    ms::hwire metal1 $y [expr {$x1 + $e - [ms::i 0.06]}] [expr {$x2 - $e + [ms::i 0.06]}] [ms::i 0.34]
    set segs [list [list [expr {$x1 + $e}] [expr {$x2 - $e}]]]
    foreach g $gaps {
        lassign $g a b
        set out {}
        foreach s $segs {
            lassign $s s1 s2
            if {$b <= $s1 || $a >= $s2} { lappend out $s; continue }
            if {$a > $s1} { lappend out [list $s1 $a] }
            if {$b < $s2} { lappend out [list $b $s2] }
        }
        set segs $out
    }
    foreach s $segs {
        lassign $s s1 s2
        # a piece shorter than one licon with its li end enclosure is left out
        if {$s2 - $s1 < [ms::i 0.33]} { continue }
        set li1 [expr {$s1 + [ms::i 0.08]}]
        set li2 [expr {$s2 - [ms::i 0.08]}]
        ms::hwire locali $y $s1 $s2 [ms::i 0.17]
        ms::hwire $ct $y $li1 $li2 [ms::i 0.17]
        ms::hwire mcon $y $li1 $li2 [ms::i 0.17]
    }
}

proc ms::pin {layer x1 y1 x2 y2 name {port ""}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port ne ""} {
        port make $port
    }
}

# Gate contact of a device drawn without one: poly from the gate's end (side
# t or b) to YP, across to XP, and a poly contact there. The poly between the
# gate's end and the contact is one block: no poly notch. (Internal units: 33
# and 27 are half the 0.33 x 0.27 um poly head, 10 the 0.05 um overlap into
# the gate's end.)
proc ms::gate {inst side xp yp} {
    variable dev
    lassign $dev($inst,g) gx1 gy1 gx2 gy2
    lassign $dev($inst,p) px1 py1 px2 py2
    set xg [expr {($gx1 + $gx2) / 2}]
    set hn [expr {max(15, min($gx2 - $gx1, 66) / 2)}]
    set ye [expr {$side eq "t" ? $py2 - 10 : $py1 + 10}]
    set yf [expr {$side eq "t" ? $yp + 27 : $yp - 27}]
    ms::rect poly [expr {min($xg - $hn, $xp - 33)}] $ye [expr {max($xg + $hn, $xp + 33)}] $yf
    ms::pc $xp $yp
}

# li from a stripe {xc x1 x2 y1 y2} to Y, as far as it goes beyond the stripe.
proc ms::stub {st y} {
    lassign $st xc x1 x2 y1 y2
    ms::rect locali $x1 [expr {min($y - 17, $y1)}] $x2 [expr {max($y + 17, $y2)}]
}

# Poly column joining the gates of NINST and PINST (either above the other),
# with a poly bar to a contact at XP YP in the gap between them; where the
# bar comes within 0.26 um of a gate's end, the space between is filled.
proc ms::column {ninst pinst xp yp} {
    variable dev
    lassign $dev($ninst,g) nx1 ny1 nx2 ny2
    lassign $dev($pinst,g) qx1 qy1 qx2 qy2
    lassign $dev($ninst,p) - npy1 - npy2
    lassign $dev($pinst,p) - ppy1 - ppy2
    # the facing poly ends: lower device's top, upper device's bottom
    if {$ny1 > $qy1} {
        set ylo [expr {$ppy2 - 10}]; set yhi [expr {$npy1 + 10}]
    } else {
        set ylo [expr {$npy2 - 10}]; set yhi [expr {$ppy1 + 10}]
    }
    set xg [expr {($nx1 + $nx2) / 2}]
    set w [expr {max(30, min($nx2 - $nx1, $qx2 - $qx1))}]
    set h [expr {$w / 2}]
    ms::rect poly [expr {$xg - $h}] $ylo [expr {$xg + $h}] $yhi
    set xa [expr {min($xg - $h, $xp - 33)}]
    set xb [expr {max($xg + $h, $xp + 33)}]
    set ya [expr {$yp - 27}]
    set yb [expr {$yp + 27}]
    if {$ya - $ylo < 52} { set ya $ylo }
    if {$yhi - $yb < 52} { set yb $yhi }
    ms::rect poly $xa $ya $xb $yb
    ms::pc $xp $yp
}
