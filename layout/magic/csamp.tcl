# csamp.tcl: draws the top cell csamp of cells/csamp.spice and writes
# build/gds/csamp.gds (and the .mag files under build/mag/).
# Run from the repo root (this is what `make gds` runs):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/magic/csamp.tcl </dev/null
#
# csamp = XHYS (csamp_hys, layout/magic/csamp_hys.tcl) on top, its bottom
#         edge on XCORE's top edge (BL, BLB, G_STR, VSS, VDDS meet there),
#         above XCORE (csamp_core, layout/magic/csamp_core.tcl)
#         above XLOGIC (csamp_logic, layout/magic/csamp_logic.tcl).
# D1 (decision 1, buffered from its capture latch) runs from the logic's
# bottom stub to csamp_hys on met4: along the bottom edge to the left side
# (x = -4.41 um, over the G_STR corridor) and up; a twin on the right side,
# joined to it along the core's bottom edge, runs up over the core to
# csamp_hys, so that BL and BLB (and INP and INN) see D1 alike.
# The logic's outline is centred under the core's axis. Between them a
# channel carries SAEI G_STR G_SWP DN DP VDDS VSS: met2 down from each core
# pin and up from each logic pin, one met1 track per net (a dogleg where the
# order of the pins would make the verticals cross). Where every logic pin
# lies under its core pin (csamp_logic.tcl puts them there when it can), the
# channel is one pitch of straight met2. The log lists the tracks.
# The logic's pins and outline come from ::csamp_logic::pin and
# ::csamp_logic::outline (nm), which csamp_logic.tcl leaves: SAEI G_STR
# G_SWP DN DP as met2 stubs at its top edge, VDDS and VSS as met2 stubs there
# or full-width met1 rails (reached by a met2 riser where the logic has no
# met2), SAE SWT Q ERR on any metal (labelled here on the same shape), D1 as
# a met2 stub at the bottom edge.
# Top-cell ports, in the subckt's order: BL BLB SAE SWT Q ERR VDDS VSS (BL
# and BLB on met3 at the top edge, which is csamp_hys's); plain labels on DN
# DP SAEI G_STR G_SWP for benches (on the core's bottom pins).
# Until csamp_logic.tcl exists, the core and csamp_hys are drawn alone, with
# D1 unrouted.
#
# Settable before sourcing (for scratch runs): ms::magdir (build/mag),
# ::csamp_gds (build/gds/csamp.gds), ::csamp_logic_tcl, ::csamp_sizing.

namespace eval ms { variable magdir }
if {![info exists ms::magdir]} { set ms::magdir build/mag }
if {![info exists ::csamp_gds]} { set ::csamp_gds build/gds/csamp.gds }
if {![info exists ::csamp_logic_tcl]} { set ::csamp_logic_tcl layout/magic/csamp_logic.tcl }

set here [file dirname [info script]]
source [file join $here csamp_core.tcl]
source [file join $here csamp_hys.tcl]
set have_logic [file exists $::csamp_logic_tcl]
if {$have_logic} { source $::csamp_logic_tcl }

namespace eval csamp {}

# Pins of csamp_logic as {{x1 y1 x2 y2} layer} in its own coordinates
# (internal units), from ::csamp_logic::pin (nm) that its script leaves.
proc csamp::logic_pins {names} {
    set out {}
    foreach n $names {
        if {![info exists ::csamp_logic::pin($n)]} { error "csamp: csamp_logic.tcl left no pin $n" }
        lassign $::csamp_logic::pin($n) layer x1 y1 x2 y2
        dict set out $n [list [list [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]] $layer]
    }
    return $out
}

# Does csamp_logic have LAYER in the box (its coordinates)?
proc csamp::logic_has {layer x1 y1 x2 y2} {
    load csamp_logic
    select clear
    box values $x1 $y1 $x2 $y2
    select area $layer
    set hit [expr {[llength [lindex [what -list] 0]] > 0}]
    select clear
    return $hit
}

# Is there met2 or via1 of csamp_logic in the box (its coordinates)?
proc csamp::logic_m2_at {x1 y1 x2 y2} {
    load csamp_logic
    set hit 0
    foreach layer {metal2 via1} {
        select clear
        box values $x1 $y1 $x2 $y2
        select area $layer
        if {[llength [lindex [what -list] 0]] > 0} { set hit 1 }
    }
    select clear
    return $hit
}

