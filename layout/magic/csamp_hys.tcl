# csamp_hys.tcl: draws cell csamp_hys (hysteresis of the second decision) of
# cells/csamp.spice; every W, L and model comes from cells/csamp.sizing.json
# (set ::csamp_sizing first to read another file).
# Sourced from the repo root by layout/magic/csamp.tcl after csamp_core.tcl,
# whose top edge it sits on: BL and BLB, the top pins G_STR, VSS and VDDS and
# the width come from ::csamp_core. Needs lib.tcl.
# Devices are the kit's gencells, one finger each (nf = 1, m = 1), without
# gate contacts and with li-only stripes, as in csamp_core.tcl.
#
# Ports, in the subckt's order: D1 G_STR BL BLB VDDS VSS.
# x = 0 is csamp_core's axis; y = 0 the bottom edge (csamp_core's top edge).
# A run prints the size and the pins and leaves them in
#   ::csamp_hys::height        the top edge (internal units, 5 nm)
#   ::csamp_hys::xq            x of D1's met4 at the bottom edge
# The bottom pins lie on csamp_core's top pins, so the two cells join by
# abutment; csamp.tcl brings D1 up to its pin on met4.
#
#   | pin   | layer | where (x as drawn at the sizes of issue 6)           |
#   |-------|-------|------------------------------------------------------|
#   | D1    | met4  | 0.30 wide over G_STR's pin, bottom edge (x = -4.41)  |
#   | G_STR | met2  | on csamp_core's top pin, bottom edge (x = -4.41)     |
#   | VSS   | met2  | on csamp_core's top pin, bottom edge (x = -3.99)     |
#   | VDDS  | met2  | on csamp_core's top pin, bottom edge (x = +3.99)     |
#   | BL    | met3  | 0.30 wide at x = -xbl (-2.64), bottom to top edge    |
#   | BLB   | met3  | 0.30 wide at x = +xbl (+2.64), bottom to top edge    |
#
# Floor plan, bottom to top. Left of the axis the KB side and the D1
# inverter, right of it the KA side and the G_STR inverter: KB's shapes lie
# under BL, KA's under BLB, each more than 4 um from the other bitline.
#   n-tap VDDS rail (its n-well joins csamp_core's)
#   row P:  XMHBP [KB | D1 | G_STR]  XMHDP [D1B | D1 | VDDS] | XMHGP [VDDS | G_STR | GB]  XMHAP [G_STR | D1B | KA]
#   T0 met1 over row P: G_STR, from its pin to the two pass pfets and on to
#     the mirror image of its pin
#   channel: poly columns XMHBP-XMHBN (D1), XMHDP-XMHDN (D1), XMHGP-XMHGN
#     (G_STR), XMHAP-XMHAN (D1B); li KB, D1B, GB, KA straight up between the
#     rows; met1 tracks T1 D1 (from its met4 and via stack at the left side;
#     a twin stack and met4 at the right side, and a D1 stub under BLB), with
#     G_STR's contact dropping to T0; T2 GB; T3 D1B
#   row N:  XMHBG [VSS | GB | KB]  XMHBN [KB | D1 | VSS]  XMHDN [D1B | D1 | VSS] |
#           XMHGN [VSS | G_STR | GB]  XMHAN [VSS | D1B | KA]  XMHAG [KA | GB | VSS]
#   p-tap VSS rail; K rises between XMHBG and XMHBN (XMHAN and XMHAG)
#     through a gap in the tap's li
#   row C:  XMHCB [KB | BL | KB] under BL, XMHCA [KA | BLB | KA] under BLB,
#     K on a li bar under both stripes, the gate contact on top stacked to
#     the bitline's met3
# BL and BLB run on met3 from the bottom to the top edge over met2 on VSS
# (0.5 um wide, up to the capacitor's stack).
# Why: the nets that move while the bitlines float (D1 and D1B at the first
# capture, G_STR and GB at the swap) must lift BL and BLB alike, or they add
# to or take from the hysteresis. So every wire of theirs that crosses one
# bitline has a twin under the other, the met2 under the bitlines screens
# the channel, and the gates of D1 and D1B (XMHBN, XMHAN) sit a row away from
# the capacitors' contacts. The wiring of KA, KB, GB and G_STR delays the
# lift at the slow corners (KA rises through a pass pfet from G_STR once GB
# has fallen), so none of them takes a detour.

source [file join [file dirname [info script]] lib.tcl]

