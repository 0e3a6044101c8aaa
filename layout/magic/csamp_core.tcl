# csamp_core.tcl: draws cell csamp_core (swap switches, StrongARM latch, output
# inverters) of cells/csamp.spice; every W, L and model comes from
# cells/csamp.sizing.json (set ::csamp_sizing first to read another file).
# Sourced from the repo root by layout/magic/csamp.tcl; needs lib.tcl.
# Devices are the kit's gencells, one finger each (nf = 1, m = 1), drawn
# without gate contacts and with li-only source/drain stripes: this script
# draws the gate contacts where the wiring wants them, and the latch nets
# never leave li.
#
# Ports, in the subckt's order: BL BLB SAEI G_STR G_SWP DN DP VDDS VSS.
#
# Interface to csamp_logic, which csamp.tcl places below this cell, and to
# csamp_hys, which it places on the top edge.
# x = 0 is the core's axis of symmetry; y = 0 its top edge. A run prints
# the size and the pins and leaves them in
#   ::csamp_core::pin(NAME) = {x y}   bottom pins, internal units (5 nm)
#   ::csamp_core::tpin(NAME) = x      top pins G_STR, VSS, VDDS (met2 0.20 um
#                                     wide ending on the top edge: the G_STR,
#                                     VSS and VDDS corridors carried on up;
#                                     x = -4.41, -3.99, +3.99 um today)
#   ::csamp_core::ybot                the bottom edge (the cell's lowest shape)
#   ::csamp_core::xbl                 BL at x = -xbl, BLB at +xbl (met3, top edge)
#   ::csamp_core::halfwidth           the cell spans -halfwidth .. +halfwidth
# The seven bottom pins are met2 lines 0.20 um wide ending on the bottom
# edge, 0.84 um apart in csamp_logic's order, so that csamp_logic can put
# its top pins under them and the channel between the cells is straight:
#
#   | pin   | x (um) | net                                   |
#   |-------|--------|---------------------------------------|
#   | VSS   | -2.52  | strap to the VSS rail between rows I and N |
#   | G_STR | -1.68  | gate of XMS1/XMS2 (straight)          |
#   | DN    | -0.84  | NOT(OUTN)                             |
#   | SAEI  |  0     | latch clock (high: evaluate)          |
#   | DP    | +0.84  | NOT(OUTP)                             |
#   | G_SWP | +1.68  | gate of XMS3/XMS4 (swapped)           |
#   | VDDS  | +2.52  | the bottom VDDS rail                  |
#
# csamp.tcl routes a channel between the two cells where a logic pin is not
# under its core pin; it expects from csamp_logic.tcl:
# ::csamp_logic::outline {x1 y1 x2 y2} and ::csamp_logic::pin(NAME)
# {layer x1 y1 x2 y2} in nm; SAEI G_STR G_SWP DN DP as met2 at the logic's
# top edge; VDDS and VSS as met2 at the top edge or as full-width met1 rails;
# SAE SWT Q ERR on any metal.
#
# Floor plan, top to bottom (left half; the right half is its mirror image
# with BL<->BLB, INP->INN, X->Y, OUTN->OUTP, DN->DP, G_STR->G_SWP wiring):
#   BL (met3) down onto the switches; BLB's crossing (met2) and BL's (met3) over the rail
#   n-tap VDDS rail; G_STR li strap; switch gate contacts and the G_SWP li strap
#   row S (n-well):  XMS1 [BL | G_STR | INP]  XMS4 [INP | G_SWP | BLB]
#   INP li strap, beside XMTR
#   on the axis, in row S's n-well: XMTR [TAIL | SAEI | VDDS]; a met1 line at
#     its middle from its VDDS stripe to the VDDS corridor, and a twin to the
#     VSS corridor on the left
#   SAEI met1 line on the poly contact of the XMT-XMTR gate column (gates of
#     XMT, XMTR, XMR3, XMR4); TAIL li from XMTR down to XM1's TAIL stripe
#     (x = -0.6 um), a TAIL twin up from XM2's (x = +0.6 um)
#   row I: XMR3 [VDDS | SAEI | X] (n-well)  XM1 [X | INP | TAIL]  XMT [TAIL | SAEI | VSS] (centre)
#   X li line; p-tap VSS rail (its li broken where X crosses)
#   row N:          XMBN1 [DN | OUTN | VSS]                     XM3 [OUTN | OUTP | X]
#   gap: gate columns XM3-XM5 and XMBN1-XMBP1 (poly); OUTN and OUTP li lines
#   row P (n-well): XMBP1 [DN | OUTN | SAEI]  XMR1 [VDDS | SAEI | OUTN]  XM5 [OUTN | OUTP | VDDS]
#   SAEI met1 line (gate of XMR1, source of XMBP1); met1 DN, G_STR, VSS to their pins; n-tap VDDS rail
#   met2 up the side, outside in: G_STR (to its strap), VSS (to its rail), DN (from the inverter);
#     G_STR and VSS, and VDDS on the right, go on up to the top edge for csamp_hys
# Why: OUTN joins XM3, XM5, XMR1 and the gates of XM4, XM6, XMBN1, XMBP1
# within the gap between rows N and P, on li only: the drains of each side
# meet on a short vertical li, and each side's drain net runs on one li line
# (OUTN on y1, OUTP on y2) to the other side's gate column and to its own
# inverter's gate column, which carry poly contacts on those lines. X runs on
# one li line from XMR3 over XM1 to XM3. INP joins the adjacent drains of
# XMS1 and XMS4 over XM1's gate. The latch and its inverters sit next to
# csamp_logic, so DN, DP and SAEI (on the path from SAE to DN/DP) stay short;
# G_STR and G_SWP, which do not move while SAE rises, climb the sides to the
# switches, and the bitlines come straight down onto them. G_STR and G_SWP
# stay above row S, INP and INN below it; every G_STR and G_SWP shape near
# row S has a twin on the other side (unconnected where the net needs only
# one), so INP and INN see the same coupling to each. XMTR sits on the axis
# over XMT, so that TAIL and SAEI stay on the axis; TAIL leaves XMTR on the
# left only, and the TAIL twin on the right (its length beside XMTR chosen
# so) gives INN the coupling to TAIL that INP has: 0.148 fF each in the
# extraction of `signoff extract signoff/sacol.toml csamp` at the commit
# that added XMTR.

