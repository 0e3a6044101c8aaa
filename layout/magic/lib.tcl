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
#   ms::device GROUP SIZING ?KEY VAL ...?
#                                 the kit's gencell for one device group of
#                                 the sizing JSON (model, w, l), nf = 1, no
#                                 guard ring, KEY VAL passed on (topc, botc);
#                                 equal devices share one cell; returns its
#                                 name. Errors on nf or m other than 1.
#   ms::parse_device CELL         (used by ms::device) contacts and diffusion
#                                 of a gencell, read from its .mag in magdir
#   ms::geom CELL KEY             that record: s, gt, gb or d (cell coordinates)
#   ms::oy CELL EDGE Y            origin y that puts the diffusion's top (t)
#                                 or bottom (b) edge at Y
#   ms::place INST CELL X Y       place CELL with its origin at X Y, name it
#                                 INST and record its terminals in ms::dev(INST,...)
#   ms::tap_rail KIND Y X1 X2     tap strip (KIND n: n-tap, p: p-tap) with li,
#                                 mcon and a met1 rail centred on Y
#   ms::pin LAYER X1 Y1 X2 Y2 NAME ?PORT?
#                                 label a metal box; PORT makes it a port
#                                 with that index
#
# A device record (after ms::place) holds, in the parent's coordinates:
#   ms::dev(INST,s)    list of source/drain stripes {xc x1 x2 y1 y2} (met1),
#                      left to right
#   ms::dev(INST,gt)   top gate-contact met1 {x1 y1 x2 y2} ("" if none)
#   ms::dev(INST,gb)   bottom gate-contact met1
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
    set params [list w [dict get $d w_um] l [dict get $d l_um] nf 1 m 1 guard 0]
    foreach {k v} $args { lappend params $k $v }
    # groups of equal size share one cell
    set key [list $model {*}$params]
    if {[info exists cells($key)]} { return $cells($key) }
    set cell [magic::gencell_makecell sky130::$model {*}$params]
    set geom($cell) [ms::parse_device $cell]
    set cells($key) $cell
    return $cell
}

# Read a gencell's contacts and diffusion from its .mag (written to magdir).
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
    set vias {}
    set diff {}
    # Magic writes lambda (10 nm) units unless a "magscale 1 2" line says 5 nm.
    set f 2
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} { set f [expr {2 * $ma / $mb}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} { continue }
        foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * $f}] }
        switch -- $layer {
            viali { lappend vias [list $x1 $y1 $x2 $y2] }
            ndiff - pdiff { lappend diff [list $x1 $y1 $x2 $y2] }
        }
    }
    set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9
    foreach r $diff {
        lassign $r x1 y1 x2 y2
        set dx1 [expr {min($dx1, $x1)}]; set dy1 [expr {min($dy1, $y1)}]
        set dx2 [expr {max($dx2, $x2)}]; set dy2 [expr {max($dy2, $y2)}]
    }
    set stripes {}
    set gt ""
    set gb ""
    foreach r $vias {
        lassign $r x1 y1 x2 y2
        if {$y1 >= $dy2} {
            set gt [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
        } elseif {$y2 <= $dy1} {
            set gb [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
        } else {
            lappend stripes [list [expr {($x1 + $x2) / 2}] [expr {$x1 - 6}] [expr {$x2 + 6}] $dy1 $dy2]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    return [dict create s $stripes gt $gt gb $gb d [list $dx1 $dy1 $dx2 $dy2]]
}

proc ms::place {inst cell x y} {
    variable geom
    variable dev
    getcell $cell child 0 0 parent $x $y
    identify $inst
    set g $geom($cell)
    set s {}
    foreach st [dict get $g s] {
        lassign $st xc x1 x2 y1 y2
        lappend s [list [expr {$xc + $x}] [expr {$x1 + $x}] [expr {$x2 + $x}] \
                       [expr {$y1 + $y}] [expr {$y2 + $y}]]
    }
    set dev($inst,s) $s
    foreach k {gt gb d} {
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

# Tap strip under a met1 rail: diffusion 0.41 um tall, one row of licon,
# li, mcon and a 0.34 um met1 rail, all centred on Y, from X1 to X2.
proc ms::tap_rail {kind y x1 x2} {
    if {$kind eq "n"} { set tap nsd; set ct nsc } else { set tap psd; set ct psc }
    set e [ms::i 0.06]
    ms::hwire $tap $y $x1 $x2 [ms::i 0.41]
    ms::hwire $ct $y [expr {$x1 + $e}] [expr {$x2 - $e}] [ms::i 0.17]
    ms::hwire locali $y [expr {$x1 + $e - [ms::i 0.08]}] [expr {$x2 - $e + [ms::i 0.08]}] [ms::i 0.17]
    ms::hwire mcon $y [expr {$x1 + $e}] [expr {$x2 - $e}] [ms::i 0.17]
    ms::hwire metal1 $y [expr {$x1 + $e - [ms::i 0.06]}] [expr {$x2 - $e + [ms::i 0.06]}] [ms::i 0.34]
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