namespace eval csamp_hys {
    variable height
    variable xq
    # instance, size group: the rows of HYS in mesial_strobe/netlist.py
    variable devices {
        XMHDN hys_n   XMHDP hys_dp  XMHGN hys_n   XMHGP hys_p
        XMHAP hys_p   XMHAN hys_n   XMHAG hys_n
        XMHBP hys_p   XMHBN hys_n   XMHBG hys_n
        XMHCA hys_cap XMHCB hys_cap
    }
    variable X
    variable Y
    variable G
}

# Device cells and their geometry: G(inst,h) half diffusion width, G(inst,w)
# diffusion height, G(inst,cell).
proc csamp_hys::cells {sizing} {
    variable devices
    variable G
    foreach {inst group} $devices {
        set c [ms::device $group $sizing]
        lassign [ms::geom $c d] dx1 dy1 dx2 dy2
        set G($inst,cell) $c
        set G($inst,h) [expr {($dx2 - $dx1) / 2}]
        set G($inst,w) [expr {$dy2 - $dy1}]
    }
}

# x plan (internal units): columns from the axis out, inverters at +-a0,
# K drivers at +-a1, GB pull-downs at +-ag; capacitors under the bitlines.
proc csamp_hys::xplan {} {
    variable G
    variable X
    set DG [ms::i 0.35]      ;# diffusion to diffusion across a column (pdiff 0.27, lvtn 0.235)
    set DN [ms::i 0.30]      ;# ndiff to ndiff in row N (0.27)
    set hi [expr {max($G(XMHDN,h), $G(XMHDP,h), $G(XMHGN,h), $G(XMHGP,h))}]
    set hk [expr {max($G(XMHBN,h), $G(XMHBP,h), $G(XMHAN,h), $G(XMHAP,h))}]
    set X(a0) [expr {$DG / 2 + $hi}]
    set X(a1) [expr {$X(a0) + $hi + $DG + $hk}]
    set X(ag) [expr {$X(a1) + max($G(XMHBN,h), $G(XMHAN,h)) + $DN + max($G(XMHBG,h), $G(XMHAG,h))}]
    # As wide as csamp_core, or as row N needs (diffusion 0.135 um from the
    # side, half the spacing to an abutted column's), within the 10 um column
    # pitch that csamp_logic sets.
    set X(bl) $::csamp_core::xbl
    set edge [expr {max($X(ag) + max($G(XMHBG,h), $G(XMHAG,h)), $X(bl) + $G(XMHCA,h)) + [ms::i 0.135]}]
    set X(hw) [expr {max($::csamp_core::halfwidth, $edge)}]
    if {$X(hw) > [ms::i 5.0]} {
        error "csamp_hys: row N needs [expr {$edge / 200.0}] um each side, more than the column's 5 um"
    }
    foreach n {G_STR VSS VDDS} { set X($n) $::csamp_core::tpin($n) }
    # D1's met4 and its stack over the end of G_STR's pin, the outermost
    # corridor (the stack's met2 0.185 um above that pin's via)
    set X(q4) $X(G_STR)
}

# y plan, bottom up (internal units).
proc csamp_hys::yplan {} {
    variable G
    variable Y
    set TH [ms::i 0.205]     ;# half a tap strip
    set TD [ms::i 0.27]      ;# tap to diffusion
    set TP [ms::i 0.42]      ;# met1 track pitch (via1 pad 0.32, met1 spacing 0.14)
    set wp [expr {max($G(XMHBP,w), $G(XMHDP,w), $G(XMHGP,w), $G(XMHAP,w))}]
    set wn 0
    foreach i {XMHBG XMHBN XMHDN XMHGN XMHAN XMHAG} { set wn [expr {max($wn, $G($i,w))}] }
    set Y(V) [ms::i 0.30]                                 ;# VDDS rail
    set Y(Pt) [expr {$Y(V) + $TH + $TD + $wp}]            ;# row P tops
    set Y(0) [expr {$Y(Pt) - min($G(XMHBP,w), $G(XMHAP,w)) / 2}]   ;# T0 (G_STR) on XMHBP, XMHAP
    set Y(1) [expr {$Y(Pt) + [ms::i 0.32]}]               ;# T1: contact 0.32 from pdiff
    set Y(2) [expr {$Y(1) + $TP}]
    set Y(3) [expr {$Y(2) + $TP}]
    set Y(Nb) [expr {$Y(3) + [ms::i 0.275]}]              ;# row N bottoms: contact 0.275 from ndiff
    set Y(Nt) [expr {$Y(Nb) + $wn}]
    set Y(R) [expr {$Y(Nt) + $TD + $TH}]                  ;# VSS rail
    set Y(Cb) [expr {$Y(R) + $TH + $TD}]                  ;# row C bottoms (K's li 0.17 from the tap's)
    set Y(Ct) [expr {$Y(Cb) + max($G(XMHCB,w), $G(XMHCA,w))}]
    set Y(C) [expr {$Y(Ct) + [ms::i 0.275]}]              ;# capacitor gate contacts
    set Y(top) [expr {$Y(C) + [ms::i 0.30]}]
}