# An x near X0 (logic coordinates) where a met2 riser can run from Y1 up to
# Y2 without meeting the logic's met2; "" if there is none within XMIN..XMAX.
proc csamp::free_x {x0 y1 y2 xmin xmax} {
    set c [ms::i 0.32]              ;# riser half-width (via pad 0.13) + spacing 0.14, rounded up
    set step [ms::i 0.02]
    for {set k 0} {$k < 1000} {incr k} {
        foreach sg {1 -1} {
            set x [expr {$x0 + $sg * $k * $step}]
            if {$x < $xmin || $x > $xmax} { continue }
            if {![csamp::logic_m2_at [expr {$x - $c}] $y1 [expr {$x + $c}] $y2]} { return $x }
        }
    }
    return ""
}

# Channel between core and logic: one track per net, bottom first. A net's
# core drop (met2 at its core x) runs down to its track, its logic riser
# (met2 at its logic x) up to it; the track is met1 with a via at each end,
# or a met2 jog where the two x are under 0.5 um apart. A net may take the
# lowest free track unless a met2 shape of it would cross a remaining net's
# riser (which rises past that track) or jog. Where no net can go (a cycle),
# one net takes a dogleg: from its core x to a free column on a high track,
# down that column to a low track, and on to its logic x.
# Returns subnets {net cx lx up} bottom first; up is "" for a core drop to
# the core, or the index of the subnet that the column at cx rises to.
proc csamp::free_column {subs xmin xmax} {
    set near [ms::i 0.42]
    set step [ms::i 0.02]
    set x0 [expr {($xmin + $xmax) / 2}]
    for {set k 0} {$k < 2000} {incr k} {
        foreach sg {1 -1} {
            set x [expr {$x0 + $sg * $k * $step}]
            if {$x < $xmin || $x > $xmax} { continue }
            set ok 1
            foreach sn $subs {
                lassign $sn n cx lx
                if {abs($x - $cx) < $near || abs($x - $lx) < $near} { set ok 0; break }
            }
            if {$ok} { return $x }
        }
    }
    return ""
}

proc csamp::pickable {a subs below_of} {
    set near [ms::i 0.42]
    set jog [ms::i 0.5]
    lassign $a na cxa lxa
    # a lower partner still to place
    if {[dict exists $below_of $na]} {
        set lower [dict get $below_of $na]
        foreach b $subs { if {[lindex $b 0] eq $lower} { return 0 } }
    }
    set jog_a [expr {$cxa != $lxa && abs($cxa - $lxa) < $jog}]
    foreach b $subs {
        lassign $b nb cxb lxb
        # the other half of a's own dogleg is the same net
        if {[lindex [split $nb /] 0] eq [lindex [split $na /] 0]} { continue }
        if {abs($cxa - $lxb) < $near} { return 0 }
        set jog_b [expr {$cxb != $lxb && abs($cxb - $lxb) < $jog}]
        if {$jog_b && $cxa > min($cxb, $lxb) - $near && $cxa < max($cxb, $lxb) + $near} { return 0 }
        if {$jog_a && $lxb > min($cxa, $lxa) - $near && $lxb < max($cxa, $lxa) + $near} { return 0 }
    }
    return 1
}

proc csamp::channel {nets core_x logic_x xmin xmax} {
    # subnet: {name cx lx}; the two halves of a dogleg are NET/1 (upper) and NET/2
    set left {}
    foreach n $nets { lappend left [list $n [dict get $core_x $n] [dict get $logic_x $n]] }
    set below_of {}
    set order {}
    while {[llength $left] > 0} {
        set picked -1
        for {set i 0} {$i < [llength $left]} {incr i} {
            if {[csamp::pickable [lindex $left $i] $left $below_of]} { set picked $i; break }
        }
        if {$picked < 0} {
            # split the first plain net whose halves let the channel go on
            foreach sn $left {
                lassign $sn n cx lx
                if {[string first / $n] >= 0} { continue }
                set f [csamp::free_column [concat $left $order] $xmin $xmax]
                if {$f eq ""} { break }
                set trial [lsearch -all -inline -not -exact $left $sn]
                lappend trial [list $n/1 $cx $f] [list $n/2 $f $lx]
                set bo [dict merge $below_of [dict create $n/1 $n/2]]
                foreach c $trial {
                    if {[csamp::pickable $c $trial $bo]} { set picked -2; break }
                }
                if {$picked == -2} { set left $trial; set below_of $bo; break }
            }
            if {$picked != -2} { error "csamp: the channel cannot be routed: $left" }
            continue
        }
        lappend order [lindex $left $picked]
        set left [lreplace $left $picked $picked]
    }
    return $order
}