source [file join [file dirname [info script]] lib.tcl]

namespace eval csamp_core {
    variable pin
    variable tpin
    variable xbl
    variable ybot
    variable halfwidth
}

proc csamp_core::draw {sizing} {
    variable pin
    variable tpin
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

    # Rules (um -> internal units, 5 nm).
    set DG  [ms::i 0.35]   ;# diffusion to diffusion in one row (0.27 rule)
    set NS  [ms::i 0.34]   ;# ndiff to n-well
    set NW  [ms::i 0.18]   ;# n-well around pdiff and n-tap
    set LP  [ms::i 0.34]   ;# li pitch (0.17 wide, 0.17 apart)
    set LC  [ms::i 0.255]  ;# li centre line to the edge of other li
    set PD  [ms::i 0.32]   ;# diffusion edge to a poly contact's centre (licon 0.235 from diffusion)
    set TH  [ms::i 0.205]  ;# half of a tap strip
    set TD  [ms::i 0.27]   ;# tap to diffusion
    set RH  [ms::i 0.17]   ;# half of a rail's met1
    set W2  [ms::i 0.20]   ;# met2 wire width
    set W3  [ms::i 0.30]   ;# met3 wire width
    set M1  [ms::i 0.23]   ;# met1 line width (an mcon's pad)
    set T1  [ms::i 0.42]   ;# met1 / met2 track pitch
    set XC  [ms::i 0.32]   ;# latch gate contacts at +-XC (npc 0.27 apart)
    set PP  [ms::i 0.84]   ;# bottom pin pitch

    # Device cells (no gate contacts, li stripes).
    foreach {k group} {sw sw in in t tail nx nx px px rt rst tr trst bp obuf_p bn obuf_n} {
        set c($k) [ms::device $group $sizing]
    }
    load csamp_core
    # Stripe offset s, half diffusion width h, diffusion height w, li beyond
    # the diffusion at the stripe ends e.
    foreach k [array names c] {
        lassign [ms::geom $c($k) d] dx1 dy1 dx2 dy2
        set s($k) [lindex [ms::geom $c($k) s] end 0]
        set h($k) [expr {($dx2 - $dx1) / 2}]
        set w($k) [expr {$dy2 - $dy1}]
        set e($k) [expr {[lindex [ms::geom $c($k) s] end 4] - $dy2}]
    }

    # ---- x plan (magnitudes; the left half is at -x) ----
    # Latch: XM3/XM5 at a3, their drains outside; the cross contacts at XC
    # must clear the drain li of the other side.
    set a3 [expr {max($DG / 2 + $h(nx), $DG / 2 + $h(px), $XC + [ms::i 0.42] - min($s(nx), $s(px)))}]
    set ar1 [expr {$a3 + $h(px) + $DG + $h(rt)}]       ;# XMR1, drain (inside) next to XM5's
    set abp [expr {max($ar1 + $h(rt) + $DG + $h(bp), $a3 + $h(nx) + $DG + $h(bn))}]
    set sdn [expr {min($s(bn), $s(bp))}]
    set ai  [expr {min($abp, $abp + $sdn - [ms::i 0.42])}]   ;# inverter gate contact, inside the DN li
    set jr  [expr {max(0, [ms::i 0.42] - $s(rt))}]            ;# reset gate contacts move inside, off the VDDS li
    # Row I: XMT at the centre, XM1 beside it, XMR3 in an n-well outside.
    set a1  [expr {$h(t) + $DG + $h(in)}]
    # Row S: XMS4's inner (BLB) stripe 0.42 um from the axis at least (the
    # met3 landings of BLB and BL there 0.3 um apart), the pair centred over
    # XM1 where it fits.
    set as4 [expr {max($a1 - $DG / 2 - $h(sw), $h(sw) + $DG / 2, [ms::i 0.42] + $s(sw))}]
    set as1 [expr {$as4 + 2 * $h(sw) + $DG}]
    set xgs [expr {$as1}]                                ;# G_STR strap ends
    # XMR3's VDDS li rises past row S: a li pitch outside its outermost stripe.
    set ar3 [expr {max($a1 + $h(in) + $NS + $NW + $h(rt), $as1 + $s(sw) + $LP - $s(rt))}]
    # Corridors (met2) outside the rows: DN/DP from the inverters down;
    # VSS (left) / VDDS (right) one track out; G_STR (left) / G_SWP (right)
    # outermost, clear of the bitline stacks of row S.
    set xe [expr {max($abp + $h(bp) + $NW, $ar1 + $h(rt) + $NW, $a3 + $h(px) + $NW, \
                      $ar3 + $h(rt) + $NW, $as1 + $h(sw) + $NW)}]
    set aDN [expr {$abp + $s(bn)}]
    set aVS [expr {max($aDN + $T1, $as1 + $s(sw) + [ms::i 0.40])}]
    set aG  [expr {$aVS + $T1}]
    set halfwidth [expr {max($xe, $aG + [ms::i 0.25])}]
    set hw $halfwidth
    set xbl [expr {$as1 + $s(sw)}]                       ;# BL, BLB over the outer switches' stripes

    # ---- y plan, bottom up from 0 (shifted to a top edge at 0 below) ----
    set yVB [expr {$TH + $NW}]                           ;# bottom VDDS rail
    set yT1 [expr {$yVB + [ms::i 0.44]}]                 ;# VSS met1
    set yT2 [expr {$yT1 + $T1}]                          ;# G_STR / G_SWP met1
    set yT3 [expr {$yT2 + $T1}]                          ;# DN / DP met1
    set yS  [expr {$yT3 + $T1}]                          ;# SAEI met1 under row P
    # Row P: tops aligned (facing the latch gap); XMR1's gate on the SAEI line or above it.
    set yPt [expr {$yS + $PD + max($w(px), $w(rt), $w(bp))}]
    set y2  [expr {$yPt + max($e(px) + $LC, $PD)}]       ;# OUTP line
    set y1  [expr {$y2 + $LP}]                           ;# OUTN line
    set yNb [expr {$y1 + max($LC + $e(nx), [ms::i 0.275])}]  ;# row N bottoms (licon 0.19 from ndiff)
    set yNt [expr {$yNb + max($w(nx), $w(bn))}]
    set yR  [expr {$yNt + $TH + $TD}]                    ;# VSS rail
    set yX  [expr {$yR + $LP}]                           ;# X line
    # Row I: bottoms aligned over the X line, XMR3's n-well 0.34 um from the p-tap.
    set yIb [expr {max($yX + $LC + $e(in), $yR + $TH + $NS + $NW)}]
    # TAIL met1 strap high in the stripes; XMT's VSS mcon under it.
    set yT  [expr {$yIb + min($w(in), $w(t)) - [ms::i 0.145]}]
    set yv  [expr {min($yIb + [ms::i 0.145], $yT - [ms::i 0.40])}]
    if {$yv - 17 - $LC < $yX && $a3 - $s(nx) - $s(t) < $LP} {
        set d [expr {$yX - ($yv - 17 - $LC)}]
        set yIb [expr {$yIb + $d}]
        set yT  [expr {$yT + $d}]
        set yv  [expr {$yv + $d}]
    }
    set yIt [expr {$yIb + max($w(in), $w(t), $w(rt))}]
    # SAEI line on the poly contact between XMT and XMTR: the contact's li
    # 0.17 um from XMT's stripes below (0.275 = stripe end 0.02 + 0.17 + half
    # the li 0.085, also licon 0.19 from ndiff) and 0.32 um from XMTR's pdiff.
    set yS2 [expr {$yIt + [ms::i 0.275]}]                ;# SAEI line over row I's gates
    # XMTR's own n-well (the gencell's) 0.34 um from XMT's ndiff
    set wb [expr {[lindex [ms::geom $c(tr) d] 1] - [lindex [ms::geom $c(tr) w] 1]}]
    set yTb [expr {max($yS2 + $PD, $yIt + $NS + max($NW, $wb))}]   ;# XMTR bottom
    set yTt [expr {$yTb + $w(tr)}]
    set ySb [expr {$yTt + $DG}]                          ;# row S bottoms (one n-well with XMTR)
    set yP1 [expr {$ySb - $LC - $e(sw)}]                 ;# INP strap, beside XMTR
    set ySt [expr {$ySb + $w(sw)}]
    set yPS [expr {$ySt + $PD}]                          ;# switch gate contacts, G_SWP strap
    set yG2 [expr {$yPS + $T1}]                          ;# G_STR strap
    set yVT [expr {$yG2 + [ms::i 0.45]}]                 ;# top VDDS rail
    set yb  $yVT                                         ;# BLB met2, over the rail (shielded from G)
    set ya  [expr {$yb + [ms::i 0.62]}]                  ;# BL met3, 0.3 um over BLB's via2
    set ytop [expr {max($yVT + $TH + $NW, $ya + $W3 / 2 + [ms::i 0.05])}]
    foreach v {yVB yT1 yT2 yT3 yS yPt y2 y1 yNb yNt yR yX yIb yT yv yIt yS2 yTb yTt yP1 ySb ySt yPS yG2 yb ya yVT} {
        set $v [expr {[set $v] - $ytop}]
    }
    set ybot [expr {-$ytop}]

    # ---- devices ----
    # Keys: L/R side; Magic instances carry the schematic's names.
    foreach sg {-1 1} L {L R} \
            bp {XMBP1 XMBP2} r {XMR1 XMR2} p {XM5 XM6} bn {XMBN1 XMBN2} \
            n {XM3 XM4} i {XM1 XM2} x {XMR3 XMR4} so {XMS1 XMS2} si {XMS4 XMS3} {
        ms::place XMBP$L $c(bp) [expr {$sg * $abp}] [ms::oy $c(bp) t $yPt] $bp
        ms::place XMR$L  $c(rt) [expr {$sg * $ar1}] [ms::oy $c(rt) t $yPt] $r
        ms::place XMP$L  $c(px) [expr {$sg * $a3}]  [ms::oy $c(px) t $yPt] $p
        ms::place XMBN$L $c(bn) [expr {$sg * $abp}] [ms::oy $c(bn) b $yNb] $bn
        ms::place XMN$L  $c(nx) [expr {$sg * $a3}]  [ms::oy $c(nx) b $yNb] $n
        ms::place XMI$L  $c(in) [expr {$sg * $a1}]  [ms::oy $c(in) b $yIb] $i
        ms::place XMX$L  $c(rt) [expr {$sg * $ar3}] [ms::oy $c(rt) b $yIb] $x
        ms::place XMSO$L $c(sw) [expr {$sg * $as1}] [ms::oy $c(sw) b $ySb] $so
        ms::place XMSI$L $c(sw) [expr {$sg * $as4}] [ms::oy $c(sw) b $ySb] $si
    }
    ms::place XMT $c(t) 0 [ms::oy $c(t) b $yIb]
    ms::place XMTR $c(tr) 0 [ms::oy $c(tr) b $yTb]

    # ---- latch gap (row N above, row P below): OUTN (left) on y1, OUTP (right) on y2 ----
    foreach sg {-1 1} L {L R} {
        set yo [expr {$sg < 0 ? $y1 : $y2}]              ;# this side's drain line
        set yx [expr {$sg < 0 ? $y2 : $y1}]              ;# the other line
        set k [expr {$sg < 0 ? 0 : 1}]                   ;# index of the outer stripe
        set ki [expr {1 - $k}]
        # drains: XM3/XM4, XM5/XM6 (outer stripes), XMR1/XMR2 (inner stripe) to the line
        ms::stub [lindex $dev(XMN$L,s) $k] $yo
        ms::stub [lindex $dev(XMP$L,s) $k] $yo
        ms::stub [lindex $dev(XMR$L,s) $ki] $yo
        # the line: from this side's inverter contact to the other side's latch contact
        ms::lih $yo [expr {$sg * $ai}] [expr {-$sg * $XC}]
        # gate columns: latch (contact on the other line), inverter (on this line)
        ms::column XMN$L XMP$L [expr {$sg * $XC}] $yx
        ms::column XMBN$L XMBP$L [expr {$sg * $ai}] $yo
        # DN / DP: the inverter drains (outer stripes) joined on the other line
        set xdn [lindex $dev(XMBN$L,s) $k 0]
        set xdp [lindex $dev(XMBP$L,s) $k 0]
        ms::stub [lindex $dev(XMBN$L,s) $k] $yx
        ms::stub [lindex $dev(XMBP$L,s) $k] $yx
        ms::lih $yx $xdn [expr {$sg * $aDN}]
        ms::lih $yx $xdp $xdn
        ms::mcon [expr {$sg * $aDN}] $yx v
        ms::via1 [expr {$sg * $aDN}] $yx v v
        set ydl($L) $yx
    }

    # ---- under row P: SAEI line, VDDS down to the bottom rail ----
    ms::hwire metal1 $yS [expr {-($abp - $s(bp))}] [expr {$abp - $s(bp)}] $M1
    foreach sg {-1 1} L {L R} {
        set k [expr {$sg < 0 ? 0 : 1}]
        set ki [expr {1 - $k}]
        # XMBP1 source (inner stripe) down to the line
        set xs [lindex $dev(XMBP$L,s) $ki 0]
        ms::stub [lindex $dev(XMBP$L,s) $ki] $yS
        ms::mcon $xs $yS h
        # XMR1 gate under it, moved inside, on the line
        set xg [expr {$sg * ($ar1 - $jr)}]
        set yg [expr {[lindex $dev(XMR$L,d) 1] - $PD}]
        ms::gate XMR$L b $xg $yg
        ms::liv $xg $yg $yS
        ms::mcon $xg $yS h
        # VDDS: XMR1 outer stripe, XM5 inner stripe down to the rail
        ms::stub [lindex $dev(XMR$L,s) $k] $yVB
        ms::stub [lindex $dev(XMP$L,s) $ki] $yVB
    }
    set xw [expr {max($abp + $h(bp), $ar1 + $h(rt), $a3 + $h(px)) + $NW}]
    set ytw [expr {$yPt + $NW}]
    foreach i {XMBPL XMRL XMPL} { set ytw [expr {max($ytw, [lindex $dev($i,bb) 3])}] }
    ms::rect nwell [expr {-max($xw, $hw)}] $ybot [expr {max($xw, $hw)}] $ytw

    # ---- VSS rail between rows N and I; X line ----
    set gaps {}
    foreach sg {-1 1} L {L R} {
        set ki [expr {$sg < 0 ? 1 : 0}]
        set xx [lindex $dev(XMN$L,s) $ki 0]
        lappend gaps [list [expr {$xx - $LC}] [expr {$xx + $LC}]]
    }
    ms::tap_rail p $yR [expr {-$hw + [ms::i 0.1]}] [expr {$hw - [ms::i 0.1]}] $gaps
    ms::hwire metal1 $yR -$hw $hw [expr {2 * $RH}]
    foreach sg {-1 1} L {L R} {
        set k [expr {$sg < 0 ? 0 : 1}]
        set ki [expr {1 - $k}]
        # XMBN1 source (inner stripe) up to the rail
        ms::stub [lindex $dev(XMBN$L,s) $ki] $yR
        # X: XM3's inner stripe, XM1's outer, XMR3's inner, on one line
        set x3 [lindex $dev(XMN$L,s) $ki 0]
        set xr [lindex $dev(XMX$L,s) $ki 0]
        ms::stub [lindex $dev(XMN$L,s) $ki] $yX
        ms::stub [lindex $dev(XMI$L,s) $k] $yX
        ms::stub [lindex $dev(XMX$L,s) $ki] $yX
        ms::lih $yX $xr $x3
    }

    # ---- row I: TAIL strap, XMT's VSS, gate contacts ----
    set xt1 [lindex $dev(XMIL,s) 1 0]
    set xt2 [lindex $dev(XMIR,s) 0 0]
    ms::hwire metal1 $yT $xt1 $xt2 $M1
    foreach x [list $xt1 $xt2 [lindex $dev(XMT,s) 0 0]] { ms::mcon $x $yT h }
    # XMT: VSS (right stripe) down to the rail on met1; the same met1 under
    # the TAIL stripe keeps X's surroundings those of Y.
    foreach k {0 1} {
        set xs [lindex $dev(XMT,s) $k 0]
        ms::vwire metal1 $xs $yR [expr {$yv + [ms::i 0.145]}] $M1
    }
    set xs [lindex $dev(XMT,s) 1 0]
    ms::stub [lindex $dev(XMT,s) 1] $yv
    ms::mcon $xs $yv v
    # gates over row I: XMT and XMTR (SAEI) on one poly column with its
    # contact on the SAEI line, XMR3/XMR4 up to that line, XM1/XM2 (INP/INN)
    # up to their straps
    ms::column XMT XMTR 0 $yS2
    ms::mcon 0 $yS2 h
    ms::hwire metal1 $yS2 [expr {-($ar3 - $jr)}] [expr {$ar3 - $jr}] $M1
    foreach sg {-1 1} L {L R} {
        set k [expr {$sg < 0 ? 0 : 1}]
        set yg [expr {[lindex $dev(XMI$L,d) 3] + $PD}]
        ms::gate XMI$L t [expr {$sg * $a1}] $yg
        ms::liv [expr {$sg * $a1}] $yg $yP1
        set xg [expr {$sg * ($ar3 - $jr)}]
        set yg [expr {[lindex $dev(XMX$L,d) 3] + $PD}]
        ms::gate XMX$L t $xg $yg
        ms::liv $xg $yg $yS2
        ms::mcon $xg $yS2 h
        # XMR3 source (outer stripe) up to the top VDDS rail
        ms::stub [lindex $dev(XMX$L,s) $k] $yVT
    }

    # ---- XMTR [TAIL | SAEI | VDDS] over XMT ----
    # TAIL: li from XMTR's left stripe down at x = -0.6 um (outside the SAEI
    # contact's li) into the top of XM1's TAIL stripe; its twin at +0.6 um
    # rises from XM2's TAIL stripe to just under XMTR, so that INP and INN
    # each have TAIL beside their gate's li.
    lassign [lindex $dev(XMTR,s) 0] xtr - - ytr1 -
    set xj [ms::i 0.60]
    foreach sg {-1 1} L {L R} {
        lassign [lindex $dev(XMI$L,s) [expr {$sg < 0 ? 1 : 0}]] xi - - - yi2
        set x [expr {$sg * $xj}]
        set ye [expr {$sg < 0 ? $ytr1 + 34 : $ytr1 - 34 - 4}]
        ms::rect locali [expr {$x - 17}] [expr {$yi2 - 34}] [expr {$x + 17}] $ye
        ms::rect locali [expr {min($x, $xi) - 17}] [expr {$yi2 - 34}] [expr {max($x, $xi) + 17}] $yi2
    }
    ms::rect locali [expr {-$xj - 17}] $ytr1 [expr {$xtr + 17}] [expr {$ytr1 + 34}]
    # the twin goes on up beside XMTR's VDDS stripe (li 0.17 um from it) for
    # 0.6 um: the length at which INP's and INN's couplings to TAIL match
    set xw [expr {[lindex $dev(XMTR,s) 1 0] + [ms::i 0.34]}]
    set yw [expr {$ytr1 + [ms::i 0.60]}]
    ms::rect locali [expr {$xj - 17}] [expr {$ytr1 - 72}] [expr {$xw + 17}] [expr {$ytr1 - 38}]
    ms::rect locali [expr {$xw - 17}] [expr {$ytr1 - 72}] [expr {$xw + 17}] $yw
    # VDDS: met1 from the right stripe to the VDDS corridor; its twin (VSS, on
    # the VSS corridor) crosses INP's gate li as this line crosses INN's.
    set ym [expr {($yTb + $yTt) / 2}]
    set xv [lindex $dev(XMTR,s) 1 0]
    ms::mcon $xv $ym h
    ms::hwire metal1 $ym [expr {$xv - [ms::i 0.145]}] [expr {$aVS + [ms::i 0.16]}] $M1
    ms::via1 $aVS $ym h v
    ms::hwire metal1 $ym [expr {-$aVS - [ms::i 0.16]}] [expr {-$xv + [ms::i 0.145]}] $M1
    ms::via1 -$aVS $ym h v
    # its n-well joins row S's
    ms::rect nwell [expr {-$h(tr) - $NW}] [expr {$yTb - $NW}] [expr {$h(tr) + $NW}] $ySb

    # ---- row S: INP strap, bitline stacks, gate straps ----
    set yland [expr {($ySt + $ySb) / 2}]
    foreach sg {-1 1} L {L R} {
        set k [expr {$sg < 0 ? 0 : 1}]
        set ki [expr {1 - $k}]
        # INP: XMS1's inner stripe and XMS4's outer stripe, down to XM1's gate
        set xa [lindex $dev(XMSO$L,s) $ki 0]
        set xb [lindex $dev(XMSI$L,s) $k 0]
        ms::stub [lindex $dev(XMSO$L,s) $ki] $yP1
        ms::stub [lindex $dev(XMSI$L,s) $k] $yP1
        ms::lih $yP1 [expr {min($xa, $xb, $sg * $a1)}] [expr {max($xa, $xb, $sg * $a1)}]
        # bitline stripes: outer of XMS1 / XMS2, inner of XMS4 / XMS3
        set xbo($L) [lindex $dev(XMSO$L,s) $k 0]
        set xbi($L) [lindex $dev(XMSI$L,s) $ki 0]
        # gate contacts over the switches
        ms::gate XMSO$L t [expr {$sg * $as1}] $yPS
        ms::gate XMSI$L t [expr {$sg * $as4}] $yPS
        ms::liv [expr {$sg * $as1}] $yPS $yG2
        # G_SWP from XMS3's contact out to the right corridor, G_STR from its
        # strap's left end to the left corridor; each mirrored by an unconnected
        # twin, so that INP and INN see the same G_STR and G_SWP shapes.
        ms::mcon [expr {$sg * $as4}] $yPS h
        ms::hwire metal1 $yPS [expr {$sg * $as4}] [expr {$sg * $aG}] $M1
        ms::mcon [expr {$sg * $xgs}] $yG2 h
        ms::hwire metal1 $yG2 [expr {$sg * $xgs}] [expr {$sg * $aG}] $M1
    }
    ms::lih $yPS -$as4 $as4
    ms::lih $yG2 -$xgs $xgs
    # n-well: the top rail and row S across the full width (no nfet there),
    # down under the switches' own wells; XMR3/XMR4's wells from it.
    set ybw [expr {$ySb - $NW}]
    foreach i {XMSOL XMSIL} { set ybw [expr {min($ybw, [lindex $dev($i,bb) 1])}] }
    ms::rect nwell -$hw $ybw $hw 0
    foreach sg {-1 1} L {L R} {
        set xo [expr {$sg * ($ar3 + $h(rt) + $NW)}]
        set xi [expr {$sg * ($ar3 - $h(rt) - $NW)}]
        lassign $dev(XMX$L,bb) - by1 - -
        ms::rect nwell $xo [expr {min($yIb - $NW, $by1)}] $xi 0
    }
    ms::tap_rail n $yVT [expr {-$hw + [ms::i 0.2]}] [expr {$hw - [ms::i 0.2]}]
    ms::hwire metal1 $yVT -$hw $hw [expr {2 * $RH}]

    # ---- bitlines from the top edge, both landing on met3 stacks: BL across
    #      to XMS3 on met3, BLB across to XMS4 on met2 under it ----
    ms::vwire metal3 -$xbl 0 $yland $W3
    ms::hwire metal3 $ya [expr {-$xbl - $W3 / 2}] [expr {$xbi(R) + $W3 / 2}] $W3
    ms::vwire metal3 $xbi(R) $ya $yland $W3
    ms::stack $xbo(L) $yland
    ms::stack $xbi(R) $yland
    ms::vwire metal3 $xbl 0 $yland $W3
    ms::stack $xbo(R) $yland
    ms::via2 $xbl $yb
    ms::hwire metal2 $yb $xbi(L) $xbl $W2
    ms::via2 $xbi(L) $yb
    ms::vwire metal3 $xbi(L) $yb $yland $W3
    ms::stack $xbi(L) $yland

    # ---- bottom: rails, met1 tracks, pins, corridors ----
    ms::tap_rail n $yVB [expr {-$hw + [ms::i 0.2]}] [expr {$hw - [ms::i 0.2]}]
    ms::hwire metal1 $yVB -$hw $hw [expr {2 * $RH}]
    set px(VSS) [expr {-3 * $PP}]
    set px(G_STR) [expr {-2 * $PP}]
    set px(DN) [expr {-$PP}]
    set px(SAEI) 0
    set px(DP) $PP
    set px(G_SWP) [expr {2 * $PP}]
    set px(VDDS) [expr {3 * $PP}]
    # SAEI up the axis to the row P line and the row I line
    ms::vwire metal2 0 $ybot $yS2 $W2
    ms::via1 0 $yS h h
    ms::via1 0 $yS2 h h
    # pin, met1 track, corridor: DN/DP up to the inverters, VSS up to its
    # rail, G_STR/G_SWP up to the switches' straps
    foreach {n yt xc ye} [list DN $yT3 -$aDN $ydl(L) DP $yT3 $aDN $ydl(R) \
                              VSS $yT1 -$aVS $yR \
                              G_STR $yT2 -$aG $yG2 G_SWP $yT2 $aG $yPS] {
        ms::vwire metal2 $px($n) $ybot $yt $W2
        ms::via1 $px($n) $yt h v
        ms::hwire metal1 $yt $xc $px($n) $M1
        ms::via1 $xc $yt h v
        ms::vwire metal2 $xc $yt $ye $W2
        ms::via1 $xc $ye h v
    }
    # VSS's corridor goes on up past its rail, ending at the top rail's
    # height: G_STR's corridor then has a supply beside it all the way, as
    # G_SWP's has VDDS (INP and INN then see the same G_STR coupling).
    ms::vwire metal2 -$aVS $yR $yVT $W2
    # VDDS: pin onto the bottom rail; right corridor from the bottom rail to the top one
    ms::vwire metal2 $px(VDDS) $ybot $yVB $W2
    ms::via1 $px(VDDS) $yVB h v
    ms::vwire metal2 $aVS $yVB $yVT $W2
    ms::via1 $aVS $yVB h v
    ms::via1 $aVS $yVT h v
    # Top pins for csamp_hys above: G_STR, VSS and VDDS corridors on up to the top edge.
    set tpin(G_STR) -$aG
    set tpin(VSS) -$aVS
    set tpin(VDDS) $aVS
    ms::vwire metal2 -$aG $yG2 0 $W2
    ms::vwire metal2 -$aVS $yVT 0 $W2
    ms::vwire metal2 $aVS $yVT 0 $W2

    # ---- ports, in the subckt's order ----
    set pw [expr {$W2 / 2}]
    set pl [ms::i 0.3]
    ms::pin metal3 [expr {-$xbl - $W3 / 2}] [expr {-$pl}] [expr {-$xbl + $W3 / 2}] 0 BL 1
    ms::pin metal3 [expr {$xbl - $W3 / 2}] [expr {-$pl}] [expr {$xbl + $W3 / 2}] 0 BLB 2
    set i 3
    foreach name {SAEI G_STR G_SWP DN DP VDDS VSS} {
        set x $px($name)
        ms::pin metal2 [expr {$x - $pw}] $ybot [expr {$x + $pw}] [expr {$ybot + $pl}] $name $i
        set pin($name) [list $x $ybot]
        incr i
    }
    select clear
    puts [format "csamp_core: %.3f um wide x %.3f um high" \
              [expr {2 * $halfwidth / 200.0}] [expr {-$ybot / 200.0}]]
    foreach name {VSS G_STR DN SAEI DP G_SWP VDDS} {
        puts [format "csamp_core pin %-5s met2 x %7.3f um (bottom edge)" $name [expr {[lindex $pin($name) 0] / 200.0}]]
    }
    foreach name {G_STR VSS VDDS} {
        puts [format "csamp_core pin %-5s met2 x %7.3f um (top edge)" $name [expr {$tpin($name) / 200.0}]]
    }
}

# The sizing file may be set before sourcing (scratch runs); the default is the project's.
if {![info exists ::csamp_sizing]} { set ::csamp_sizing cells/csamp.sizing.json }
csamp_core::draw [ms::read_sizing $::csamp_sizing]