proc csamp_hys::place {} {
    variable G
    variable X
    variable Y
    foreach {inst x row} [list \
            XMHBP -$X(a1) p XMHDP -$X(a0) p XMHGP $X(a0) p XMHAP $X(a1) p \
            XMHBG -$X(ag) n XMHBN -$X(a1) n XMHDN -$X(a0) n \
            XMHGN $X(a0) n XMHAN $X(a1) n XMHAG $X(ag) n \
            XMHCB -$X(bl) c XMHCA $X(bl) c] {
        switch $row {
            p { ms::place $inst $G($inst,cell) $x [ms::oy $G($inst,cell) t $Y(Pt)] }
            n { ms::place $inst $G($inst,cell) $x [ms::oy $G($inst,cell) b $Y(Nb)] }
            c { ms::place $inst $G($inst,cell) $x [ms::oy $G($inst,cell) b $Y(Cb)] }
        }
    }
}

# Stripe K of INST: "o" (outer, away from the axis) or "i" (inner).
proc csamp_hys::st {inst k} {
    upvar #0 ms::dev dev
    set left [expr {$dev($inst,x) < 0}]
    set idx [expr {($k eq "o") == $left ? 0 : 1}]
    return [lindex $dev($inst,s) $idx]
}

# li from a row P stripe up to a row N stripe: a vertical line at x of the
# end AT (p or n), and a jog at the other end where their x differ.
proc csamp_hys::join {pst nst at} {
    lassign $pst xp - - - py2
    lassign $nst xn - - ny1 -
    set x [expr {$at eq "p" ? $xp : $xn}]
    ms::rect locali [expr {$x - 17}] [expr {$py2 - 34}] [expr {$x + 17}] [expr {$ny1 + 34}]
    set a [expr {min($xp, $xn) - 17}]
    set b [expr {max($xp, $xn) + 17}]
    if {$at eq "n"} {
        ms::rect locali $a [expr {$py2 - 38}] $b $py2
    } else {
        ms::rect locali $a $ny1 $b [expr {$ny1 + 38}]
    }
    return $x
}

# Rails, supply stubs, K lines and the li between the rows.
proc csamp_hys::stripes {} {
    variable X
    variable Y
    variable G
    upvar #0 ms::dev dev
    set hw $X(hw)
    set LC [ms::i 0.255]     ;# li centre line to the edge of other li
    # K: from the pull-down's and the driver's stripes (neighbours in row N)
    # up between them, through the VSS rail, to a bar under the capacitor's
    # two stripes
    set gaps {}
    foreach {k g n c} {KB XMHBG XMHBN XMHCB KA XMHAG XMHAN XMHCA} {
        set xa [lindex [csamp_hys::st $g i] 0]
        set xb [lindex [csamp_hys::st $n o] 0]
        set X(rise,$k) [expr {($xa + $xb) / 2}]
        set ym [expr {$Y(Nb) + min($G($g,w), $G($n,w)) / 2}]
        # one li block between the two stripes (no notch), then up
        lassign [csamp_hys::st $g i] - - - - ys2
        ms::rect locali [expr {min($xa, $xb) - 17}] [expr {$ym - 17}] [expr {max($xa, $xb) + 17}] $ys2
        lassign [lindex $dev($c,s) 0] xc1 - - ybar -
        set xc2 [lindex $dev($c,s) 1 0]
        if {$X(rise,$k) < $xc1 || $X(rise,$k) > $xc2} { error "csamp_hys: $k cannot rise to $c between its stripes" }
        ms::rect locali [expr {$xc1 - 17}] [expr {$ybar - 19}] [expr {$xc2 + 17}] [expr {$ybar + 19}]
        ms::rect locali [expr {$X(rise,$k) - 17}] $ym [expr {$X(rise,$k) + 17}] $ybar
        lappend gaps [list [expr {$X(rise,$k) - $LC}] [expr {$X(rise,$k) + $LC}]]
    }
    # n-well and n-tap no wider than csamp_core's n-well under them
    set hc $::csamp_core::halfwidth
    ms::tap_rail n $Y(V) [expr {-$hc + [ms::i 0.2]}] [expr {$hc - [ms::i 0.2]}]
    ms::hwire metal1 $Y(V) -$hw $hw [ms::i 0.34]
    ms::tap_rail p $Y(R) [expr {-$hw + [ms::i 0.2]}] [expr {$hw - [ms::i 0.2]}] $gaps
    ms::hwire metal1 $Y(R) -$hw $hw [ms::i 0.34]
    # the n-well up to the highest of the pfets' own wells (no notch between them)
    set ytw [expr {$Y(Pt) + [ms::i 0.18]}]
    foreach i {XMHBP XMHDP XMHGP XMHAP} { set ytw [expr {max($ytw, [lindex $dev($i,bb) 3])}] }
    ms::rect nwell -$hc 0 $hc $ytw
    foreach i {XMHDP XMHGP} { ms::stub [csamp_hys::st $i i] $Y(V) }
    foreach {i k} {XMHBG o XMHBN i XMHDN i XMHGN i XMHAN i XMHAG o} { ms::stub [csamp_hys::st $i $k] $Y(R) }
    # between rows P and N: K at the n side (clear of D1's and D1B's contacts),
    # D1B straight, GB at the p side (clear of G_STR's contact)
    set X(KB) [csamp_hys::join [csamp_hys::st XMHBP o] [csamp_hys::st XMHBN o] n]
    set X(D1B) [csamp_hys::join [csamp_hys::st XMHDP o] [csamp_hys::st XMHDN o] n]
    set X(GB) [csamp_hys::join [csamp_hys::st XMHGP o] [csamp_hys::st XMHGN o] p]
    set X(KA) [csamp_hys::join [csamp_hys::st XMHAP o] [csamp_hys::st XMHAN o] n]
}