# D1 from csamp_logic's bottom stub up to csamp_hys's D1 on met4: via2 and
# via3 on the stub, met4 along the bottom edge to csamp_hys's D1 x (the left side,
# clear of BL, BLB and the latch) and up to csamp_hys's bottom edge. Met4 is
# the only layer free over the whole height (SAE and SWT are met3 across
# csamp_logic).
proc csamp::d1_met4 {qpin dx dy} {
    lassign $qpin bb layer
    lassign $bb x1 y1 x2 y2
    if {$layer ne "metal2"} { error "csamp: csamp_logic's D1 pin is on $layer; expected a met2 stub" }
    set xq [expr {($x1 + $x2) / 2 + $dx}]
    set yq [expr {$y1 + $dy + [ms::i 0.25]}]   ;# met3 pad (0.5 um) inside the bottom edge
    set x4 $::csamp_hys::xq
    set w4 [ms::i 0.30]
    ms::via2 $xq $yq
    ms::via3 $xq $yq
    ms::cbox metal3 $xq $yq [ms::i 0.5] [ms::i 0.5]   ;# met3 area 0.24 um^2 (met3.6)
    ms::hwire metal4 $yq [expr {min($xq, $x4) - $w4 / 2}] [expr {max($xq, $x4) + $w4 / 2}] $w4
    ms::vwire metal4 $x4 [expr {$yq - $w4 / 2}] 0 $w4
    # its twin on the right over csamp_core, joined along the core's bottom
    # edge: BL and BLB, INP and INN see D1 alike
    set yb $::csamp_core::ybot
    ms::hwire metal4 [expr {$yb + $w4 / 2}] [expr {$x4 - $w4 / 2}] [expr {-$x4 + $w4 / 2}] $w4
    ms::vwire metal4 [expr {-$x4}] $yb 0 $w4
    puts [format "csamp D1: met4 from csamp_logic's stub at x %.3f um to csamp_hys at x %.3f um" \
              [expr {$xq / 200.0}] [expr {$x4 / 200.0}]]
}

