# csamp_core.tcl: draws cell csamp_core (swap switches, StrongARM latch, output
# inverters) of cells/csamp.spice; every W, L and model comes from
# cells/csamp.sizing.json (set ::csamp_sizing first to read another file).
# Sourced from the repo root by layout/magic/csamp.tcl; needs lib.tcl.
# Devices are the kit's gencells, one finger each (nf = 1, m = 1).
#
# Ports, in the subckt's order: BL BLB SAEI G_STR G_SWP DN DP VDDS VSS.
#
# Interface to csamp_logic, which csamp.tcl places below this cell.
# x = 0 is the core's axis of symmetry; y = 0 its top edge. A run prints
# the size and the pins and leaves them in
#   ::csamp_core::pin(NAME) = {x y}   bottom pins, internal units (5 nm)
#   ::csamp_core::ybot                the bottom edge (the cell's lowest shape)
#   ::csamp_core::xbl                 BL at x = -xbl, BLB at +xbl (top edge)
#   ::csamp_core::halfwidth           the cell spans -halfwidth .. +halfwidth
# All seven bottom pins are met2 lines 0.20 um wide ending on the bottom
# edge. Their order, left to right, and x for the sizes at the time of
# writing (um; they move with the sizes, read the variables):
#
#   | pin   | x      | net                                        |
#   |-------|--------|--------------------------------------------|
#   | G_STR | -3.180 | gate of XMS1/XMS2 (straight)               |
#   | VSS   | -2.760 | strap to the core's VSS rails              |
#   | DN    | -2.075 | NOT(OUTN)                                  |
#   | SAEI  |  0     | latch clock (high: evaluate)               |
#   | DP    | +2.075 | NOT(OUTP)                                  |
#   | VDDS  | +2.760 | strap to the core's VDDS rails             |
#   | G_SWP | +3.180 | gate of XMS3/XMS4 (swapped)                |
#
# csamp.tcl routes a channel between the two cells (one met1 track per net,
# met2 verticals), so the logic's pins need not sit under these; it expects
# from csamp_logic.tcl: ::csamp_logic::outline {x1 y1 x2 y2} and
# ::csamp_logic::pin(NAME) {layer x1 y1 x2 y2} in nm; SAEI G_STR G_SWP DN DP
# as met2 at the logic's top edge; VDDS and VSS as met2 at the top edge or
# as full-width met1 rails (reached by a met2 riser where the logic has no
# met2 between the rail and its top edge); SAE SWT Q ERR on any metal.
#
# Floor plan, top to bottom (left half; the right half is its mirror image
# with BL->BLB, INP->INN, X->Y, OUTN->OUTP, DN->DP, G_STR->G_SWP gates):
#   n-well A: VDDS tap rail; BL strap; XMS1 (BL-INP, G_STR) XMS3 (BL-INN, G_SWP)
#   met1 tracks: G_SWP (gate row), G_STR, G_SWP, VSS shield, INP, INN
#   VSS tap rail
#   XM1 (gate INP on top, drain X outside, source TAIL inside); TAIL strap
#   XM3 (X outside, OUTN inside), XMT in the middle (SAEI)
#   gate lines XM3-XM5 and XM4-XM6 with the two cross wires
#   n-well B: XM5 (OUTN) XMR1 (OUTN reset); VDDS tap rail;
#             XMR3 (X reset); SAEI strap; XMBP1 (DN outside, source SAEI inside)
#   XMBN1 (DN outside, VSS inside); VSS tap rail (bottom edge)
# Vertical wires are met2, horizontal ones met1. INP and INN, X and Y,
# OUTN and OUTP are drawn as mirror images of each other; the two nets of a
# pair differ only in the height of their crossing track.

source [file join [file dirname [info script]] lib.tcl]

namespace eval csamp_core {
    variable pin
    variable xbl
    variable ybot
    variable halfwidth
}