# Gate contacts: a contact's li (0.33 wide) 0.17 um from the li lines
# between the rows, so its centre is 0.42 um from a line's.
proc csamp_hys::gates {} {
    variable X
    variable Y
    set d [ms::i 0.42]
    set X(q1) [expr {($X(KB) + $X(D1B)) / 2}]
    set X(q0) [expr {$X(D1B) + $d}]
    set X(g) [expr {$X(GB) - $d}]
    set X(qb) [expr {($X(GB) + $X(KA)) / 2}]
    if {$X(g) - $X(q0) < [ms::i 0.50]} { error "csamp_hys: no room for the D1 and G_STR contacts on T1" }
    ms::column XMHBN XMHBP $X(q1) $Y(1)
    ms::column XMHDN XMHDP $X(q0) $Y(1)
    ms::column XMHGN XMHGP $X(g) $Y(1)
    ms::column XMHAN XMHAP $X(qb) $Y(3)
    ms::gate XMHBG b -$X(ag) $Y(2)
    ms::gate XMHAG b $X(ag) $Y(2)
    ms::gate XMHCB t -$X(bl) $Y(C)
    ms::gate XMHCA t $X(bl) $Y(C)
}

# met1 tracks. T0: G_STR over row P; T1: D1, and G_STR's contact dropping to
# T0; T2: GB; T3: D1B. G_STR, D1 and GB reach as far right of BLB as left of BL.
proc csamp_hys::tracks {} {
    variable X
    variable Y
    upvar #0 ms::dev dev
    set M1 [ms::i 0.23]
    set e [ms::i 0.145]
    # T0: G_STR from its pin to the sources of XMHBP and XMHAP
    ms::hwire metal1 $Y(0) [expr {$X(G_STR) - [ms::i 0.16]}] [expr {-$X(G_STR) + [ms::i 0.16]}] $M1
    ms::vwire metal2 $X(G_STR) 0 $Y(0) [ms::i 0.20]
    ms::via1 $X(G_STR) $Y(0) h v
    foreach i {XMHBP XMHAP} { ms::mcon [lindex [csamp_hys::st $i i] 0] $Y(0) h }
    # T1: D1 from its met4 at the left side to its contacts; G_STR's contact
    # down to T0. D1's met4 and its stack have a twin at the right side.
    ms::hwire metal1 $Y(1) [expr {$X(q4) - [ms::i 0.16]}] [expr {$X(q0) + $e}] $M1
    ms::hwire metal1 $Y(1) [expr {$X(g) + $e + [ms::i 0.14]}] [expr {-$X(q4) + [ms::i 0.16]}] $M1
    foreach x [list $X(q1) $X(q0) $X(g)] { ms::mcon $x $Y(1) h }
    ms::vwire metal1 $X(g) $Y(0) $Y(1) $M1
    foreach x [list $X(q4) [expr {-$X(q4)}]] {
        ms::via1 $x $Y(1) h v
        ms::via2 $x $Y(1)
        ms::via3 $x $Y(1)
        ms::cbox metal3 $x $Y(1) [ms::i 0.5] [ms::i 0.5]   ;# met3 area 0.24 um^2 (met3.6)
        ms::vwire metal4 $x 0 [expr {$Y(1) + [ms::i 0.165]}] [ms::i 0.30]
    }
    # T2: GB from the inverter to both pull-downs
    ms::hwire metal1 $Y(2) [expr {-$X(ag) - $e}] [expr {$X(ag) + $e}] $M1
    foreach x [list -$X(ag) $X(ag) $X(GB)] { ms::mcon $x $Y(2) h }
    # T3: D1B from the inverter to XMHAP-XMHAN
    ms::hwire metal1 $Y(3) [expr {$X(D1B) - $e}] [expr {$X(qb) + $e}] $M1
    foreach x [list $X(D1B) $X(qb)] { ms::mcon $x $Y(3) h }
}