proc csamp::draw {have_logic} {
    variable ::csamp_core::pin
    set W2 [ms::i 0.20]
    set TP [ms::i 0.42]
    set TW [ms::i 0.26]

    cellname create csamp
    load csamp
    units internal
    snap internal
    box values 0 0 0 0
    getcell csamp_core child 0 0 parent 0 0
    identify XCORE
    # csamp_hys on the core's top edge: origin (bottom edge, axis) at 0 0
    getcell csamp_hys child 0 0 parent 0 0
    identify XHYS
    set ybot $::csamp_core::ybot
    set nets {SAEI G_STR G_SWP DN DP VDDS VSS}

    if {$have_logic} {
        lassign $::csamp_logic::outline lx1 ly1 lx2 ly2
        foreach v {lx1 ly1 lx2 ly2} { set $v [expr {[set $v] / 5}] }
        set lpin [csamp::logic_pins [concat $nets {SAE SWT D1 Q ERR}]]
        # The logic's outline is centred under the core's axis.
        set dx [expr {-($lx1 + $lx2) / 2}]
        set core_x {}
        set logic_x {}
        set riser_y {}
        foreach n $nets {
            lassign [dict get $lpin $n] bb layer
            lassign $bb x1 y1 x2 y2
            set xc [lindex $pin($n) 0]
            dict set core_x $n $xc
            if {$layer eq "metal2" && $y2 == $ly2} {
                # a stub at the logic's top edge
                dict set logic_x $n [expr {($x1 + $x2) / 2 + $dx}]
                dict set riser_y $n [list $y2 0]
            } elseif {$layer eq "metal1" && $n in {VDDS VSS}} {
                # a full-width rail: a riser from the rail's centre, where the logic has no met2
                set yc [expr {($y1 + $y2) / 2}]
                set m [ms::i 0.4]
                set x [csamp::free_x [expr {$xc - $dx}] [expr {$yc - [ms::i 0.2]}] $ly2 \
                           [expr {max($x1, $lx1) + $m}] [expr {min($x2, $lx2) - $m}]]
                if {$x eq ""} { error "csamp: no place for a $n riser through csamp_logic's top" }
                dict set logic_x $n [expr {$x + $dx}]
                dict set riser_y $n [list $yc 1]
            } else {
                error "csamp: csamp_logic pin $n is on $layer; expected met2 at the top edge"
            }
        }
        # Where every logic pin lies under its core pin, the nets drop straight
        # through a gap of one pitch and take no track.
        # The gap is then bridged with n-well: csamp_core's bottom rail is in
        # n-well, and so must the logic's top edge be (checked at its middle).
        set straight [csamp::logic_has nwell [expr {($lx1 + $lx2) / 2 - 10}] [expr {$ly2 - 10}] \
                          [expr {($lx1 + $lx2) / 2 + 10}] $ly2]
        foreach n $nets {
            if {[dict get $core_x $n] != [dict get $logic_x $n]} { set straight 0 }
        }
        if {$straight} {
            set order {}
        } else {
            set order [csamp::channel $nets $core_x $logic_x \
                           [expr {$lx1 + $dx + [ms::i 0.4]}] [expr {$lx2 + $dx - [ms::i 0.4]}]]
        }
        set ntr [llength $order]
        # Channel: tracks at TP pitch; the logic's top one pitch under the lowest.
        set ytr0 [expr {$ybot - $TP * $ntr}]
        set dy [expr {$ytr0 - $TP - $ly2}]
        load csamp
        getcell csamp_logic child 0 0 parent $dx $dy
        identify XLOGIC
        if {$straight} {
            set hw $::csamp_core::halfwidth
            ms::rect nwell [expr {max($lx1 + $dx, -$hw)}] [expr {$ly2 + $dy}] \
                [expr {min($lx2 + $dx, $hw)}] $ybot
            foreach n $nets {
                lassign [dict get $riser_y $n] yr rail
                set yr [expr {$yr + $dy}]
                set x [dict get $core_x $n]
                ms::vwire metal2 $x $yr $ybot $W2
                if {$rail} { ms::via1 $x $yr h v }
                puts [format "csamp channel: %-5s straight at x %7.3f um" $n [expr {$x / 200.0}]]
            }
        }
        csamp::d1_met4 [dict get $lpin D1] $dx $dy
        set k 0
        foreach sn $order { dict set track [lindex $sn 0] [expr {$ytr0 + $TP * $k}]; incr k }
        set k 0
        foreach sn $order {
            lassign $sn name xc xl
            set n [lindex [split $name /] 0]
            set yt [dict get $track $name]
            puts [format "csamp channel track %d: %-7s from x %7.3f to x %7.3f um" \
                      $k $name [expr {$xc / 200.0}] [expr {$xl / 200.0}]]
            if {[string match */2 $name]} {
                # the dogleg's column, up to the upper half's track
                ms::vwire metal2 $xc $yt [dict get $track $n/1] $W2
            } else {
                ms::vwire metal2 $xc $yt $ybot $W2
            }
            if {![string match */1 $name]} {
                lassign [dict get $riser_y $n] yr rail
                set yr [expr {$yr + $dy}]
                ms::vwire metal2 $xl $yr $yt $W2
                if {$rail} { ms::via1 $xl $yr h v }
            }
            if {abs($xc - $xl) >= [ms::i 0.5]} {
                ms::hwire metal1 $yt $xc $xl $TW
                ms::via1 $xc $yt h h
                ms::via1 $xl $yt h h
            } elseif {$xc != $xl} {
                # too close for two via pads: a met2 jog
                ms::hwire metal2 $yt [expr {min($xc, $xl) - $W2 / 2}] [expr {max($xc, $xl) + $W2 / 2}] $TW
            }
            incr k
        }
    }

    # ---- labels in the top cell ----
    load csamp
    set pw [expr {$W2 / 2}]
    set pl [ms::i 0.3]
    set xbl $::csamp_core::xbl
    set p3 [ms::i 0.15]
    set yt $::csamp_hys::height
    foreach {n x i} [list BL -$xbl 1 BLB $xbl 2] {
        ms::rect metal3 [expr {$x - $p3}] [expr {$yt - $pl}] [expr {$x + $p3}] $yt
        ms::pin metal3 [expr {$x - $p3}] [expr {$yt - $pl}] [expr {$x + $p3}] $yt $n $i
    }
    if {$have_logic} {
        set i 3
        foreach n {SAE SWT Q ERR} {
            lassign [dict get $lpin $n] bb layer
            lassign $bb x1 y1 x2 y2
            set x1 [expr {$x1 + $dx}]; set x2 [expr {$x2 + $dx}]
            set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}]
            ms::rect $layer $x1 $y1 $x2 $y2
            ms::pin $layer $x1 $y1 $x2 $y2 $n $i
            incr i
        }
    }
    # Supplies and the probed nets: on the core's bottom pins (met2).
    foreach {n idx} {VDDS 7 VSS 8 SAEI "" G_STR "" G_SWP "" DN "" DP ""} {
        set x [lindex $pin($n) 0]
        ms::rect metal2 [expr {$x - $pw}] $ybot [expr {$x + $pw}] [expr {$ybot + $pl}]
        ms::pin metal2 [expr {$x - $pw}] $ybot [expr {$x + $pw}] [expr {$ybot + $pl}] $n $idx
    }
    select clear
}

csamp::draw $have_logic

# ---- write: .mag files under ms::magdir, GDS of csamp ----
file mkdir $ms::magdir [file dirname $::csamp_gds]
foreach c [cellname list allcells] {
    if {[string match "(*)" $c]} { continue }
    cellname filepath $c [file normalize $ms::magdir]
}
load csamp
writeall force
gds write $::csamp_gds
quit -noprompt