proc csamp_core::draw {sizing} {
    variable pin
    variable xbl
    variable ybot
    variable halfwidth
    upvar #0 ms::dev dev

    # A new cell in memory: a stale csamp_core.mag on the search path is not read.
    cellname create csamp_core
    load csamp_core
    units internal
    snap internal
    box values 0 0 0 0

    # Rules and pitches used below (um -> internal units).
    set SP   [ms::i 0.14]   ;# met1 / met2 spacing
    set DG   [ms::i 0.35]   ;# diffusion gap between devices in one row
    set TW   [ms::i 0.26]   ;# met1 strap width (fits a via1 pad)
    set TP   [ms::i 0.42]   ;# met1 track pitch
    set W1   [ms::i 0.17]   ;# met1 wire width
    set W2   [ms::i 0.20]   ;# met2 wire width
    set VH   [ms::i 0.16]   ;# half of a via1 pad's long side
    set RH   [ms::i 0.17]   ;# half of a tap rail's met1
    set TH   [ms::i 0.205]  ;# half of a tap's diffusion
    set TD   [ms::i 0.30]   ;# tap diffusion to device diffusion
    set NWE  [ms::i 0.18]   ;# n-well enclosure of p-diffusion and n-tap
    set JOG  [ms::i 0.30]   ;# outward jog of the latch gate lines
    set GT   [ms::i 0.30]   ;# gate-contact met1 to a tap rail's met1 (licon.14)

    # Device cells: gate contact on one side, the other side free for met1.
    set c_sw  [ms::device sw     $sizing topc 0 botc 1]
    set c_in  [ms::device in     $sizing topc 1 botc 0]
    set c_t   [ms::device tail   $sizing topc 0 botc 1]
    set c_nx  [ms::device nx     $sizing topc 0 botc 1]
    set c_px  [ms::device px     $sizing topc 1 botc 0]
    set c_rt  [ms::device rst    $sizing topc 1 botc 0]
    set c_rb  [ms::device rst    $sizing topc 0 botc 1]
    set c_bp  [ms::device obuf_p $sizing topc 0 botc 1]
    set c_bn  [ms::device obuf_n $sizing topc 1 botc 0]
    load csamp_core

    # Stripe offset s (origin to right stripe) and half diffusion width h.
    foreach {k c} [list sw $c_sw in $c_in t $c_t nx $c_nx px $c_px rt $c_rt \
                       rb $c_rb bp $c_bp bn $c_bn] {
        set s($k) [lindex [ms::geom $c s] end 0]
        set h($k) [lindex [ms::geom $c d] 2]
    }

    # ---- x plan (right half positive; the left half is mirrored) ----
    # Every column follows from xA, the x of the INP/INN gate lines (XM1/XM2
    # origins): X/Y lines on the pair's outer stripes, XM3/XM4 sources on
    # them, OUTN/OUTP on XM3/XM4's inner stripes, XM5/XM6 drains on those.
    # xA is the larger of what the switch row gives and what each lower row
    # needs to fit between the axis and its lines.
    set DNO [ms::i 0.42]                  ;# OUTN line to the DN line
    set d2 [expr {max($h(sw) + $DG / 2, $s(sw) + [ms::i 0.42])}]
    set d1 [expr {$d2 + 2 * $h(sw) + $DG}]
    set k [expr {$s(in) - 2 * $s(nx)}]    ;# xN = xA + k
    set xA [expr {max($d1 - $s(sw), \
        $h(in) + $DG / 2, \
        $h(t) + $DG + $h(nx) + $s(nx) - $s(in), \
        2 * $h(rt) + 3 * $DG / 2 + $h(px) - $s(px) - $k, \
        $h(rb) + $DG / 2 + $s(rb) - $s(in), \
        $h(bp) + $DG / 2 - $DNO + $s(bp) - $k, \
        $h(bn) + $DG / 2 - $DNO + $s(bn) - $k)}]
    set d1 [expr {$xA + $s(sw)}]          ;# outer switches move out if the rows below need it
    set xX [expr {$xA + $s(in)}]          ;# X / Y lines
    set c3 [expr {$xX - $s(nx)}]          ;# XM3 / XM4 origins
    set xN [expr {$c3 - $s(nx)}]          ;# OUTN / OUTP lines
    set c5 [expr {$xN + $s(px)}]          ;# XM5 / XM6 origins
    set cr1 [expr {$c5 - $h(px) - $DG - $h(rt)}]   ;# XMR1 / XMR2 origins
    set cr3 [expr {$xX - $s(rb)}]         ;# XMR3 / XMR4 origins (drain on X)
    set xDN [expr {$xN + $DNO}]           ;# DN / DP lines, outside OUTN / OUTP
    set g   [expr {$xDN - $s(bp)}]        ;# XMBP1 origin: drain (outer stripe) on DN
    set cbn [expr {$xDN - $s(bn)}]        ;# XMBN1 origin: drain (outer stripe) on DN
    # Supply straps next to the X/Y lines, the gate lines G_STR (left) and
    # G_SWP (right) outside them: each INP/INN gate line then has a supply
    # between itself and the nearer switch gate line, on both sides alike.
    set xe  [expr {max($xX, $d1 + $s(sw)) + [ms::i 0.42]}]   ;# VSS (left) / VDDS (right), clear of BL/BLB
    set xg  [expr {$xe + [ms::i 0.42]}]   ;# G_STR / G_SWP (below the switches only)
    set xr  [expr {$xe + $VH}]            ;# rail ends
    set xt  [expr {$xe - [ms::i 0.45]}]   ;# tap ends
    set xbl [expr {$d1 + $s(sw)}]

    # ---- n-well A: VDDS rail, BL strap, switches ----
    set yVT [expr {-($TH + $NWE)}]
    ms::tap_rail n $yVT -$xt $xt
    ms::hwire metal1 $yVT -$xr $xr [expr {2 * $RH}]
    set yBL [expr {$yVT - $RH - $SP - $TW / 2}]
    set ySt [expr {$yBL - $TW / 2 - [ms::i 0.17]}]
    set oy [ms::oy $c_sw t $ySt]
    ms::place XMS1 $c_sw -$d1 $oy
    ms::place XMS3 $c_sw -$d2 $oy
    ms::place XMS4 $c_sw $d2 $oy
    ms::place XMS2 $c_sw $d1 $oy
    # BL to the left stripes of XMS1, XMS3; BLB to the right stripes of XMS4, XMS2.
    foreach {net a b side} {BL XMS1 XMS3 0 BLB XMS4 XMS2 1} {
        set sa [lindex $dev($a,s) $side]
        set sb [lindex $dev($b,s) $side]
        foreach st [list $sa $sb] {
            lassign $st xc x1 x2 y1 y2
            ms::rect metal1 $x1 $y2 $x2 $yBL
        }
        ms::hwire metal1 $yBL [lindex $sa 1] [lindex $sb 2] $TW
    }
    ms::via1 -$xbl $yBL h v
    ms::via1 $xbl $yBL h v
    ms::vwire metal2 -$xbl $yBL 0 $W2
    ms::vwire metal2 $xbl $yBL 0 $W2
    set ySb [lindex $dev(XMS1,d) 1]       ;# switch diffusion bottom
    set nwA_bot [expr {min($ySb - $NWE, [lindex $dev(XMS1,bb) 1])}]
    # INP/INN leave the switches on met2 from the lower end of their stripes.
    set yVs [expr {$ySb + $VH}]
    foreach st [list [lindex $dev(XMS1,s) 1] [lindex $dev(XMS3,s) 1] \
                    [lindex $dev(XMS4,s) 0] [lindex $dev(XMS2,s) 0]] {
        ms::via1 [lindex $st 0] $yVs v v
    }
    # Tracks: L0 (pad row) G_SWP, L1 G_STR, L2 G_SWP to the right edge,
    # L3 a VSS shield, L4 INP, L5 INN, then the VSS rail: INP and INN each
    # have VSS on one side at the same spacing and each other on the other.
    set gp $dev(XMS3,gb)
    set yL0 [expr {([lindex $gp 1] + [lindex $gp 3]) / 2}]
    set yL1 [expr {$yL0 - $TP}]
    set yL2 [expr {$yL1 - $TP}]
    set yL3 [expr {$yL2 - $TP}]
    set yL4 [expr {$yL3 - $TP}]
    set yL5 [expr {$yL4 - $TP}]
    ms::hwire metal1 $yL3 -$xr $xr $TW
    ms::rect metal1 [lindex $dev(XMS3,gb) 0] [lindex $gp 1] [lindex $dev(XMS4,gb) 2] [lindex $gp 3]
    ms::via1 0 $yL0 h v
    ms::vwire metal2 0 $yL2 $yL0 $W2
    ms::via1 0 $yL2 h v
    ms::hwire metal1 $yL2 0 $xg $TW
    foreach i {XMS1 XMS2} {
        lassign $dev($i,gb) x1 y1 x2 y2
        ms::rect metal1 $x1 $y2 $x2 $yL1
    }
    ms::hwire metal1 $yL1 -$xg [lindex $dev(XMS2,gb) 2] $TW
    # INP: A line at -xA (XMS1 -> XM1 gate), B line at +(d2 - s) (XMS4) to L4,
    # carried on to L5 so that it is as long as INN's B line.
    set xB [expr {$d2 - $s(sw)}]
    ms::hwire metal1 $yL4 -$xA $xB $TW
    ms::hwire metal1 $yL5 -$xB $xA $TW
    ms::via1 -$xA $yL4 h v
    ms::via1 $xB $yL4 h v
    ms::via1 $xA $yL5 h v
    ms::via1 -$xB $yL5 h v
    ms::vwire metal2 $xB $yL5 $yVs $W2
    ms::vwire metal2 -$xB $yL5 $yVs $W2

    # ---- VSS rail, input pair ----
    set yVS1 [expr {$yL5 - $TW / 2 - ($TP - $TW) - $RH}]
    ms::tap_rail p $yVS1 -$xt $xt
    ms::hwire metal1 $yVS1 -$xr $xr [expr {2 * $RH}]
    # XM1/XM2: gate contact (plus its via pad) 0.14 um under the rail.
    set gt [ms::geom $c_in gt]
    set dtop [lindex [ms::geom $c_in d] 3]
    set yInT [expr {$yVS1 - $RH - $GT - ([lindex $gt 1] + $TW - $dtop)}]
    set oy [ms::oy $c_in t $yInT]
    ms::place XM1 $c_in -$xA $oy
    ms::place XM2 $c_in $xA $oy
    foreach {i x} [list XM1 -$xA XM2 $xA] {
        set yv [expr {[lindex $dev($i,gt) 1] + $TW / 2}]
        ms::via1 $x $yv h v
        ms::vwire metal2 $x $yv $yVs $W2
    }
    set yInB [lindex $dev(XM1,d) 1]
    # TAIL strap under the pair.
    set yTail [expr {$yInB - [ms::i 0.17] - $TW / 2}]
    foreach st [list [lindex $dev(XM1,s) 1] [lindex $dev(XM2,s) 0]] {
        lassign $st xc x1 x2 y1 y2
        ms::rect metal1 $x1 $y1 $x2 $yTail
    }
    ms::hwire metal1 $yTail [lindex $dev(XM1,s) 1 1] [lindex $dev(XM2,s) 0 2] $TW

    # ---- XM3, XMT, XM4 (diffusion tops aligned) ----
    set yCT [expr {$yTail - $TW / 2 - [ms::i 0.17]}]
    ms::place XMT $c_t 0 [ms::oy $c_t t $yCT]
    ms::place XM3 $c_nx -$c3 [ms::oy $c_nx t $yCT]
    ms::place XM4 $c_nx $c3 [ms::oy $c_nx t $yCT]
    # XMT: left stripe TAIL up to the strap; right stripe VSS on met2 up to the rail.
    lassign [lindex $dev(XMT,s) 0] xc x1 x2 y1 y2
    ms::rect metal1 $x1 $y2 $x2 $yTail
    lassign [lindex $dev(XMT,s) 1] xc x1 x2 y1 y2
    ms::via1 $xc [expr {$y2 - $VH}] v v
    ms::vwire metal2 $xc [expr {$y2 - $VH}] $yVS1 $W2
    ms::via1 $xc $yVS1 h v
    # X / Y: met2 from the input pair's outer stripes down to XM3/XM4 and on to XMR3/XMR4.
    ms::via1 -$xX [expr {$yInB + $VH}] v v
    ms::via1 $xX [expr {$yInB + $VH}] v v
    ms::via1 -$xX [expr {$yCT - $VH}] v v
    ms::via1 $xX [expr {$yCT - $VH}] v v
    # OUTN / OUTP leave XM3/XM4 on met2 from the lower end of the inner stripes.
    set yCB [lindex $dev(XM3,d) 1]
    ms::via1 -$xN [expr {$yCB + $VH}] v v
    ms::via1 $xN [expr {$yCB + $VH}] v v
    # SAEI from XMT's gate contact.
    lassign $dev(XMT,gb) x1 y1 x2 y2
    set ySA0 [expr {$y2 - $TW / 2}]
    ms::via1 0 $ySA0 h v

    # ---- gate lines and cross wires between the nfets and pfets ----
    set yPad3 [expr {min([lindex $dev(XM3,gb) 1], $y2 - $TW)}]
    set yJ1 [expr {$yPad3 - $SP - $W1 / 2}]
    set yX1 [expr {$yJ1 - $TP}]
    set yX2 [expr {$yX1 - $TP}]
    set yJ2 [expr {$yX2 - $TP}]
    # XM5/XM6 and XMR1/XMR2 hang from their gate contacts (plus via pad) under J2.
    set gtp [ms::geom $c_px gt]
    set gtr [ms::geom $c_rt gt]
    set ypx [expr {$yJ2 - $W1 / 2 - $SP - ([lindex $gtp 3] - [lindex [ms::geom $c_px d] 3])}]
    set yrt [expr {$yJ2 - $W1 / 2 - $SP - ([lindex $gtr 1] + $TW - [lindex [ms::geom $c_rt d] 3])}]
    set yDT [expr {min($ypx, $yrt)}]
    ms::place XM5 $c_px -$c5 [ms::oy $c_px t $yDT]
    ms::place XM6 $c_px $c5 [ms::oy $c_px t $yDT]
    ms::place XMR1 $c_rt -$cr1 [ms::oy $c_rt t $yDT]
    ms::place XMR2 $c_rt $cr1 [ms::oy $c_rt t $yDT]
    # Gate lines: XM3 -> jog out -> XM5 (left, OUTP); XM4 -> XM6 (right, OUTN).
    foreach {n p sg} {XM3 XM5 -1 XM4 XM6 1} {
        set xn [expr {([lindex $dev($n,gb) 0] + [lindex $dev($n,gb) 2]) / 2}]
        set xp [expr {([lindex $dev($p,gt) 0] + [lindex $dev($p,gt) 2]) / 2}]
        set xo [expr {$xn + $sg * $JOG}]
        ms::vwire metal1 $xn [lindex $dev($n,gb) 1] $yJ1 $W1
        ms::hwire metal1 $yJ1 [expr {min($xn, $xo) - $W1 / 2}] [expr {max($xn, $xo) + $W1 / 2}] $W1
        ms::vwire metal1 $xo $yJ1 $yJ2 $W1
        ms::hwire metal1 $yJ2 [expr {min($xo, $xp) - $W1 / 2}] [expr {max($xo, $xp) + $W1 / 2}] $W1
        ms::vwire metal1 $xp $yJ2 [lindex $dev($p,gt) 3] $W1
        set xo_$n $xo
    }
    # Cross wires: OUTP (left gate line to the OUTP line) on X1, OUTN on X2.
    ms::hwire metal1 $yX1 [expr {$xo_XM3 - $W1 / 2}] $xN $TW
    ms::via1 $xN $yX1 h v
    ms::hwire metal1 $yX2 -$xN [expr {$xo_XM4 + $W1 / 2}] $TW
    ms::via1 -$xN $yX2 h v
    # SAEI strap over XMR1/XMR2's gate contacts, via at x = 0.
    lassign $dev(XMR1,gt) x1 y1 x2 y2
    ms::rect metal1 $x1 $y1 [lindex $dev(XMR2,gt) 2] $y2
    set ySA1 [expr {$y1 + $TW / 2}]
    ms::via1 0 $ySA1 h v
    ms::vwire metal2 0 $ySA1 $ySA0 $W2
    # OUTN / OUTP lines land on XM5/XM6 drains (inner stripes).
    set yDT5 [lindex $dev(XM5,d) 3]
    ms::via1 -$xN [expr {$yDT5 - $VH}] v v
    ms::via1 $xN [expr {$yDT5 - $VH}] v v
    # Drain straps XM5-XMR1 and XM6-XMR2 under the row; sources down to the rail.
    set yDB [expr {min([lindex $dev(XM5,d) 1], [lindex $dev(XMR1,d) 1])}]
    set yDS [expr {$yDB - [ms::i 0.17] - $TW / 2}]
    set yV1 [expr {$yDS - $TW / 2 - $SP - $RH}]
    foreach {a b} {XM5 XMR1 XMR2 XM6} {
        set sa [lindex $dev($a,s) 1]
        set sb [lindex $dev($b,s) 0]
        foreach st [list $sa $sb] {
            lassign $st xc x1 x2 y1 y2
            ms::rect metal1 $x1 $y1 $x2 $yDS
        }
        ms::hwire metal1 $yDS [lindex $sa 1] [lindex $sb 2] $TW
        foreach st [list [lindex $dev($a,s) 0] [lindex $dev($b,s) 1]] {
            lassign $st xc x1 x2 y1 y2
            ms::rect metal1 $x1 $y1 $x2 $yV1
        }
    }
    set nwB_top [expr {max($yDT + $NWE, [lindex $dev(XM5,bb) 3], [lindex $dev(XMR1,bb) 3])}]
    ms::tap_rail n $yV1 -$xt $xt
    ms::hwire metal1 $yV1 -$xr $xr [expr {2 * $RH}]

    # ---- XMR3/XMR4 (X/Y resets), SAEI strap, VDDS rail ----
    set yD2T [expr {$yV1 - $TH - $TD}]
    ms::place XMR3 $c_rb -$cr3 [ms::oy $c_rb t $yD2T]
    ms::place XMR4 $c_rb $cr3 [ms::oy $c_rb t $yD2T]
    foreach {i k} {XMR3 1 XMR4 0} {
        lassign [lindex $dev($i,s) $k] xc x1 x2 y1 y2
        ms::rect metal1 $x1 $y2 $x2 $yV1
    }
    ms::via1 -$xX [expr {$yD2T - $VH}] v v
    ms::via1 $xX [expr {$yD2T - $VH}] v v
    ms::vwire metal2 -$xX [expr {$yD2T - $VH}] [expr {$yInB + $VH}] $W2
    ms::vwire metal2 $xX [expr {$yD2T - $VH}] [expr {$yInB + $VH}] $W2
    # SAEI strap on XMR3/XMR4's gate contacts; it also takes the sources
    # (inner stripes) of XMBP1/XMBP2, which are fed from SAEI.
    lassign $dev(XMR3,gb) x1 y1 x2 y2
    set xs [expr {max(-$x1, $g - $s(bp) + [ms::i 0.115])}]
    ms::rect metal1 -$xs $y1 $xs $y2
    set ySA2 [expr {$y2 - $TW / 2}]
    ms::via1 0 $ySA2 h v

    # ---- output inverters: XMBP1 [DN | SAEI], XMBN1 [DN | VSS] ----
    # 0.17 um under the strap's via pad, and XMBP's poly end 0.21 um from XMR3's gate contact poly
    set yD3T [expr {min($y2 - $TW - [ms::i 0.17], $y1 - [ms::i 0.40])}]
    ms::place XMBP1 $c_bp -$g [ms::oy $c_bp t $yD3T]
    ms::place XMBP2 $c_bp $g [ms::oy $c_bp t $yD3T]
    foreach {i k} {XMBP1 1 XMBP2 0} {
        lassign [lindex $dev($i,s) $k] xc x1 x2 y1 y2
        ms::rect metal1 $x1 $y2 $x2 $ySA2
    }
    set yD3B [lindex $dev(XMBP1,d) 1]
    set nwB_bot [expr {min($yD3B - $NWE, [lindex $dev(XMBP1,bb) 1])}]
    ms::via1 -$xDN [expr {$yD3B + $VH}] v v
    ms::via1 $xDN [expr {$yD3B + $VH}] v v
    set yGS [expr {[lindex $dev(XMBP1,gb) 1] - $SP - $TW / 2}]
    # XMBN1/XMBN2: below the gate stub and 0.34 um from n-well B.
    set gtn [ms::geom $c_bn gt]
    set dtn [lindex [ms::geom $c_bn d] 3]
    set yET [expr {min($yGS - $TW / 2 - $SP - ([lindex $gtn 3] - $dtn), $nwB_bot - [ms::i 0.34])}]
    ms::place XMBN1 $c_bn -$cbn [ms::oy $c_bn t $yET]
    ms::place XMBN2 $c_bn $cbn [ms::oy $c_bn t $yET]
    foreach {p n sg} {XMBP1 XMBN1 -1 XMBP2 XMBN2 1} {
        set xp [expr {([lindex $dev($p,gb) 0] + [lindex $dev($p,gb) 2]) / 2}]
        set xn [expr {([lindex $dev($n,gt) 0] + [lindex $dev($n,gt) 2]) / 2}]
        ms::vwire metal1 $xp [lindex $dev($p,gb) 1] $yGS $W1
        ms::vwire metal1 $xn $yGS [lindex $dev($n,gt) 3] $W1
        set xa [expr {min($sg * $xN, $xp, $xn) - $W1 / 2}]
        set xb [expr {max($sg * $xN, $xp, $xn) + $W1 / 2}]
        ms::hwire metal1 $yGS $xa $xb $TW
        ms::via1 [expr {$sg * $xN}] $yGS h v
        ms::vwire metal2 [expr {$sg * $xN}] $yGS [expr {$yCB + $VH}] $W2
    }
    set yEB [lindex $dev(XMBN1,d) 1]
    ms::via1 -$xDN [expr {$yET - $VH}] v v
    ms::via1 $xDN [expr {$yET - $VH}] v v
    set yVS2 [expr {$yEB - $TD - $TH}]
    foreach {i k} {XMBN1 1 XMBN2 0} {
        lassign [lindex $dev($i,s) $k] xc x1 x2 y1 y2
        ms::rect metal1 $x1 $y1 $x2 $yVS2
    }
    ms::tap_rail p $yVS2 -$xt $xt
    ms::hwire metal1 $yVS2 -$xr $xr [expr {2 * $RH}]
    set ybot [expr {$yVS2 - $TH - [ms::i 0.1]}]

    # ---- n-wells ----
    set xw [expr {max($xt + $NWE, $d1 + $h(sw) + $NWE, $c5 + $h(px) + $NWE, $cr3 + $h(rb) + $NWE, $g + $h(bp) + $NWE)}]
    ms::rect nwell -$xw 0 $xw $nwA_bot
    ms::rect nwell -$xw $nwB_top $xw $nwB_bot

    # ---- vertical met2 to the bottom edge ----
    ms::vwire metal2 0 $ybot $ySA0 $W2
    ms::vwire metal2 -$xDN $ybot [expr {$yD3B + $VH}] $W2
    ms::vwire metal2 $xDN $ybot [expr {$yD3B + $VH}] $W2
    ms::vwire metal2 -$xg $ybot $yL1 $W2
    ms::via1 -$xg $yL1 h v
    ms::vwire metal2 $xg $ybot $yL2 $W2
    ms::via1 $xg $yL2 h v
    ms::vwire metal2 -$xe $ybot $yL3 $W2
    foreach y [list $yL3 $yVS1 $yVS2] { ms::via1 -$xe $y h v }
    ms::vwire metal2 $xe $ybot $yVT $W2
    foreach y [list $yVT $yV1] { ms::via1 $xe $y h v }

    # ---- ports, in the subckt's order ----
    set pw [expr {$W2 / 2}]
    set pl [ms::i 0.3]
    ms::pin metal2 [expr {-$xbl - $pw}] [expr {-$pl}] [expr {-$xbl + $pw}] 0 BL 1
    ms::pin metal2 [expr {$xbl - $pw}] [expr {-$pl}] [expr {$xbl + $pw}] 0 BLB 2
    set i 3
    foreach {name x} [list SAEI 0 G_STR -$xg G_SWP $xg DN -$xDN DP $xDN VDDS $xe VSS -$xe] {
        ms::pin metal2 [expr {$x - $pw}] $ybot [expr {$x + $pw}] [expr {$ybot + $pl}] $name $i
        set pin($name) [list $x $ybot]
        incr i
    }
    set halfwidth [expr {max($xr, $xw, $xg + $VH)}]
    select clear
    puts [format "csamp_core: %.3f um wide x %.3f um high" \
              [expr {2 * $halfwidth / 200.0}] [expr {-$ybot / 200.0}]]
    foreach name {G_STR VSS DN SAEI DP VDDS G_SWP} {
        puts [format "csamp_core pin %-5s met2 x %7.3f um (bottom edge)" $name [expr {[lindex $pin($name) 0] / 200.0}]]
    }
}

# The sizing file may be set before sourcing (scratch runs); the default is the project's.
if {![info exists ::csamp_sizing]} { set ::csamp_sizing cells/csamp.sizing.json }
csamp_core::draw [ms::read_sizing $::csamp_sizing]