# BL and BLB straight through on met3; each capacitor's gate contact stacked
# onto its bitline. Under each bitline, met2 on VSS up to that stack: the
# wires below reach the bitline through no more than their own coupling to
# the shield's edges.
proc csamp_hys::bitlines {} {
    variable X
    variable Y
    set sw [ms::i 0.25]
    foreach x [list -$X(bl) $X(bl)] {
        ms::vwire metal3 $x 0 $Y(top) [ms::i 0.30]
        ms::stack $x $Y(C)
        ms::rect metal2 [expr {$x - $sw}] 0 [expr {$x + $sw}] [expr {$Y(C) - [ms::i 0.325]}]
        ms::via1 $x $Y(R) h v
    }
    # supplies from csamp_core's top pins
    ms::vwire metal2 $X(VSS) 0 $Y(R) [ms::i 0.20]
    ms::via1 $X(VSS) $Y(R) h v
    ms::vwire metal2 $X(VDDS) 0 $Y(V) [ms::i 0.20]
    ms::via1 $X(VDDS) $Y(V) h v
}

proc csamp_hys::pins {} {
    variable X
    variable Y
    set p [ms::i 0.30]
    set w2 [ms::i 0.10]
    set w3 [ms::i 0.15]
    ms::pin metal4 [expr {$X(q4) - $w3}] 0 [expr {$X(q4) + $w3}] $p D1 1
    ms::pin metal2 [expr {$X(G_STR) - $w2}] 0 [expr {$X(G_STR) + $w2}] $p G_STR 2
    ms::pin metal3 [expr {-$X(bl) - $w3}] [expr {$Y(top) - $p}] [expr {-$X(bl) + $w3}] $Y(top) BL 3
    ms::pin metal3 [expr {$X(bl) - $w3}] [expr {$Y(top) - $p}] [expr {$X(bl) + $w3}] $Y(top) BLB 4
    ms::pin metal2 [expr {$X(VDDS) - $w2}] 0 [expr {$X(VDDS) + $w2}] $p VDDS 5
    ms::pin metal2 [expr {$X(VSS) - $w2}] 0 [expr {$X(VSS) + $w2}] $p VSS 6
}

proc csamp_hys::draw {sizing} {
    variable X
    variable Y
    variable height
    variable xq
    if {![info exists ::csamp_core::xbl]} {
        error "csamp_hys: csamp_core.tcl must run first (BL, BLB, the top pins and the width come from it)"
    }
    # A new cell in memory: a stale csamp_hys.mag on the search path is not read.
    cellname create csamp_hys
    load csamp_hys
    units internal
    snap internal
    box values 0 0 0 0
    csamp_hys::cells $sizing
    load csamp_hys
    csamp_hys::xplan
    csamp_hys::yplan
    csamp_hys::place
    csamp_hys::stripes
    csamp_hys::gates
    csamp_hys::tracks
    csamp_hys::bitlines
    csamp_hys::pins
    select clear
    set height $Y(top)
    set xq $X(q4)
    puts [format "csamp_hys: %.3f um wide x %.3f um high" [expr {2 * $X(hw) / 200.0}] [expr {$Y(top) / 200.0}]]
    foreach {n l x} [list D1 met4 $X(q4) G_STR met2 $X(G_STR) VSS met2 $X(VSS) VDDS met2 $X(VDDS)] {
        puts [format "csamp_hys pin %-5s %s x %7.3f um (bottom edge)" $n $l [expr {$x / 200.0}]]
    }
    puts [format "csamp_hys pin BL    met3 x %7.3f um, BLB %7.3f um (bottom to top edge)" \
              [expr {-$X(bl) / 200.0}] [expr {$X(bl) / 200.0}]]
}

if {![info exists ::csamp_sizing]} { set ::csamp_sizing cells/csamp.sizing.json }
csamp_hys::draw [ms::read_sizing $::csamp_sizing]
