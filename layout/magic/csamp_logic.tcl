# csamp_logic: the logic of the column sense amplifier, subcircuit csamp_logic of cells/csamp.spice.
#
# Sourced from the repository root by layout/magic/csamp.tcl (or a check driver) in
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# It draws cell csamp_logic in memory and leaves it as the edit cell; the caller saves or writes
# GDS.
# Every W, L, nf and model comes from cells/csamp.sizing.json by device group, as
# mesial_strobe/netlist.py assigns them (set ::csamp_logic::sizing_file first to read another file);
# the drawn devices are checked against .subckt csamp_logic of cells/csamp.spice before drawing.
#
# Floor plan, for the wiring of the SAE-to-output path (rows, top to bottom; see rows):
#   row 0  SA2 under the core's SAEI pin, its pfet fingers (clk_p nf) on one met1 strap (SAEI) and one
#          poly comb (SAEB); on the nfet side under those fingers the S1/S2 write stacks of the
#          four capture latches, whose S1 gates are DN and DP; DNI and DPI at the two ends. All of
#          DN's and DP's loads are in this row, under their pins.
#   row 1  EI0, EI1 and SA3 (pfets sourced from SAEI), SA1, the EN0 and EN1 NANDs: SAEB, SAEW,
#          EN0B and EN1B stay between rows 0 and 1.
#   row 2  the rest of the four latches: cross-coupled inverters and the R1/R2 stacks.
#   row 3  SW1, SW2 and the break-before-make NANDs BM1 (G_STR), BM2 (G_SWP); row 3 is full at
#          the present sizes and hands BM2 on to row 4.
#   row 4  the ERR gates (NAND2 OK1, OK0 and EB), Q1B and the Q, ERR and D1 output stages, with
#          their pins at the bottom edge.
#
# Style: rows of CMOS gates. A row has its pfets along one rail and its nfets along the other; a
# pfet and an nfet in one column share one poly unless their gates differ. Between them lies a
# channel: diffusion contacts (li) and gates (poly) run into it, met1 tracks run across it, filled
# from the side that most of their stubs come from. Rows alternate in orientation and share rails
# (VDDS, VSS: full-width met1 over a tap strip); each device's diffusion lies along the channel.
# Where several contacts of one net lie on one side (a many-fingered drain) a met1 strap over the
# diffusion joins them, and where several fingers share a gate a poly comb on the rail side does;
# a contact column whose li stays out of the channel lets its gates close up. Nets between rows
# and to the pins are vertical met2 trunks; a trunk lands on a contact where it can, and trunks in
# different rows share an x. SAE and SWT are full-width met3 lines over a rail.
#
# Interface (csamp.tcl reads ::csamp_logic::pin(NAME) = {layer x1 y1 x2 y2} and
# ::csamp_logic::outline, nm): SAEI G_STR G_SWP DN DP VSS are met2 stubs 0.26 wide at the top
# edge, each under csamp_core's pin of that net when csamp_core.tcl has run first (else 0.8 um
# apart about the middle, in the same order); VDDS is the top rail itself (met1, full width); SAE
# and SWT met3 lines across the cell; Q, ERR and D1 (for csamp_hys) met2 stubs at the bottom edge.
# The nwell runs 0.19 um past both sides, as the kit's standard cells draw it, for abutted columns.
# A run prints the size, pins, rails, rows and trunks (with ::csamp_logic::verbose set, also each
# row's tracks and each net's wire lengths by layer). As `make gds` ran it with the sizes of
# issue 15 (the figures move with the sizes):
#
#   cell 10.000 um wide x 46.820 um high, 6 rows, 32 met2 trunks
#   | pin   | layer | where                          | centre x | centre y |
#   |-------|-------|--------------------------------|----------|----------|
#   | VSS   | met2  | stub 0.26 wide, top edge       |  2.480   |          |
#   | G_STR | met2  | stub 0.26 wide, top edge       |  3.320   |          |
#   | DN    | met2  | stub 0.26 wide, top edge       |  4.160   |          |
#   | SAEI  | met2  | stub 0.26 wide, top edge       |  5.000   |          |
#   | DP    | met2  | stub 0.26 wide, top edge       |  5.840   |          |
#   | G_SWP | met2  | stub 0.26 wide, top edge       |  6.680   |          |
#   | VDDS  | met1  | top rail 0.48 high, full width |          | 46.420   |
#   | Q     | met2  | stub 0.26 wide, bottom edge    |  4.720   |          |
#   | D1    | met2  | stub 0.26 wide, bottom edge    |  5.830   |          |
#   | ERR   | met2  | stub 0.26 wide, bottom edge    |  7.815   |          |
#   | SAE   | met3  | line 0.40 high, full width     |          | 30.420   |
#   | SWT   | met3  | line 0.40 high, full width     |          | 12.760   |

package require json

namespace eval ::csamp_logic {
    if {![info exists sizing_file]} {
        variable sizing_file [file join cells csamp.sizing.json]
    }
    # Read only to check the drawn devices and to take the port order of .subckt csamp_logic.
    if {![info exists netlist_file]} {
        variable netlist_file [file join cells csamp.spice]
    }
    variable ports {}
    variable top_pins {SAEI G_STR G_SWP DN DP VDDS VSS}
    # Left to right at the top edge when csamp_core.tcl has not run; else the order of the core's
    # pins. The net of the top rail has that rail for its pin, and no stub.
    variable top_order {VSS G_STR DN SAEI DP G_SWP VDDS}
    variable bottom_pins {Q ERR D1}
    variable side_pins {SAE SWT}
    # 0: row 0 has its pfets and a VDDS rail along the top edge; 1: its nfets and a VSS rail (pup)
    variable vss_top 0
    # Trunks are placed in this order (after the pins), each as near its connectors as the
    # ones before allow: the nets of the SAE-to-capture path first.
    variable critical {SAEB SAEW EN0 EN1 EN0B EN1B DNB DPB A1 B1 A2 B2 SWTB SWTI G_STR G_SWP}

    # Dimensions in nm; the sky130 rules that set them are named below.
    variable R
    array set R {
        hp_chan    360
        hp_li      340
        licon_gate 140
        pad_w      270
        poly_gap   210
        split      520
        hp_strap   240
        bar_w      150
        poly_diff  75
        con        85
        diff_x     125
        diff_y     60
        li_y       80
        endcap     130
        rail_diff  500
        tap_h      205
        tap_end    200
        rail_m1    240
        rail_li    125
        trk_pitch  400
        trk_h      130
        trk_end    160
        trk_gap    140
        strap_h    130
        strap_end  145
        pd_trk     365
        nd_trk     365
        well_gap   520
        well_enc   180
        well_side  190
        pad_x      135
        pad_y      165
        lipad_y    175
        via1       130
        via2       140
        trunk_pitch 400
        via2_pitch 420
        trunk_w    130
        trunk_end  160
        trunk_side 200
        land_win   600
        land_gain  0.3
        via_ext    30
        trunk_step 10
        m3_h       200
        m3_pitch   800
        margin     300
        max_width  10000
        edge       400
    }
    # hp_li: centre of a contact column whose li runs into the channel to centre of a gate: li
    #   0.17 + li spacing 0.17 (li.3) against the gate's pad; hp_chan where the pad is on the
    #   contact's net and their mcons can meet on one track: li 0.17 + mcon spacing 0.19 (mcon.2).
    # licon_gate: elsewhere a contact column sits L/2 + 0.14 from a gate (licon.11, 0.055 + 0.085).
    # pad_w, poly_gap: gate pads 0.27 wide (licon 0.17 + 2 x 0.05) 0.21 apart (poly.2), so two gates
    #   with only a rail, strapped or uncontacted column between them are 0.48 apart.
    # poly_diff: a gate's poly to a diffusion it does not cross (poly.4); bar_w: a comb's bar.
    # split: contact column to contact column across a break in the diffusion: 2 x 0.125 + 0.27
    #   (diff/tap.3).
    # diff_x, diff_y: diffusion around a licon, 0.04 and 0.06 (licon.5a, 5c).
    # li_y: li beyond a licon, 0.08 in one direction (li.5).   endcap: poly past diffusion (poly.8).
    # rail_diff: rail centre to diffusion; the tap strip is +-0.205, diffusion spacing 0.27 (diff/tap.3).
    # trk_*: met1 tracks 0.26 wide at 0.40 pitch (via1 0.26 with met1 0.03 beyond, met1.2 0.14).
    # strap_*: met1 straps over diffusion, 0.26 high, 0.06 beyond the end mcons (met1.5).
    # pd_trk, nd_trk: diffusion edge to the nearest track: a gate pad's li (0.175 beyond the track)
    #   0.17 from a contact's li (0.02 beyond the diffusion, li.3), which also keeps polycont to
    #   pdiff 0.235 (licon.9) and to ndiff 0.19 (licon.14).
    # well_gap: nwell beyond pdiff 0.18 (diff/tap.8) plus ndiff to nwell 0.34 (diff/tap.9).
    # pad_*: poly around a polycont, 0.05 and 0.08 (licon.8, 8a); lipad_y: li 0.08 beyond (li.5).
    # trunk_*: met2 trunks 0.26 wide (via1 0.26) at 0.40 pitch (met2.2 0.14), via2_pitch beside
    #   the SAE and SWT trunks, 0.28 wide at their via2; trunk_side: a trunk's centre to the cell's
    #   side, so that trunks of abutted cells are 0.14 apart.
    # margin: cell side to the first contact column (diffusion 0.175 from the side, 0.35 from the
    #   next column's); edge: outer rail centre to the cell's top/bottom.
    # max_width: the cell's width; a row that would be wider hands gates on to the next row.
}

proc ::csamp_logic::nm {um} {
    set v [expr {round($um * 1000.0)}]
    if {$v % 5 != 0} {
        error "csamp_logic: $um um is off the 5 nm grid"
    }
    return $v
}

proc ::csamp_logic::um {v} {
    return [format %.3f [expr {$v / 1000.0}]]
}

# --- sizes ---------------------------------------------------------------------------------------

proc ::csamp_logic::read_sizes {} {
    variable sizing_file
    variable S
    array unset S
    set f [open $sizing_file r]
    set d [::json::json2dict [read $f]]
    close $f
    dict for {group v} [dict get $d devices] {
        set S($group,model) [dict get $v model]
        set S($group,w) [nm [dict get $v w_um]]
        set S($group,l) [nm [dict get $v l_um]]
        set S($group,nf) [dict get $v nf]
        if {[dict get $v m] != 1} {
            error "csamp_logic: group $group has m = [dict get $v m]; this layout draws m = 1"
        }
        if {$S($group,nf) < 1} {
            error "csamp_logic: group $group has nf = $S($group,nf)"
        }
    }
}

# Magic's device layer and threshold class for a model.
proc ::csamp_logic::fet {group} {
    variable S
    if {![info exists S($group,model)]} {
        error "csamp_logic: device group $group is not in the sizing file"
    }
    switch -- $S($group,model) {
        nfet_01v8     {return {n nfet std}}
        nfet_01v8_lvt {return {n nfetlvt lvt}}
        pfet_01v8     {return {p pfet std}}
        pfet_01v8_lvt {return {p pfetlvt lvt}}
        pfet_01v8_hvt {return {p pfethvt hvt}}
        default {error "csamp_logic: group $group has model $S($group,model), not drawn here"}
    }
}

# --- gates, as mesial_strobe/netlist.py builds them ----------------------------------------------
# A gate is {name kind columns}. Columns alternate: {C pnet nnet} is a diffusion contact column
# ("-": none; "~X": node X inside a stack, shared diffusion that needs no contact unless that side
# has fingers), {G pdev ndev} a gate column, each device {instance gate_net group} or "" (empty).

# SUPPLY: the pfet's source (SAEI for SA3, EI0, EI1).
proc ::csamp_logic::inverter {name a y {n logic_n} {p logic_p} {supply VDDS}} {
    return [list $name inv [list \
        [list C $supply VSS] \
        [list G [list XM${name}P $a $p] [list XM${name}N $a $n]] \
        [list C $y $y]]]
}

proc ::csamp_logic::nand2 {name a b y {n logic_n} {p logic_p}} {
    return [list $name nand2 [list \
        [list C VDDS $y] \
        [list G [list XM${name}PA $a $p] [list XM${name}NA $a $n]] \
        [list C $y ~${name}_S] \
        [list G [list XM${name}PB $b $p] [list XM${name}NB $b $n]] \
        {C VDDS VSS}]]
}

# SA2's pfet fingers (clk_p, nf of them, VDDS and SAEI contacts in turn) with, on the nfet side
# under them, the write stacks that DN and DP drive: S1 (gate D) over S2 (gate EN) from X_B to
# VSS, two latches sharing their VSS contact (A1, A2 under the left fingers, B2, B1 under the
# right), and SA2's own nfet between them, where its SAEI drain meets a pfet drain. The inner
# X_B contacts are marked "^": their trunk lands on them, straight down to the rest of the latch
# (the outer ones have the top pins above them, and a track). The nfet side is given gate slot
# by gate slot; a slot with no nfet breaks the nfet diffusion.
proc ::csamp_logic::sa2_stacks {} {
    variable S
    if {$S(set_n,nf) != 1} {error "csamp_logic: the write stacks are drawn with set_n nf = 1"}
    # nfet side: contacts c0 .. and the device in each gate slot (slot k between ck and ck+1)
    variable vss_top
    # the inner X_B land their trunks where they lie at the foot of row 0
    set land [expr {$vss_top ? "" : "^"}]
    set nc [list A1_B ~A1_S VSS ~A2_S ${land}A2_B]
    set ng [list [list XMA1S1 DN set_n] [list XMA1S2 EN0 set_n] [list XMA2S2 EN1 set_n] [list XMA2S1 DN set_n]]
    # breaks around SA2's nfet fingers, as many as the pfet fingers leave, the B stacks under
    # the last pfet fingers as the A stacks are under the first; the nfet's SAEI drain on an odd
    # contact, where a pfet drain is
    set extra [expr {max(0, $S(clk_p,nf) - 8 - 1 - 2 - ($S(clk_n,nf) - 1))}]
    set left [expr {1 + $extra / 2}]
    set right [expr {1 + ($extra + 1) / 2}]
    for {set b 0} {$b < $left} {incr b} {
        lappend ng ""
        lappend nc -
    }
    set c [expr {[llength $nc] - 1}]
    set first [expr {$c % 2 ? "SAEI" : "VSS"}]
    lset nc end $first
    for {set f 0} {$f < $S(clk_n,nf)} {incr f} {
        lappend ng [list [expr {$f ? "XMSA2N_F$f" : "XMSA2N"}] SAEB clk_n]
        lappend nc [expr {($c + $f + 1) % 2 ? "SAEI" : "VSS"}]
    }
    for {set b 0} {$b < $right} {incr b} {
        lappend ng ""
        lappend nc -
    }
    lset nc end ${land}B2_B
    lappend nc ~B2_S VSS ~B1_S B1_B
    lappend ng [list XMB2S1 DP set_n] [list XMB2S2 EN1 set_n] [list XMB1S2 EN0 set_n] [list XMB1S1 DP set_n]
    set nslots [llength $ng]
    set np $S(clk_p,nf)
    set slots [expr {max($np, $nslots)}]
    set cols {}
    for {set k 0} {$k <= $slots} {incr k} {
        set pnet [expr {$k <= $np ? ($k % 2 ? "SAEI" : "VDDS") : "-"}]
        set nnet [expr {$k < [llength $nc] ? [lindex $nc $k] : "-"}]
        lappend cols [list C $pnet $nnet]
        if {$k == $slots} break
        set pdev [expr {$k < $np ? [list [expr {$k ? "XMSA2P_F$k" : "XMSA2P"}] SAEB clk_p] : ""}]
        set ndev [expr {$k < $nslots ? [lindex $ng $k] : ""}]
        lappend cols [list G $pdev $ndev]
    }
    return [list SA2 overlay $cols {fixed explicit}]
}

# The rest of two capture latches L1 and L2 (cross-coupled inverters I: X -> X_B and J: X_B -> X,
# and the write stacks R1 (gate DB) over R2 (gate EN) from X to VSS), the two R stacks sharing
# their VSS contact between the two latches' inverters:
#   L1_B |I1| VDDS,VSS |J1| L1 |R1| ~ |R2| VSS |R2| ~ |R1| L2 |J2| VDDS,VSS |I2| L2_B
proc ::csamp_logic::latches {l1 l2 db en1 en2} {
    set cols [list [list C ${l1}_B ${l1}_B]]
    lappend cols [list G [list XM${l1}IP $l1 cap_p] [list XM${l1}IN $l1 cap_n]] {C VDDS VSS}
    lappend cols [list G [list XM${l1}JP ${l1}_B cap_p] [list XM${l1}JN ${l1}_B cap_n]] [list C $l1 $l1]
    lappend cols [list G {} [list XM${l1}R1 $db set_n]] [list C - ~${l1}_R]
    lappend cols [list G {} [list XM${l1}R2 $en1 set_n]] {C - VSS}
    lappend cols [list G {} [list XM${l2}R2 $en2 set_n]] [list C - ~${l2}_R]
    lappend cols [list G {} [list XM${l2}R1 $db set_n]] [list C $l2 $l2]
    lappend cols [list G [list XM${l2}JP ${l2}_B cap_p] [list XM${l2}JN ${l2}_B cap_n]] {C VDDS VSS}
    lappend cols [list G [list XM${l2}IP $l2 cap_p] [list XM${l2}IN $l2 cap_n]] [list C ${l2}_B ${l2}_B]
    return [list $l1$l2 latches $cols fixed]
}

# The rows, top to bottom; row 0 lies next to csamp_core, pfets at the top edge. Gates keep the
# order given (left to right; the rows are centred). A gate marked fixed keeps its orientation; the
# others are turned for the fewest breaks in the diffusion. A row wider than max_width hands its
# last gates on to the next row.
#   row 0: DNI, SA2 with the write stacks under its pfet fingers (sa2_stacks), DPI: every gate
#          that DN and DP drive;
#   row 1: EN0, EI0, EI1, SA3, SA1, EN1: the SAEI-fed pullups as near SA2's strap as row 0 leaves
#          them, SAEB, SAEW, EN0B and EN1B local to rows 0 and 1 (the resolve bench at ss, -40 C:
#          75 ps faster than EI0, SA3 and EI1 beside SA2 in row 0 with DNI and DPI here);
#   row 2: the rest of the four latches (cross-coupled inverters and R1/R2 stacks);
#   row 3: SWT input inverters and the break-before-make NANDs (G_STR left, G_SWP right);
#   row 4: the ERR gates (OK1, OK0, EB), Q1B and the Q, ERR and D1 output stages, at the bottom
#          edge with their pins (D1's for csamp_hys).
proc ::csamp_logic::rows {} {
    return [list \
        [list [inverter DNI DN DNB nb_n nb_p] \
              [sa2_stacks] \
              [inverter DPI DP DPB nb_n nb_p]] \
        [list [nand2 EN0 SAEW SWTB EN0B en_n enb_p] \
              [inverter EI0 EN0B EN0 en_n en_p SAEI] \
              [inverter EI1 EN1B EN1 en_n en_p SAEI] \
              [inverter SA3 SAEB SAEW win_n win_p SAEI] \
              [inverter SA1 SAE SAEB in_buf_n in_buf_p] \
              [nand2 EN1 SAEW SWTI EN1B en_n enb_p]] \
        [list [latches A1 A2 DNB EN0 EN1] \
              [latches B2 B1 DPB EN1 EN0]] \
        [list [nand2 BM1 SWTB G_SWP G_STR swc_n str_p] \
              [inverter SW1 SWT SWTB in_buf_n in_buf_p] \
              [inverter SW2 SWTB SWTI swc_n swi_p] \
              [nand2 BM2 SWTI G_STR G_SWP swc_n swp_p]] \
        [list [nand2 OK1 A1 B2 OK1_B] \
              [nand2 OK0 B1 A2 OK0_B] \
              [nand2 EB OK1_B OK0_B ERRB erb_n erb_p] \
              [inverter EO ERRB ERR out_n out_p] \
              [inverter QB A1 Q1B buf_n buf_p] \
              [inverter QO Q1B Q out_n out_p] \
              [inverter DO Q1B D1 buf_n buf_p]]]
}

# --- placement -----------------------------------------------------------------------------------

# A gate's columns with its fingers, as a list of pieces that the placer orients and abuts.
# Each side repeats the pattern base times, base being the fewest fingers among that side's devices;
# repeats are mirrored so that they share their end columns, and a side with fewer repeats than
# the other takes the middle ones and is empty in the rest. A device with more fingers than its
# side's base gets the rest as a piece of its own (source |gate| drain, repeated), wired in
# parallel through the channel. A gate marked explicit is drawn as given.
proc ::csamp_logic::expand {gate} {
    variable S
    lassign $gate name kind cols
    # a gate drawn finger by finger already
    if {"explicit" in [lindex $gate 3]} {return [list $cols]}
    set base(p) 0
    set base(n) 0
    foreach col $cols {
        if {[lindex $col 0] ne "G"} continue
        foreach side {p n} dev [lrange $col 1 2] {
            if {$dev eq ""} continue
            set f $S([lindex $dev 2],nf)
            if {$base($side) == 0 || $f < $base($side)} {set base($side) $f}
        }
    }
    # Extra fingers, and the stack nodes that they or the repeats reach (those need contacts).
    set extra {}
    set routed {}
    set n [llength $cols]
    for {set i 1} {$i < $n} {incr i 2} {
        foreach side {p n} j {1 2} {
            set dev [lindex $cols $i $j]
            if {$dev eq ""} continue
            set more [expr {$S([lindex $dev 2],nf) - $base($side)}]
            set sd [list [lindex $cols [expr {$i - 1}] $j] [lindex $cols [expr {$i + 1}] $j]]
            if {$more > 0} {
                lappend extra [list $side $dev $sd $more]
                lappend routed {*}$sd
            }
            if {$base($side) > 1} {lappend routed {*}$sd}
        }
    }
    set k [expr {max($base(p), $base(n))}]
    # A side with fewer repeats takes the middle ones (SA2's one nfet sits mid-gate).
    foreach side {p n} {
        set first($side) [expr {($k - $base($side)) / 2}]
    }
    set out {}
    for {set r 0} {$r < $k} {incr r} {
        set pat [expr {$r % 2 ? [lreverse $cols] : $cols}]
        if {$r > 0} {set pat [lrange $pat 1 end]}
        foreach col $pat {
            set c [list [lindex $col 0]]
            foreach side {p n} item [lrange $col 1 2] {
                if {[lindex $col 0] eq "C"} {
                    if {[string index $item 0] eq "~" && $item in $routed} {
                        set item [string range $item 1 end]
                    }
                } elseif {$item ne ""} {
                    lassign $item inst gnet group
                    set f [expr {$r - $first($side)}]
                    if {$f < 0 || $f >= $base($side)} {
                        set item ""
                    } elseif {$f > 0} {
                        set item [list ${inst}_F$f $gnet $group]
                    }
                }
                lappend c $item
            }
            lappend out $c
        }
    }
    set pieces [list $out]
    foreach e $extra {
        lassign $e side dev sd more
        lassign $dev inst gnet group
        lassign [string map {~ ""} $sd] a b
        set piece {}
        for {set r 0} {$r < $more} {incr r} {
            set f [expr {$base($side) + $r}]
            set d [list ${inst}_F$f $gnet $group]
            set g [expr {$side eq "p" ? [list G $d {}] : [list G {} $d]}]
            set ca [expr {$side eq "p" ? [list C $a -] : [list C - $a]}]
            set cb [expr {$side eq "p" ? [list C $b -] : [list C - $b]}]
            set pat [expr {$r % 2 ? [list $cb $g $ca] : [list $ca $g $cb]}]
            if {$r > 0} {set pat [lrange $pat 1 end]}
            lappend piece {*}$pat
        }
        lappend pieces $piece
    }
    return $pieces
}

proc ::csamp_logic::side_dev {gcol side} {
    return [lindex $gcol [expr {$side eq "p" ? 1 : 2}]]
}

# A contact column's net, if it takes a contact that reaches into the channel: not "-" (none), not
# "~X" (a stack node), not "=X" (strapped over the diffusion, see mark_straps); "+X" is X.
proc ::csamp_logic::contact_net {net} {
    set c [string index $net 0]
    if {$net eq "-" || $c in {~ = ^}} {return ""}
    return [string trimleft $net +]
}

# The net of a contact on which a trunk lands ("^X"), else "".
proc ::csamp_logic::land_net {net} {
    return [expr {[string index $net 0] eq "^" ? [string range $net 1 end] : ""}]
}

# The net of a contact on a met1 strap ("=X" or "+X"), else "".
proc ::csamp_logic::strap_net {net} {
    return [expr {[string index $net 0] in {= +} ? [string range $net 1 end] : ""}]
}

# Has column i a device next to it on this side?
proc ::csamp_logic::has_dev {row i side} {
    foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {$k < 0 || $k >= [llength $row]} continue
        set g [lindex $row $k]
        if {[lindex $g 0] eq "G" && [side_dev $g $side] ne ""} {return 1}
    }
    return 0
}

# Can the row's last contact column and a gate's first one be one column?
proc ::csamp_logic::can_merge {row cols} {
    set lc [lindex $row end]
    set lg [lindex $row end-1]
    set fc [lindex $cols 0]
    set fg [lindex $cols 1]
    foreach side {p n} i {1 2} {
        set dl [side_dev $lg $side]
        set df [side_dev $fg $side]
        if {$dl eq "" || $df eq ""} continue
        set nl [contact_net [lindex $lc $i]]
        if {$nl eq "" || $nl ne [lindex $fc $i]} {return 0}
        if {[lindex [fet [lindex $dl 2]] 1] ne [lindex [fet [lindex $df 2]] 1]} {return 0}
    }
    return 1
}

proc ::csamp_logic::merge_col {row cols} {
    set lc [lindex $row end]
    set lg [lindex $row end-1]
    set fc [lindex $cols 0]
    set c [list C]
    foreach side {p n} i {1 2} {
        lappend c [expr {[side_dev $lg $side] ne "" ? [lindex $lc $i] : [lindex $fc $i]}]
    }
    return $c
}

proc ::csamp_logic::rail_end {col} {
    return [expr {([lindex $col 1] eq "VDDS") + ([lindex $col 2] eq "VSS")}]
}

# One row's columns: each gate in one of its two orientations (a fixed gate in its own), abutted to
# the one before where their end columns agree, else split by an empty column. The orientations
# are chosen for the fewest splits (then for a row that ends on its rails).
proc ::csamp_logic::place_row {gates} {
    set opts {}
    foreach gate $gates {
        set fixed [expr {"fixed" in [lindex $gate 3]}]
        foreach cols [expand $gate] {
            lappend opts [list $cols [expr {$fixed ? $cols : [lreverse $cols]}]]
        }
    }
    # cost(i, o): fewest splits up to gate i placed in orientation o; from(i, o): o of gate i-1.
    set m [llength $opts]
    set cost(0,0) 0
    set cost(0,1) 0
    for {set i 1} {$i < $m} {incr i} {
        foreach o {0 1} {
            set best ""
            foreach po {0 1} {
                set c [expr {$cost([expr {$i - 1}],$po) + \
                    ![can_merge [lindex $opts [expr {$i - 1}] $po] [lindex $opts $i $o]]}]
                if {$best eq "" || $c < $best} {
                    set best $c
                    set from($i,$o) $po
                }
            }
            set cost($i,$o) $best
        }
    }
    set last [expr {$m - 1}]
    set o [expr {$cost($last,1) < $cost($last,0) ? 1 : 0}]
    if {$cost($last,1) == $cost($last,0) &&
            [rail_end [lindex $opts $last 1 end]] > [rail_end [lindex $opts $last 0 end]]} {set o 1}
    set pick [list $o]
    for {set i $last} {$i > 0} {incr i -1} {
        set o $from($i,$o)
        set pick [linsert $pick 0 $o]
    }
    set row {}
    foreach opt $opts o $pick {
        set cols [lindex $opt $o]
        if {[llength $row] == 0} {
            set row $cols
        } elseif {[can_merge $row $cols]} {
            set row [lreplace $row end end [merge_col $row $cols]]
            set row [concat $row [lrange $cols 1 end]]
        } else {
            lappend row {E}
            set row [concat $row $cols]
        }
    }
    return $row
}

# Straps: where one side of a row has the same net at several contact columns (the drains of a
# many-fingered pfet, the SAEI sources beside them), a met1 strap over the diffusion joins them,
# across breaks in the diffusion too, and only one of them (the anchor, "+X"; a column with X on
# both sides if there is one) reaches into the channel; the others become "=X". That takes their
# li out of the channel and lets the gates close up. A net that only one gate uses and that has
# no other contact in the row needs no anchor.
proc ::csamp_logic::mark_straps {row locals} {
    set n [llength $row]
    set groups {}
    set run 0
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $row $i]
        if {[lindex $col 0] eq "E"} {incr run; continue}
        if {[lindex $col 0] ne "C"} continue
        foreach side {p n} j {1 2} rail {VDDS VSS} {
            set net [contact_net [lindex $col $j]]
            if {$net eq "" || $net eq $rail || ![has_dev $row $i $side]} continue
            # one strap per net and side in a row: it may cross a break in the diffusion (met1)
            dict lappend groups [list $side $net 0] $i
        }
    }
    set keys [lsort -command [list apply {{g a b} {
        expr {[llength [dict get $g $b]] - [llength [dict get $g $a]]}
    }} $groups] [dict keys $groups]]
    set used {p {} n {}}
    foreach key $keys {
        set cols [dict get $groups $key]
        if {[llength $cols] < 2} continue
        lassign $key side net run
        set j [expr {$side eq "p" ? 1 : 2}]
        set o [expr {$side eq "p" ? 2 : 1}]
        set oside [expr {$side eq "p" ? "n" : "p"}]
        set lo [lindex $cols 0]
        set hi [lindex $cols end]
        set clash 0
        foreach iv [dict get $used $side] {
            lassign $iv a b
            if {$lo <= $b + 2 && $a <= $hi + 2} {set clash 1}
        }
        if {$clash} continue
        # The net's other contacts and gates in the row, and the columns with it on both sides.
        set others {}
        set both {}
        for {set i 0} {$i < $n} {incr i} {
            set col [lindex $row $i]
            switch -- [lindex $col 0] {
                C {
                    if {[contact_net [lindex $col $o]] eq $net && [has_dev $row $i $oside]} {
                        if {$i in $cols} {lappend both $i} else {lappend others $i}
                    }
                    if {$i ni $cols && [contact_net [lindex $col $j]] eq $net && [has_dev $row $i $side]} {
                        lappend others $i
                    }
                }
                G {
                    foreach d [lrange $col 1 2] {
                        if {$d ne "" && [lindex $d 1] eq $net} {lappend others $i}
                    }
                }
            }
        }
        if {[llength $both] > 0} {
            set anchors $both
        } elseif {[llength $others] == 0} {
            # the strap holds all of the net here; a trunk, if any, lands on it
            set anchors {}
        } else {
            if {[llength $others] > 0} {
                set sum 0
                foreach i $others {incr sum $i}
                set aim [expr {$sum / double([llength $others])}]
            } else {
                set aim [expr {($lo + $hi) / 2.0}]
            }
            set anchors [lindex [lsort -real -index 1 [lmap i $cols {list $i [expr {abs($i - $aim)}]}]] 0 0]
        }
        foreach i $cols {
            lset row $i $j [expr {$i in $anchors ? "+$net" : "=$net"}]
        }
        dict lappend used $side [list $lo $hi]
    }
    return $row
}

# Combs: where several fingers on one side of a stretch carry the same gate net and no other
# gate net's finger lies between them on that side, a poly bar on the rail side of the diffusion
# joins them, and only one of them (the anchor: a finger shared with the other side if there is
# one) runs into the channel to a pad. The others end at their end cap and need no pad, so they
# close up to their poly spacing.
proc ::csamp_logic::mark_combs {row} {
    set n [llength $row]
    foreach side {p n} j {1 2} {
        set o [expr {3 - $j}]
        set runs {}
        set cur {}
        set curnet ""
        for {set i 0} {$i <= $n} {incr i} {
            set col [expr {$i < $n ? [lindex $row $i] : {E}}]
            if {[lindex $col 0] eq "C"} continue
            set net ""
            if {[lindex $col 0] eq "G"} {
                set dev [lindex $col $j]
                if {$dev eq ""} continue
                # one group, so one width: the bar lies beside all their ends
                set net [lrange $dev 1 2]
            }
            if {$net ne $curnet || [lindex $col 0] eq "E"} {
                if {[llength $cur] >= 2} {lappend runs [list $curnet $cur]}
                set cur {}
                set curnet $net
            }
            if {$net ne ""} {lappend cur $i}
        }
        set id 0
        foreach run $runs {
            lassign $run net idx
            set net [lindex $net 0]
            incr id
            set anchors {}
            foreach i $idx {
                set od [lindex $row $i $o]
                if {$od ne "" && [lindex $od 1] eq $net} {lappend anchors $i}
            }
            if {[llength $anchors] == 0} {set anchors [list [lindex $idx [expr {[llength $idx] / 2}]]]}
            foreach i $idx {
                set dev [lindex $row $i $j]
                lset row $i $j [list {*}[lrange $dev 0 2] [expr {$i in $anchors ? "anchor" : "comb"}] $side$id]
            }
        }
    }
    return $row
}

# Does column i take li into the channel (on either side)?
proc ::csamp_logic::chan_col {row i} {
    set col [lindex $row $i]
    if {[lindex $col 0] ne "C"} {return 0}
    foreach side {p n} j {1 2} rail {VDDS VSS} {
        set net [contact_net [lindex $col $j]]
        if {$net ne "" && $net ne $rail && [has_dev $row $i $side]} {return 1}
    }
    return 0
}

# A strapped drain column keeps its li 0.31 from the neighbouring source li (hp_strap), which
# takes a tenth off their sidewall coupling against the closest spacing.
proc ::csamp_logic::strap_hp {col} {
    variable R
    if {[lindex $col 0] ne "C"} {return 0}
    foreach item [lrange $col 1 2] {
        if {[string index $item 0] eq "="} {return $R(hp_strap)}
    }
    return 0
}

# Has row r its pfets on top (rail r, the one above row r, is then VDDS)? Row 0 has them along the
# top edge, SA2's under the SAEI pin; with vss_top 1 it has its nfets there instead, SA2's pfets
# at its foot sharing a VDDS rail with row 1's SAEI-fed pfets (the resolve bench at ss, -40 C
# found that 13 ps slower). The rows alternate.
proc ::csamp_logic::pup {r} {
    variable vss_top
    return [expr {($r + $vss_top) % 2 == 0}]
}

# Centre of a gate column to the next contact column's (nm): hp_chan if that column's li runs
# into the channel, else licon.11; where the device on the other side of the column is wider, the
# gate's poly runs beside that diffusion's end and keeps 0.075 from it (poly.4).
proc ::csamp_logic::hp {gcol chan ocol {ccol {}}} {
    variable R
    variable S
    set need 0
    if {$chan} {
        # li beside the gate's pad li (li.3); 0.36 where the pad is on the contact's own net,
        # whose mcons would then meet on one track (mcon.2)
        set need $R(hp_li)
        foreach dev [lrange $gcol 1 2] {
            if {$dev ne "" && [lindex $dev 1] in [lmap c [lrange $ccol 1 2] {contact_net $c}]} {
                set need $R(hp_chan)
            }
        }
    }
    foreach side {p n} {
        set dev [side_dev $gcol $side]
        if {$dev eq ""} continue
        set l2 [expr {$S([lindex $dev 2],l) / 2}]
        set v [expr {$l2 + $R(licon_gate)}]
        if {[lindex $ocol 0] eq "G"} {
            set odev [side_dev $ocol $side]
            if {$odev ne "" && $S([lindex $odev 2],w) > $S([lindex $dev 2],w)} {
                set v [expr {max($v, $l2 + $R(diff_x) + $R(poly_diff))}]
            }
        }
        if {$v > $need} {set need $v}
    }
    return [expr {($need + 4) / 5 * 5}]
}

proc ::csamp_logic::pad_width {gcol} {
    variable R
    variable S
    set w $R(pad_w)
    foreach dev [lrange $gcol 1 2] {
        if {$dev ne "" && $S([lindex $dev 2],l) > $w} {set w $S([lindex $dev 2],l)}
    }
    return $w
}

# Has a gate column a pad in the channel (a device not on a comb)?
proc ::csamp_logic::has_pad {gcol} {
    foreach dev [lrange $gcol 1 2] {
        if {$dev ne "" && [lindex $dev 3] ne "comb"} {return 1}
    }
    return 0
}

proc ::csamp_logic::gate_l {gcol} {
    variable S
    set l 0
    foreach dev [lrange $gcol 1 2] {
        if {$dev ne "" && $S([lindex $dev 2],l) > $l} {set l $S([lindex $dev 2],l)}
    }
    return $l
}

# Gate to gate across one column: pads 0.21 apart (poly.2), a pad 0.21 from a comb finger's end,
# two comb fingers their poly spacing.
proc ::csamp_logic::gg {g1 g2} {
    variable R
    set a [has_pad $g1]
    set b [has_pad $g2]
    if {$a && $b} {
        set need [expr {max(([pad_width $g1] + [pad_width $g2]) / 2 + $R(poly_gap), $R(hp_chan))}]
    } elseif {$a} {
        set need [expr {([pad_width $g1] + [gate_l $g2]) / 2 + $R(poly_gap)}]
    } elseif {$b} {
        set need [expr {([gate_l $g1] + [pad_width $g2]) / 2 + $R(poly_gap)}]
    } else {
        set need [expr {([gate_l $g1] + [gate_l $g2]) / 2 + $R(poly_gap)}]
    }
    return [expr {($need + 4) / 5 * 5}]
}

# x of each column, nm, from the row's left margin: contact columns whose li runs into the
# channel sit hp_chan from their gates, others only as far as licon.11 and the gate pads need;
# a split is the diffusion spacing.
proc ::csamp_logic::column_x {row} {
    variable R
    set xs {}
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $row $i]
        if {$i == 0} {
            lappend xs $R(margin)
            continue
        }
        set prev [lindex $row [expr {$i - 1}]]
        set xp [lindex $xs end]
        if {[lindex $col 0] eq "E" || [lindex $prev 0] eq "E"} {
            set x [expr {$xp + $R(split) / 2}]
        } elseif {[lindex $col 0] eq "C"} {
            set x [expr {$xp + max([hp $prev [chan_col $row $i] [lindex $row [expr {$i + 1}]] $col], [strap_hp $col])}]
            # a gate slot with no device on one side between diffusions of that side: a break
            foreach side {p n} {
                if {$i < 3 || $i + 1 >= $n || [side_dev $prev $side] ne ""} continue
                if {[side_dev [lindex $row [expr {$i - 3}]] $side] ne "" && [side_dev [lindex $row [expr {$i + 1}]] $side] ne ""} {
                    set x [expr {max($x, [lindex $xs [expr {$i - 2}]] + $R(split))}]
                }
            }
        } else {
            set x [expr {$xp + max([hp $col [chan_col $row [expr {$i - 1}]] [lindex $row [expr {$i - 2}]] $prev], [strap_hp $prev])}]
            if {$i >= 2 && [lindex $row [expr {$i - 2}] 0] eq "G"} {
                set x2 [expr {[lindex $xs [expr {$i - 2}]] + [gg [lindex $row [expr {$i - 2}]] $col]}]
                if {$x2 > $x} {set x $x2}
            }
        }
        lappend xs [expr {($x + 4) / 5 * 5}]
    }
    return $xs
}

# The devices as drawn: instance -> {drain/source pair, gate, group, fingers}, against the netlist.
proc ::csamp_logic::check_netlist {rowcols} {
    variable S
    variable netlist_file
    variable ports
    set drawn {}
    foreach row $rowcols {
        set n [llength $row]
        for {set i 1} {$i < $n} {incr i} {
            set col [lindex $row $i]
            if {[lindex $col 0] ne "G"} continue
            foreach side {p n} j {1 2} {
                set dev [lindex $col $j]
                if {$dev eq ""} continue
                lassign $dev inst gnet group
                regsub {_F[0-9]+$} $inst "" base
                set sd {}
                foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                    lappend sd [string trimleft [lindex $row $k $j] ~=+^]
                }
                set sd [lsort $sd]
                if {[dict exists $drawn $base]} {
                    lassign [dict get $drawn $base] sd0 g0 grp0 f0
                    if {$sd0 ne $sd || $g0 ne $gnet} {error "csamp_logic: fingers of $base differ: $sd0 $g0, $sd $gnet"}
                    dict set drawn $base [list $sd0 $g0 $grp0 [expr {$f0 + 1}]]
                } else {
                    dict set drawn $base [list $sd $gnet $group 1]
                }
            }
        }
    }
    set f [open $netlist_file r]
    set text [read $f]
    close $f
    set in 0
    set bad {}
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+csamp_logic\s+(.*)$} $line -> plist]} {
            set in 1
            set ports [regexp -all -inline {\S+} $plist]
            continue
        }
        if {!$in} continue
        if {[regexp {^\.ends} $line]} break
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+L=(\S+)\s+W=(\S+)\s+nf=(\S+)} \
                $line -> inst d g s b model l w nf]} continue
        lappend seen $inst
        if {![dict exists $drawn $inst]} {
            lappend bad "$inst is in the netlist, not in the layout"
            continue
        }
        lassign [dict get $drawn $inst] sd gnet group fingers
        if {$sd ne [lsort [list $d $s]] || $gnet ne $g} {
            lappend bad "$inst: netlist d s g = $d $s $g, layout [concat $sd $gnet]"
        }
        if {$S($group,model) ne $model || [nm $l] != $S($group,l) || [nm $w] != $S($group,w) * $fingers
                || $nf != $fingers} {
            lappend bad "$inst: netlist $model L=$l W=$w nf=$nf, layout from group $group differs (stale netlist?)"
        }
    }
    foreach inst [dict keys $drawn] {
        if {$inst ni $seen} {lappend bad "$inst is in the layout, not in the netlist"}
    }
    if {[llength $bad] > 0} {
        error "csamp_logic: layout and $netlist_file disagree:\n  [join $bad "\n  "]"
    }
}

# --- routing -------------------------------------------------------------------------------------

# Connectors of a row: {x side net layer}. Side p, n, or b (one li or poly through the channel).
proc ::csamp_logic::connectors {row xs} {
    set out {}
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $row $i]
        set x [lindex $xs $i]
        switch -- [lindex $col 0] {
            C {
                set nets {}
                foreach side {p n} j {1 2} rail {VDDS VSS} {
                    set net [contact_net [lindex $col $j]]
                    set here 0
                    foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                        if {$k < 0 || $k >= $n} continue
                        set g [lindex $row $k]
                        if {[lindex $g 0] eq "G" && [side_dev $g $side] ne ""} {set here 1}
                    }
                    if {!$here || [contact_net $net] eq "" || $net eq $rail} {
                        lappend nets ""
                    } else {
                        lappend nets $net
                    }
                }
                lassign $nets pn nn
                if {$pn ne "" && $pn eq $nn} {
                    lappend out [list $x b $pn li]
                } else {
                    if {$pn ne ""} {lappend out [list $x p $pn li]}
                    if {$nn ne ""} {lappend out [list $x n $nn li]}
                }
            }
            G {
                set pd [lindex $col 1]
                set nd [lindex $col 2]
                set pn [expr {$pd eq "" || [lindex $pd 3] eq "comb" ? "" : [lindex $pd 1]}]
                set nn [expr {$nd eq "" || [lindex $nd 3] eq "comb" ? "" : [lindex $nd 1]}]
                if {$pn ne "" && $pn eq $nn} {
                    lappend out [list $x b $pn poly]
                } else {
                    if {$pn ne ""} {lappend out [list $x p $pn poly]}
                    if {$nn ne ""} {lappend out [list $x n $nn poly]}
                }
            }
        }
    }
    return $out
}

# Tracks of one channel, filled one at a time from the pfet side: nets whose connectors come
# from the pfets (poly counting twice, since a gate stub costs more than li) are taken first, so
# that stubs stay short; each track takes every net that still fits, under vertical constraints:
# where a column's pfet-side connector and nfet-side connector carry different nets, the pfet
# side's track lies nearer the pfets (two tracks apart for poly pads). BIAS: net -> score added
# (a trunk leaving on the pfet side, +2); EXTRA: more constraints {above below gap} (trunks that
# share an x). Returns net -> track index.
proc ::csamp_logic::assign_tracks {spans cons {bias {}} {extra {}}} {
    variable R
    set edges {}
    set bycol {}
    set score {}
    foreach net [dict keys $spans] {
        dict set score $net [expr {[dict exists $bias $net] ? [dict get $bias $net] : 0}]
    }
    foreach c $cons {
        lassign $c x side net layer
        dict lappend bycol $x [list $side $net $layer]
        if {[dict exists $score $net] && $side ne "b"} {
            # weighted by the net's place on the critical list (weight)
            dict set score $net [expr {[dict get $score $net] + ($side eq "p" ? 1 : -1) * ($layer eq "poly" ? 2 : 1) * [weight $net]}]
        }
    }
    dict for {x list} $bycol {
        set pn ""
        set nn ""
        set w 1
        foreach e $list {
            lassign $e side net layer
            if {$side eq "p"} {set pn $net}
            if {$side eq "n"} {set nn $net}
            if {$layer eq "poly" && $side ne "b"} {
                # two poly pads in one column
                if {[llength $list] > 1} {set w 2}
            }
        }
        if {$pn ne "" && $nn ne "" && $pn ne $nn && [dict exists $spans $pn] && [dict exists $spans $nn]} {
            lappend edges [list $pn $nn $w]
        }
    }
    lappend edges {*}$extra
    # Nets with no side (li or poly through the channel) fill the gaps last.
    set order [lsort -command [list apply {{s sc a b} {
        set va [dict get $sc $a]
        set vb [dict get $sc $b]
        if {($va == 0) != ($vb == 0)} {return [expr {$va == 0 ? 1 : -1}]}
        if {$vb != $va} {return [expr {$vb > $va ? 1 : -1}]}
        expr {[lindex [dict get $s $a] 0] - [lindex [dict get $s $b] 0]}
    }} $spans $score] [dict keys $spans]]
    set track {}
    set t 0
    set gap [expr {2 * $R(trk_end) + $R(trk_gap)}]
    while {[llength $order] > 0} {
        if {$t > 100} {
            error "csamp_logic: channel constraints form a cycle among $order"
        }
        set taken {}
        set left {}
        foreach net $order {
            lassign [dict get $spans $net] lo hi
            set ok 1
            foreach iv $taken {
                lassign $iv a b
                if {$lo < $b + $gap && $a < $hi + $gap} {set ok 0}
            }
            if {$ok} {
                foreach e $edges {
                    lassign $e a b w
                    if {$b ne $net} continue
                    if {![dict exists $track $a] || [dict get $track $a] + $w > $t} {set ok 0}
                }
            }
            if {$ok} {
                dict set track $net $t
                lappend taken [list $lo $hi]
            } else {
                lappend left $net
            }
        }
        set order $left
        incr t
    }
    # Reorder whole tracks so that the ones whose nets lean to the pfets come first and those
    # leaning to the nfets last, as far as the vertical constraints allow (else keep the packing).
    set ntr $t
    for {set i 0} {$i < $ntr} {incr i} {set sum($i) 0}
    dict for {net i} $track {set sum($i) [expr {$sum($i) + [dict get $score $net]}]}
    set pos {}
    set left {}
    for {set i 0} {$i < $ntr} {incr i} {lappend left $i}
    for {set k 0} {$k < $ntr} {incr k} {
        set best ""
        foreach i $left {
            set ok 1
            foreach e $edges {
                lassign $e a b w
                if {[dict get $track $b] != $i} continue
                set ta [dict get $track $a]
                if {![dict exists $pos $ta] || [dict get $pos $ta] + $w > $k} {set ok 0}
            }
            if {$ok && ($best eq "" || $sum($i) > $sum($best))} {set best $i}
        }
        # no order meets the constraints: keep the packing
        if {$best eq ""} {return $track}
        dict set pos $best $k
        set left [lsearch -all -inline -not -exact $left $best]
    }
    dict for {net i} $track {dict set track $net [dict get $pos $i]}
    return $track
}

# x of the top pins (dict net -> nm) in a cell WIDTH wide, in the core's order, a trunk pitch
# apart at least, within the sides, and a pitch from the x of trunks that land on contacts
# below them (FORBID). Each wants to sit under csamp_core's pin when csamp_core.tcl has run
# (csamp.tcl centres this cell under the core's axis, and its channel joins the two), else two
# pitches apart about the middle; HARD: dict net -> x for pins that must sit at one x. Chosen
# by dynamic programming on a 10 nm grid for the least weighted distance from where they want
# to be, DN, DP and SAEI weighing three times (their jogs in the channel are timing-critical).
proc ::csamp_logic::pin_x {width hard {forbid {}}} {
    variable R
    variable top_order
    variable vss_top
    set order [lsearch -all -inline -not -exact $top_order [expr {$vss_top ? "VSS" : "VDDS"}]]
    if {[llength [lmap n $order {expr {[info exists ::csamp_core::pin($n)] ? $n : [continue]}}]] == [llength $order]} {
        set order [lsort -command [list apply {{a b} {
            expr {[lindex $::csamp_core::pin($a) 0] - [lindex $::csamp_core::pin($b) 0]}
        }}] $order]
    }
    set pitch $R(trunk_pitch)
    set step 10
    set lo $R(trunk_side)
    set hi [expr {$width - $R(trunk_side)}]
    set n [llength $order]
    set want {}
    set k 0
    foreach net $order {
        if {[dict exists $hard $net]} {
            set x [dict get $hard $net]
        } elseif {[info exists ::csamp_core::pin($net)]} {
            set x [expr {[lindex $::csamp_core::pin($net) 0] * 5 + $width / 2}]
        } else {
            set x [expr {$width / 2 + ($k - ($n - 1) / 2.0) * 2 * $pitch}]
        }
        lappend want $x
        incr k
    }
    # positions on the grid (hard pins at their own x only)
    set m [expr {($hi - $lo) / $step + 1}]
    set inf 1e18
    set prev {}
    set back {}
    for {set i 0} {$i < $n} {incr i} {
        set net [lindex $order $i]
        set w [expr {$net in {DN DP SAEI} ? 3.0 : 1.0}]
        set t [lindex $want $i]
        set cur {}
        set arg {}
        # running minimum of the previous pin's cost up to x - pitch
        set best $inf
        set bestx ""
        set j 0
        set xs {}
        set t5 [expr {round($t / 5.0) * 5}]
        if {[dict exists $hard $net]} {
            set xs [list $t5]
        } else {
            # the grid and the wanted x itself
            for {set q 0} {$q < $m} {incr q} {lappend xs [expr {$lo + $q * $step}]}
            if {$t5 >= $lo && $t5 <= $hi} {set xs [lsort -integer -unique [concat $xs $t5]]}
        }
        set pxs [expr {$i ? [dict keys $prev] : {}}]
        set pi 0
        foreach x $xs {
            set ok 1
            if {![dict exists $hard $net]} {
                foreach f $forbid {if {abs($x - $f) < $pitch} {set ok 0}}
            }
            if {$i > 0} {
                while {$pi < [llength $pxs] && [lindex $pxs $pi] <= $x - $pitch} {
                    set px [lindex $pxs $pi]
                    if {[dict get $prev $px] < $best} {
                        set best [dict get $prev $px]
                        set bestx $px
                    }
                    incr pi
                }
                if {$bestx eq ""} {set ok 0}
            }
            if {!$ok} continue
            dict set cur $x [expr {($i ? $best : 0) + $w * abs($x - $t)}]
            dict set arg $x $bestx
        }
        if {[dict size $cur] == 0} {error "csamp_logic: the top pins do not fit in [um $width] um ($net)"}
        lappend back $arg
        set prev $cur
    }
    # the cheapest end, traced back
    set x ""
    dict for {px c} $prev {if {$x eq "" || $c < [dict get $prev $x]} {set x $px}}
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        dict set out [lindex $order $i] $x
        set x [dict get [lindex $back $i] $x]
    }
    return $out
}

# Do two trunk spans meet? Not if one ends in a row's channel where the other begins (r + 0.5,
# unless that row is in NOSHARE): then the one from above takes a track two above the other's,
# and the two may share an x.
proc ::csamp_logic::meets {lo hi l h {noshare {}}} {
    if {$lo > $h || $l > $hi} {return 0}
    foreach {a b} [list $hi $l $h $lo] {
        if {$a == $b && $a - floor($a) == 0.5 && $a ni $noshare && $lo != $hi && $l != $h} {return 0}
    }
    return 1
}

# Trunks that share an x: {pos upper_key lower_key} for each pair that touches at row pos.
proc ::csamp_logic::shares {trunks trunk_x} {
    set out {}
    foreach t $trunks {
        lassign $t k1 n1 lo1 hi1
        foreach u $trunks {
            lassign $u k2 n2 lo2 hi2
            if {$n1 eq $n2 || $hi1 != $lo2 || $hi1 - floor($hi1) != 0.5} continue
            if {abs([dict get $trunk_x $k1] - [dict get $trunk_x $k2]) < [tpitch $n1 $n2]} {
                lappend out [list $hi1 $n1 $n2]
            }
        }
    }
    return $out
}

# Pitch between the trunks of two nets: wider beside a via2 (SAE, SWT).
proc ::csamp_logic::tpitch {a b} {
    variable R
    variable side_pins
    return [expr {$a in $side_pins || $b in $side_pins ? $R(via2_pitch) : $R(trunk_pitch)}]
}

# Trunks (met2) take an x each, in the order given, as near the x they want as the trunks already
# placed allow: two trunks whose spans overlap (in rows: rail k at k, row r's channel at r + 0.5)
# keep a pitch apart; trunks in different rows may share an x. TRUNKS: {key net lo hi want ?exact?};
# FIXED: dict key -> x. Trunks marked window (landing on a "^" contact) take the nearest free x
# within land_win of it (its met1 pad bridging the offset); those marked exact (landing on a contact) take their x where it is free;
# the others, and those that found it taken, follow. Returns dict key -> x; an error names the
# trunk that found no room.
proc ::csamp_logic::place_trunks {trunks fixed width {noshare {}}} {
    variable R
    set pitch $R(trunk_pitch)
    set step $R(trunk_step)
    set xlo $R(trunk_side)
    set xhi [expr {$width - $R(trunk_side)}]
    set placed {}
    set out {}
    foreach pass {fixed window exact rest} {
        foreach t $trunks {
            lassign $t key net lo hi want exact
            if {[dict exists $out $key]} continue
            if {$pass eq "fixed"} {
                if {![dict exists $fixed $key]} continue
                set x [dict get $fixed $key]
            } else {
                if {$pass eq "exact" && $exact ne "exact"} continue
                if {$pass eq "window" && $exact ne "window"} continue
                set step $R(trunk_step)
                set w [expr {round($want / double($step)) * $step}]
                set w [expr {min(max($w, $xlo), $xhi)}]
                if {$pass eq "exact"} {
                    if {$want < $xlo || $want > $xhi} continue
                    set w $want
                    set kmax 0
                } elseif {$pass eq "window"} {
                    set w $want
                    set step 5
                    set kmax [expr {$R(land_win) / $step}]
                } else {
                    set kmax [expr {$width / $step}]
                }
                set x ""
                for {set k 0} {$k <= $kmax && $x eq ""} {incr k} {
                    foreach sg {1 -1} {
                        set c [expr {$w + $sg * $k * $step}]
                        if {$c < $xlo || $c > $xhi} continue
                        set ok 1
                        foreach p $placed {
                            lassign $p l h px pn
                            if {[meets $lo $hi $l $h $noshare] && abs($c - $px) < [tpitch $net $pn]} {
                                set ok 0
                                break
                            }
                        }
                        if {$ok} {
                            set x $c
                            break
                        }
                    }
                }
                if {$x eq ""} {
                    if {$pass eq "exact"} continue
                    if {$pass eq "window"} {error "csamp_logic: no room for the trunk of $key within [um $R(land_win)] um of its contact at [um $want] um"}
                    error "csamp_logic: no place for the met2 trunk of $key (rows $lo .. $hi, wants [um $want] um) in [um $width] um; placed: [dict keys $out]"
                }
            }
            lappend placed [list $lo $hi $x $net]
            dict set out $key $x
        }
    }
    return $out
}

# Weight of a net's capacitance when trunks are spread, by the order of the critical list.
proc ::csamp_logic::weight {net} {
    switch -- $net {
        SAEI - DN - DP - SAEB - SAEW {return 2.0}
        EN0B - EN0 - EN1B - EN1 {return 1.5}
        default {return 1.0}
    }
}

# Spread the trunks: each movable trunk in turn takes the x, within reach of where it wants to
# be, that least costs coupling to the trunks beside it (Magic's sidewall model, about
# 0.05 fF um / (gap + 0.3 um) per um of overlap) plus track length (0.15 fF per um moved per row it
# reaches, and land_gain, fF, for a landing trunk (LANDERS) that leaves its contact); a pitch apart
# as before. ROWH: um per row span unit. Returns the new dict key -> x.
proc ::csamp_logic::spread_trunks {trunks trunk_x movable width rowh {noshare {}} {landers {}}} {
    variable R
    set pitch $R(trunk_pitch)
    set step 20
    set xlo $R(trunk_side)
    set xhi [expr {$width - $R(trunk_side)}]
    for {set pass 0} {$pass < 4} {incr pass} {
        foreach t $trunks {
            lassign $t key net lo hi want
            if {$key ni $movable} continue
            set others {}
            foreach u $trunks {
                lassign $u k2 n2 l2 h2
                if {$k2 eq $key || $n2 eq $net} continue
                set ov [expr {min($hi, $h2) - max($lo, $l2)}]
                if {$ov < -0.01 || ![meets $lo $hi $l2 $h2 $noshare]} continue
                # coupling that touches SAEB or SAEW counts double, EN nets half again
                set wt [expr {([weight $net] + [weight $n2]) / 2.0}]
                lappend others [list [dict get $trunk_x $k2] [expr {max($ov, 0.1) * $rowh * $wt}] [tpitch $net $n2]]
            }
            set rows [expr {max(1.0, $hi - $lo)}]
            set x0 [dict get $trunk_x $key]
            set best $x0
            set bestc ""
            for {set c [expr {max($xlo, $x0 - 1500)}]} {$c <= min($xhi, $x0 + 1500)} {incr c $step} {
                set cost [expr {0.15 * abs($c - $want) / 1000.0 * $rows}]
                if {$key in $landers && $c != $want} {set cost [expr {$cost + $R(land_gain)}]}
                set ok 1
                foreach o $others {
                    lassign $o ox len opitch
                    set d [expr {abs($c - $ox)}]
                    if {$d < $opitch} {
                        set ok 0
                        break
                    }
                    set gap [expr {($d - 2 * $R(trunk_w)) / 1000.0}]
                    if {$gap < 1.5} {set cost [expr {$cost + $len * 0.05 / ($gap + 0.3)}]}
                }
                if {$ok && ($bestc eq "" || $cost < $bestc)} {
                    set best $c
                    set bestc $cost
                }
            }
            dict set trunk_x $key $best
        }
    }
    return $trunk_x
}

# Straps of a row: dict {side net 0} -> {x1 x2 columns} (one strap per net and side).
proc ::csamp_logic::straps {row xs} {
    set out {}
    set run 0
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $row $i]
        if {[lindex $col 0] eq "E"} {incr run; continue}
        if {[lindex $col 0] ne "C"} continue
        foreach side {p n} j {1 2} {
            set net [strap_net [lindex $col $j]]
            if {$net eq ""} continue
            set key [list $side $net 0]
            set x [lindex $xs $i]
            if {[dict exists $out $key]} {
                lassign [dict get $out $key] x1 x2 cols
                dict set out $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] [concat $cols $i]]
            } else {
                dict set out $key [list $x $x [list $i]]
            }
        }
    }
    return $out
}

# --- drawing -------------------------------------------------------------------------------------

proc ::csamp_logic::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A rectangle in row coordinates: y from the row's nfet rail, towards its pfet rail.
proc ::csamp_logic::rrect {r layer x1 y1 x2 y2} {
    variable RowY
    lassign $RowY($r) y0 s
    rect $layer $x1 [expr {$y0 + $s * $y1}] $x2 [expr {$y0 + $s * $y2}]
}

proc ::csamp_logic::draw {} {
    variable R
    variable S
    variable RowY
    variable ports
    variable top_pins
    variable bottom_pins
    variable side_pins
    variable critical
    variable pin
    variable outline
    read_sizes
    array unset RowY
    array unset pin
    array set wl {}
    set pins [concat $top_pins $bottom_pins $side_pins]

    # Nets that one gate alone uses (and no port): a strap of theirs needs no anchor.
    set groups [rows]
    set users {}
    foreach gates $groups {
        foreach gate $gates {
            foreach col [lindex $gate 2] {
                foreach item [lrange $col 1 2] {
                    if {[lindex $col 0] eq "G"} {
                        if {$item ne ""} {dict set users [lindex $item 1] [lindex $gate 0] 1}
                    } elseif {$item ne "-"} {
                        dict set users [string trimleft $item ~^] [lindex $gate 0] 1
                    }
                }
            }
        }
    }
    set locals {}
    dict for {net g} $users {
        if {[dict size $g] == 1 && $net ni $pins && $net ni {VDDS VSS}} {lappend locals $net}
    }

    # Placement.
    set rowcols {}
    set rowxs {}
    set rownames {}
    while {[llength $groups] > 0} {
        set gates [lindex $groups 0]
        set groups [lrange $groups 1 end]
        # A row wider than max_width (larger sizes) hands its last gates on to the next row.
        set k [llength $gates]
        while {1} {
            set row [mark_combs [mark_straps [place_row [lrange $gates 0 [expr {$k - 1}]]] $locals]]
            set xs [column_x $row]
            if {$k == 1 || [lindex $xs end] + $R(margin) <= $R(max_width)} break
            incr k -1
        }
        if {$k < [llength $gates]} {
            set over [lrange $gates $k end]
            if {[llength $groups] > 0} {
                lset groups 0 [concat $over [lindex $groups 0]]
            } else {
                lappend groups $over
            }
        }
        lappend rowcols $row
        set names {}
        foreach g [lrange $gates 0 [expr {$k - 1}]] {lappend names [lindex $g 0]}
        lappend rownames $names
        lappend rowxs $xs
    }
    set nrows [llength $rowcols]
    check_netlist $rowcols
    foreach p $ports {
        if {$p ni [concat $pins VDDS VSS]} {
            error "csamp_logic: port $p of the netlist has no place on the cell's edges"
        }
    }
    # The cell is max_width wide (wider only if a single gate is); each row is centred.
    set width $R(max_width)
    foreach xs $rowxs {
        set w [expr {[lindex $xs end] + $R(margin)}]
        if {$w > $width} {set width $w}
    }
    set width [expr {($width + 9) / 10 * 10}]
    set centred {}
    foreach xs $rowxs {
        set off [expr {($width - [lindex $xs end] - $R(margin)) / 10 * 5}]
        lappend centred [lmap x $xs {expr {$x + $off}}]
    }
    set rowxs $centred

    # Connectors and straps of each row; the rows each net is in.
    set rowcons {}
    set rowstraps {}
    set caret {}
    set inrows {}
    set netx {}
    for {set r 0} {$r < $nrows} {incr r} {
        set cons [connectors [lindex $rowcols $r] [lindex $rowxs $r]]
        set sts [straps [lindex $rowcols $r] [lindex $rowxs $r]]
        lappend rowcons $cons
        lappend rowstraps $sts
        foreach c $cons {
            lassign $c x side net
            dict lappend inrows $net $r
            dict lappend netx $net $x
        }
        dict for {key v} $sts {
            set net [lindex $key 1]
            dict lappend inrows $net $r
            foreach i [lindex $v 2] {dict lappend netx $net [lindex $rowxs $r $i]}
        }
        set row [lindex $rowcols $r]
        for {set i 0} {$i < [llength $row]} {incr i} {
            if {[lindex $row $i 0] ne "C"} continue
            foreach item [lrange [lindex $row $i] 1 2] {
                set net [land_net $item]
                if {$net eq ""} continue
                if {[dict exists $caret $net]} {error "csamp_logic: net $net lands its trunk twice"}
                set x [lindex $rowxs $r $i]
                dict set caret $net $x
                dict lappend inrows $net $r
                dict lappend netx $net $x
            }
        }
    }
    foreach p $pins {
        if {$p ni {VDDS VSS} && ![dict exists $inrows $p]} {error "csamp_logic: pin $p reaches no device"}
    }

    # Trunks: a net in more than one row, or a pin; rail straps between rails of one net.
    # Span positions: rail k at k, row r's channel at r + 0.5, the top edge -0.25, the bottom
    # edge nrows + 0.25.
    set sig {}
    dict for {net rs} $inrows {
        set rs [lsort -integer -unique $rs]
        if {[llength $rs] < 2 && $net ni $pins} continue
        set lo [expr {[lindex $rs 0] + 0.5}]
        set hi [expr {[lindex $rs end] + 0.5}]
        if {$net in $top_pins} {set lo -0.25}
        if {$net in $bottom_pins} {set hi [expr {$nrows + 0.25}]}
        # SAE and SWT lines lie over the rail below their row (away from SAEB, which goes up)
        if {$net in $side_pins} {set hi [expr {[lindex $rs 0] + 1}]}
        set xs [dict get $netx $net]
        set sum 0
        foreach x $xs {incr sum $x}
        lappend sig [list $net $net $lo $hi [expr {$sum / [llength $xs]}]]
    }
    set order {}
    foreach net [concat $top_pins $critical] {
        set i [lsearch -exact -index 0 $sig $net]
        if {$i >= 0} {
            lappend order [lindex $sig $i]
            set sig [lreplace $sig $i $i]
        }
    }
    set sig [lsort -command [list apply {{a b} {
        expr {[lindex $b 3] - [lindex $b 2] > [lindex $a 3] - [lindex $a 2] ? 1 : -1}
    }}] $sig]
    set order [concat $order $sig]
    # Rails: k = 0 .. nrows, VDDS at even k (row 0 has VDDS on top); VDDS's pin is a stub on the
    # top rail, VSS's runs from the top edge to the first VSS rail.
    set rails {}
    for {set k 0} {$k <= $nrows} {incr k} {
        lappend rails [list [expr {[pup $k] ? "VDDS" : "VSS"}] $k]
    }
    set railtrunks {}
    foreach net {VDDS VSS} want [list [expr {$R(max_width) - $R(trunk_side)}] $R(trunk_side)] {
        set ks [lsearch -all -inline -index 0 $rails $net]
        set k0 [lindex $ks 0 1]
        # The top rail's net has the rail itself for its pin (csamp.tcl brings its riser down to
        # it where no met2 of this cell is in the way); the other a met2 stub down to its first rail
        if {$k0 != 0} {set order [linsert $order 0 [list $net/top $net -0.25 $k0 0]]}
        for {set i 1} {$i < [llength $ks]} {incr i} {
            set ka [lindex $ks [expr {$i - 1}] 1]
            set kb [lindex $ks $i 1]
            lappend railtrunks [list $net/$ka $net $ka $kb $want]
        }
    }
    set order [concat $order $railtrunks]
    # Landing: a net whose only connector in a row is one contact column (li) can take its
    # trunk straight onto that contact, over the diffusion, if the trunk sits at the column's x;
    # such nets want that x exactly, and DN and DP pin there (csamp.tcl's channel joins the core).
    set land_x {}
    set land_row {}
    for {set r 0} {$r < $nrows} {incr r} {
        set cnt {}
        foreach c [lindex $rowcons $r] {
            dict lappend cnt [lindex $c 2] $c
        }
        set stnets [lmap k [dict keys [lindex $rowstraps $r]] {lindex $k 1}]
        dict for {net cs} $cnt {
            if {[llength $cs] != 1 || [lindex $cs 0 3] ne "li" || $net in $stnets} continue
            if {![dict exists $land_x $net]} {
                dict set land_x $net [lindex $cs 0 0]
                dict set land_row $net $r
            }
        }
    }
    # Also a trunk that ends in a row (leaves it on one side only) may land on a contact column
    # there on that side; the row keeps a track for the net's other connectors.
    dict for {net rs} $inrows {
        if {[dict exists $land_x $net] || $net in $pins} continue
        set rs [lsort -integer -unique $rs]
        if {[llength $rs] < 2} continue
        foreach r [list [lindex $rs 0] [lindex $rs end]] {
            set lside [expr {($r == [lindex $rs end]) == [pup $r] ? "p" : "n"}]
            set stnets [lmap k [dict keys [lindex $rowstraps $r]] {lindex $k 1}]
            if {$net in $stnets} continue
            foreach c [lindex $rowcons $r] {
                lassign $c x side cnet layer
                if {$cnet eq $net && $layer eq "li" && $side in [list b $lside]} {
                    dict set land_x $net $x
                    dict set land_row $net $r
                    break
                }
            }
            if {[dict exists $land_x $net]} break
        }
    }
    set hard {}
    foreach net {DN DP} {
        if {[dict exists $land_x $net]} {dict set hard $net [dict get $land_x $net]}
    }
    set order [lmap t $order {
        lassign $t key net lo hi want
        set exact ""
        if {[dict exists $land_x $net] && $net ni $top_pins && ![string match */* $key]} {
            set want [dict get $land_x $net]
            set exact exact
        }
        list $key $net $lo $hi $want $exact
    }]
    set first [lsearch -all -inline -regexp -index 0 $order {/top$}]
    foreach net $top_pins {lappend first {*}[lsearch -all -inline -exact -index 0 $order $net]}
    # then the landing nets, those of upper rows first
    set landers {}
    foreach t $order {
        if {$t in $first} continue
        if {[dict exists $land_x [lindex $t 1]] && ![string match */* [lindex $t 0]]} {
            lappend landers [list [dict get $land_row [lindex $t 1]] $t]
        }
    }
    foreach l [lsort -integer -index 0 $landers] {lappend first [lindex $l 1]}
    # then the rail straps, which span two rows each and would find no room last
    foreach t $railtrunks {lappend first $t}
    set order [concat $first [lmap t $order {expr {$t in $first ? [continue] : $t}}]]
    set order0 $order
    set noshare {}
    while {1} {
    set order $order0
    set failed ""
    set fixed [pin_x $width $hard]
    # trunks that land on "^" contacts: within land_win of the column, the pad bridging
    set order [lmap t $order {
        lassign $t key net lo hi want exact
        if {[dict exists $caret $net]} {list $key $net $lo $hi [dict get $caret $net] window} else {set t}
    }]
    set railnet [lindex $rails 0 0]
    set stubnet [expr {$railnet eq "VDDS" ? "VSS" : "VDDS"}]
    dict set fixed $stubnet/top [dict get $fixed $stubnet]
    dict unset fixed VDDS
    dict unset fixed VSS
    set order [lsearch -all -inline -not -exact -index 0 $order VDDS]
    set order [lsearch -all -inline -not -exact -index 0 $order VSS]
    # Where exact places leave a trunk no room, a landing in its rows gives way: first those
    # that keep a track anyway, then those of lower rows; row 0's last.
    set tries 0
    while {[catch {place_trunks $order $fixed $width $noshare} trunk_x]} {
        if {![regexp {trunk of (\S+) \(rows (\S+) \.\. (\S+),} $trunk_x -> fkey flo fhi]} {error $trunk_x}
        # first: the trunk that found no room goes before the others that are free to move
        if {[incr tries] <= 12} {
            set i [lsearch -exact -index 0 $order $fkey]
            set t [lindex $order $i]
            set order [lreplace $order $i $i]
            set j 0
            while {$j < [llength $order] && ([dict exists $fixed [lindex $order $j 0]]
                    || [lindex $order $j 5] eq "exact" || [string match */top [lindex $order $j 0]])} {incr j}
            set order [linsert $order $j $t]
            continue
        }
        set k ""
        set kv ""
        foreach t $order {
            lassign $t key net lo hi want exact
            if {$exact ne "exact" || $lo > $fhi || $hi < $flo} continue
            set v [expr {[dict get $land_row $net] == 0 ? 100 : [lsearch -exact $critical $net] < 0 ? 0 : 50}]
            set v [expr {$v - [dict get $land_row $net]}]
            if {$kv eq "" || $v < $kv} {
                set k $key
                set kv $v
            }
        }
        if {$k eq ""} {
            set over {}
            foreach t $order {
                lassign $t key net lo hi
                if {$lo <= $fhi && $hi >= $flo} {lappend over "$key ($lo..$hi)"}
            }
            error "$trunk_x\n  trunks in those rows: $over\n  rows: $rownames"
        }
        set i [lsearch -exact -index 0 $order $k]
        lset order $i 5 ""
    }
    # Fixed trunks and those landing on "^" contacts stay; the others spread, a landing trunk
    # leaving its contact only where that saves more than the track it then needs.
    set movable {}
    set landers {}
    foreach t $order {
        lassign $t key net lo hi want exact
        if {![dict exists $fixed $key] && $exact ne "window" && ![string match */top $key]} {lappend movable $key}
        if {$exact eq "exact"} {lappend landers $key}
    }
    set trunk_x [spread_trunks $order $trunk_x $movable $width 6.0 $noshare $landers]
    set shared [shares $order $trunk_x]
    set trunk_span {}
    foreach t $order {
        dict set trunk_span [lindex $t 0] [lrange $t 2 3]
    }

    # Channels: each net with channel connectors spans them and its trunk. A net whose only
    # connectors are anchors on its strap, with the trunk (if any) over the strap, takes no track:
    # the trunk lands on the strap.
    set rowtracks {}
    set rowspans {}
    set rowonstrap {}
    set rowlanding {}
    set heights {}
    for {set r 0} {$r < $nrows} {incr r} {
        set cons [lindex $rowcons $r]
        set sts [lindex $rowstraps $r]
        set cnt {}
        foreach c $cons {
            lassign $c x side net layer
            dict lappend cnt $net [list $x $side $layer]
        }
        set nets [dict keys $cnt]
        dict for {key v} $sts {lappend nets [lindex $key 1]}
        set spans {}
        set onstrap {}
        set landing {}
        set upper [expr {[pup $r] ? "p" : "n"}]
        set lower [expr {[pup $r] ? "n" : "p"}]
        foreach net [lsort -unique $nets] {
            set has_trunk [dict exists $trunk_x $net]
            set cs [expr {[dict exists $cnt $net] ? [dict get $cnt $net] : {}}]
            # A contact column under the trunk: land on the contact on the trunk's side, if it is
            # the net's only connector here or the trunk leaves the row on that side only.
            set lc ""
            if {$has_trunk && [llength [lsearch -all -index 1 [dict keys $sts] $net]] == 0} {
                lassign [dict get $trunk_span $net] tlo thi
                set up [expr {$tlo < $r + 0.5}]
                set down [expr {$thi > $r + 0.5}]
                foreach c $cs {
                    lassign $c x side layer
                    if {$layer ne "li" || $x != [dict get $trunk_x $net]} continue
                    if {$side eq "b"} {set side [expr {$up ? $upper : $lower}]}
                    if {[llength $cs] == 1 || ($up != $down && $side eq ($up ? $upper : $lower))} {
                        set lc [list $x $side]
                    }
                }
            }
            if {$lc ne ""} {
                lassign $lc x side
                set ok 1
                dict for {key v} $sts {
                    lassign $v sx1 sx2
                    if {[lindex $key 0] eq $side && $x > $sx1 - 420 && $x < $sx2 + 420} {set ok 0}
                }
                dict for {other v} $landing {
                    if {[lindex $v 0] eq $side && abs([lindex $v 1] - $x) < 400} {set ok 0}
                }
                if {$ok} {
                    dict set landing $net [list $side $x]
                    if {[llength $cs] == 1} continue
                }
            }
            set sk [lsearch -all -inline -index 1 [dict keys $sts] $net]
            if {[llength $sk] == 1} {
                set sk [lindex $sk 0]
                lassign [dict get $sts $sk] sx1 sx2 scols
                set sxs [lmap i $scols {lindex $rowxs $r $i}]
                set ok 1
                foreach c $cs {
                    lassign $c x side layer
                    if {$side ne "b" || $layer ne "li" || $x ni $sxs} {set ok 0}
                }
                if {$has_trunk} {
                    set tx [dict get $trunk_x $net]
                    if {$tx < $sx1 || $tx > $sx2} {set ok 0}
                }
                if {$ok} {
                    if {$has_trunk} {dict set onstrap $net $sk}
                    continue
                }
            }
            set sk [lsearch -all -inline -index 1 [dict keys $sts] $net]
            if {[llength $cs] == 0} {
                if {$has_trunk && [llength $sk] == 1} {
                    set sk [lindex $sk 0]
                    # a strap with no anchor: the trunk lands on it, the strap reaching the trunk
                    set tx [dict get $trunk_x $net]
                    lassign [dict get $sts $sk] sx1 sx2 scols
                    # past the via by enough for its met1 enclosure (via.5a)
                    set nx1 [expr {min($sx1, $tx - $R(via_ext))}]
                    set nx2 [expr {max($sx2, $tx + $R(via_ext))}]
                    dict for {k2 v2} $sts {
                        if {$k2 eq $sk || [lindex $k2 0] ne [lindex $sk 0]} continue
                        lassign $v2 ox1 ox2
                        if {$ox1 < $nx2 + 2 * $R(strap_end) + $R(trk_gap) && $nx1 < $ox2 + 2 * $R(strap_end) + $R(trk_gap)} {
                            error "csamp_logic: the $net strap in row $r cannot reach its trunk at [um $tx] um"
                        }
                    }
                    dict set sts $sk [list $nx1 $nx2 $scols]
                    lset rowstraps $r $sts
                    dict set onstrap $net $sk
                } elseif {$has_trunk} {
                    error "csamp_logic: net $net in row $r has a trunk and nothing to land it on"
                }
                continue
            }
            set xs [lmap c $cs {lindex $c 0}]
            if {$has_trunk && ![dict exists $landing $net]} {
                lappend xs [dict get $trunk_x $net]
            } elseif {[llength $cs] == 1} {
                # one column, pfet and nfet side through one li: nothing to route
                if {[lindex $cs 0 1] eq "b" && [lindex $cs 0 2] eq "li"} continue
                error "csamp_logic: net $net in row $r reaches one connector only"
            }
            set xs [lsort -integer $xs]
            dict set spans $net [list [lindex $xs 0] [lindex $xs end]]
        }
        # A trunk that leaves the row on one side only pulls its track to that side.
        set bias {}
        dict for {net sp} $spans {
            if {![dict exists $trunk_span $net]} continue
            lassign [dict get $trunk_span $net] tlo thi
            set up [expr {$tlo < $r + 0.5}]
            set down [expr {$thi > $r + 0.5}]
            if {$up == $down} continue
            set toward_p [expr {$up == [pup $r]}]
            # SAEB and SAEW, first on the critical list, pull harder
            set w [expr {$net in [lrange $critical 0 1] ? 3 : 2}]
            dict set bias $net [expr {$toward_p ? $w : -$w}]
        }
        # trunks that share an x with the one from above ending here: its track two above
        set extra {}
        foreach sh $shared {
            lassign $sh pos up down
            if {$pos != $r + 0.5} continue
            # a trunk that ends on a strap or contact must do so on its own side of the row
            foreach net [list $up $down] want [list $upper $lower] {
                set at ""
                if {[dict exists $onstrap $net]} {set at [lindex [dict get $onstrap $net] 0]}
                if {[dict exists $landing $net]} {set at [lindex [dict get $landing $net] 0]}
                if {$at ne "" && $at ne $want} {set failed $pos}
            }
            if {![dict exists $spans $up] || ![dict exists $spans $down]} continue
            lappend extra [expr {[pup $r] ? [list $up $down 2] : [list $down $up 2]}]
        }
        if {$failed ne "" || [catch {assign_tracks $spans $cons $bias $extra} tracks]} {
            set failed [expr {$r + 0.5}]
            break
        }
        set ntr 0
        dict for {net t} $tracks {if {$t + 1 > $ntr} {set ntr [expr {$t + 1}]}}
        # Row height from the widest devices and the track count.
        set wp 0
        set wn 0
        # a comb finger's end cap over an nfet whose pad may take the first track: that track
        # keeps poly.2 from the end cap
        set pdt $R(pd_trk)
        foreach col [lindex $rowcols $r] {
            if {[lindex $col 0] ne "G"} continue
            set pd [lindex $col 1]
            set nd [lindex $col 2]
            if {$pd ne "" && $S([lindex $pd 2],w) > $wp} {set wp $S([lindex $pd 2],w)}
            if {$nd ne "" && $S([lindex $nd 2],w) > $wn} {set wn $S([lindex $nd 2],w)}
            if {[lindex $pd 3] eq "comb" && $nd ne "" && [lindex $nd 3] ne "comb"} {
                set pdt [expr {max($pdt, $R(endcap) + $R(poly_gap) + $R(pad_y))}]
            }
        }
        set nd_top [expr {$R(rail_diff) + $wn}]
        if {$ntr > 0} {
            set pd_bot [expr {$nd_top + $R(nd_trk) + ($ntr - 1) * $R(trk_pitch) + $pdt}]
        } else {
            set pd_bot $nd_top
        }
        if {$pd_bot < $nd_top + $R(well_gap)} {set pd_bot [expr {$nd_top + $R(well_gap)}]}
        set h [expr {$pd_bot + $wp + $R(rail_diff)}]
        lappend rowtracks $tracks
        lappend rowspans $spans
        lappend rowonstrap $onstrap
        lappend rowlanding $landing
        lappend heights [list $h $pd_bot $nd_top $pdt]
    }

    if {$failed eq ""} break
    lappend noshare $failed
    }
    # Rows stacked from the top: row 0 has VDDS on top; each next row is flipped and shares a rail.
    set raily {}
    set y 0
    lappend raily $y
    for {set r 0} {$r < $nrows} {incr r} {
        set h [lindex $heights $r 0]
        # y of the row's nfet rail, and the direction from it to the pfet rail
        set RowY($r) [expr {[pup $r] ? [list [expr {$y - $h}] 1] : [list $y -1]}]
        set y [expr {$y - $h}]
        lappend raily $y
    }
    # Shift so that the cell's bottom edge is y = 0.
    set shift [expr {$R(edge) - $y}]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign $RowY($r) y0 s
        set RowY($r) [list [expr {$y0 + $shift}] $s]
    }
    set raily [lmap y $raily {expr {$y + $shift}}]
    set top [expr {$shift + $R(edge)}]
    set bottom 0

    # ---- paint ----
    set units_before [units]
    units microns
    load csamp_logic -silent
    select top cell
    erase
    box values 0 0 0 0
    drc off

    # Rails: met1, li, tap strip and contacts; nwell around VDDS rails.
    foreach rail $rails y $raily {
        set net [lindex $rail 0]
        set tap [expr {$net eq "VDDS" ? "nsd" : "psd"}]
        set tapc [expr {$net eq "VDDS" ? "nsc" : "psc"}]
        rect m1 0 [expr {$y - $R(rail_m1)}] $width [expr {$y + $R(rail_m1)}]
        rect $tap $R(tap_end) [expr {$y - $R(tap_h)}] [expr {$width - $R(tap_end)}] [expr {$y + $R(tap_h)}]
        rect li $R(tap_end) [expr {$y - $R(rail_li)}] [expr {$width - $R(tap_end)}] [expr {$y + $R(rail_li)}]
        set c0 [expr {$R(tap_end) + 120}]
        set c1 [expr {$width - $R(tap_end) - 120}]
        rect $tapc $c0 [expr {$y - $R(con)}] $c1 [expr {$y + $R(con)}]
        rect mcon $c0 [expr {$y - $R(con)}] $c1 [expr {$y + $R(con)}]
    }
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $heights $r] h pd_bot nd_top
        set lo [expr {$pd_bot - $R(well_enc)}]
        set hi [expr {$h + $R(tap_h) + $R(well_enc)}]
        lassign $RowY($r) y0 s
        # A VDDS rail on the cell's edge: the well reaches the edge.
        if {($r == 0 && $s > 0) || ($r == $nrows - 1 && $s < 0)} {
            set hi [expr {$s > 0 ? $top - $y0 : $y0 - $bottom}]
        }
        # past the sides by well_side, as the kit's standard cells draw it: a p diffusion at the
        # margin keeps its 0.18 (diff/tap.8) and abutted cells share one well
        rrect $r nwell [expr {-$R(well_side)}] $lo [expr {$width + $R(well_side)}] $hi
    }

    set trunk_y {}
    set net_trk_y {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rowcols $r]
        set xs [lindex $rowxs $r]
        set tracks [lindex $rowtracks $r]
        set spans [lindex $rowspans $r]
        set sts [lindex $rowstraps $r]
        set onstrap [lindex $rowonstrap $r]
        lassign [lindex $heights $r] h pd_bot nd_top
        lassign $RowY($r) y0 s
        set n [llength $row]
        set trk_y {}
        dict for {net t} $tracks {
            dict set trk_y $net [expr {$pd_bot - [lindex $heights $r 3] - $t * $R(trk_pitch)}]
        }
        # Diffusion: each device spans from its left contact column to its right one, and from
        # the channel's edge (inner) towards its rail, so that gate stubs and signal contacts of
        # a device narrower than the row's widest stay short (its rail contact's li runs on).
        # Direction from the rail into the row, for each side.
        set dir(p) -1
        set dir(n) 1
        set inner(p) $pd_bot
        set inner(n) $nd_top
        for {set i 1} {$i < $n} {incr i 2} {
            set col [lindex $row $i]
            if {[lindex $col 0] ne "G"} continue
            set xl [expr {[lindex $xs [expr {$i - 1}]] - $R(diff_x)}]
            set xr [expr {[lindex $xs [expr {$i + 1}]] + $R(diff_x)}]
            foreach side {p n} {
                set dev [side_dev $col $side]
                if {$dev eq ""} continue
                set w $S([lindex $dev 2],w)
                rrect $r ${side}diff $xl [expr {$inner($side) - $dir($side) * $w}] $xr $inner($side)
            }
        }
        # Gates: the fet under poly, poly to the rail-side end cap and into the channel.
        set bars {}
        for {set i 1} {$i < $n} {incr i 2} {
            set col [lindex $row $i]
            if {[lindex $col 0] ne "G"} continue
            set x [lindex $xs $i]
            foreach side {p n} {
                set dev [side_dev $col $side]
                if {$dev eq ""} continue
                lassign $dev inst gnet group
                set w $S($group,w)
                set l2 [expr {$S($group,l) / 2}]
                set type [lindex [fet $group] 1]
                if {[lindex [fet $group] 0] ne $side} {
                    error "csamp_logic: $inst is drawn as a ${side}fet but is $S($group,model)"
                }
                set inn $inner($side)
                set outer [expr {$inn - $dir($side) * $w}]
                rrect $r poly [expr {$x - $l2}] [expr {$outer - $dir($side) * $R(endcap)}] \
                    [expr {$x + $l2}] $outer
                rrect $r $type [expr {$x - $l2}] $outer [expr {$x + $l2}] $inn
                if {[lindex $dev 3] ne ""} {
                    # on a comb: the bar on the rail side joins the fingers (drawn below)
                    set id [lindex $dev 4]
                    set bar [list $side [expr {$x - $l2}] [expr {$x + $l2}] $w]
                    if {[dict exists $bars $id]} {
                        lassign [dict get $bars $id] bs b1 b2
                        set bar [list $side [expr {min($b1, $x - $l2)}] [expr {max($b2, $x + $l2)}] $w]
                    }
                    dict set bars $id $bar
                }
                if {[lindex $dev 3] eq "comb"} {
                    # a comb finger ends at its end cap
                    rrect $r poly [expr {$x - $l2}] $inn [expr {$x + $l2}] [expr {$inn + $dir($side) * $R(endcap)}]
                    continue
                }
                set ty [dict get $trk_y $gnet]
                rrect $r poly [expr {$x - $l2}] $inn [expr {$x + $l2}] $ty
                dict incr wl($gnet) poly [expr {abs($ty - $inn)}]
                set px [expr {max($l2, $R(pad_x))}]
                rrect $r poly [expr {$x - $px}] [expr {$ty - $R(pad_y)}] [expr {$x + $px}] [expr {$ty + $R(pad_y)}]
                rrect $r pc [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
                rrect $r li [expr {$x - $R(con)}] [expr {$ty - $R(lipad_y)}] [expr {$x + $R(con)}] [expr {$ty + $R(lipad_y)}]
                rrect $r mcon [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
            }
        }
        # Comb bars: poly beside the diffusion's rail-side edge (poly.4), over the end caps.
        dict for {id v} $bars {
            lassign $v side b1 b2 w
            set e1 [expr {$inner($side) - $dir($side) * ($w + $R(poly_diff))}]
            set e2 [expr {$e1 - $dir($side) * $R(bar_w)}]
            rrect $r poly $b1 $e1 $b2 $e2
        }
        # Straps: met1 over the diffusion at the middle of its narrowest device.
        set strap_y {}
        dict for {key v} $sts {
            lassign $key side net
            lassign $v sx1 sx2 scols
            set wmin ""
            foreach i $scols {
                foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$k < 0 || $k >= $n} continue
                    set dev [side_dev [lindex $row $k] $side]
                    if {[lindex $row $k 0] ne "G" || $dev eq ""} continue
                    set w $S([lindex $dev 2],w)
                    if {$wmin eq "" || $w < $wmin} {set wmin $w}
                }
            }
            set sy [expr {$inner($side) - $dir($side) * ($wmin / 10 * 5)}]
            dict incr wl($net) strap [expr {$sx2 - $sx1}]
            dict set strap_y $key $sy
            rrect $r m1 [expr {$sx1 - $R(strap_end)}] [expr {$sy - $R(strap_h)}] \
                [expr {$sx2 + $R(strap_end)}] [expr {$sy + $R(strap_h)}]
            foreach i $scols {
                set x [lindex $xs $i]
                rrect $r mcon [expr {$x - $R(con)}] [expr {$sy - $R(con)}] [expr {$x + $R(con)}] [expr {$sy + $R(con)}]
            }
            if {[dict exists $onstrap $net] && [dict get $onstrap $net] eq $key} {
                set x [dict get $trunk_x $net]
                rrect $r via1 [expr {$x - $R(via1)}] [expr {$sy - $R(via1)}] [expr {$x + $R(via1)}] [expr {$sy + $R(via1)}]
                dict lappend trunk_y $net [expr {$y0 + $s * $sy}]
            }
        }
        # Landings: met1 pad, mcon and via1 on a contact column's li, at the contact's rail-side
        # end (the trunk comes from the rail side or goes on past it).
        dict for {net v} [lindex $rowlanding $r] {
            lassign $v side x
            set i [lsearch -exact $xs $x]
            set w 0
            foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$k < 0 || $k >= $n || [lindex $row $k 0] ne "G"} continue
                set dev [side_dev [lindex $row $k] $side]
                if {$dev ne "" && $S([lindex $dev 2],w) > $w} {set w $S([lindex $dev 2],w)}
            }
            set py [expr {$inner($side) - $dir($side) * ($w - $R(diff_y) - $R(con))}]
            rrect $r m1 [expr {$x - $R(via1)}] [expr {$py - $R(trunk_end)}] [expr {$x + $R(via1)}] [expr {$py + $R(trunk_end)}]
            rrect $r mcon [expr {$x - $R(con)}] [expr {$py - $R(con)}] [expr {$x + $R(con)}] [expr {$py + $R(con)}]
            rrect $r via1 [expr {$x - $R(via1)}] [expr {$py - $R(via1)}] [expr {$x + $R(via1)}] [expr {$py + $R(via1)}]
            dict lappend trunk_y $net [expr {$y0 + $s * $py}]
        }
        # Diffusion contacts and their li: to the rail, to a track, or through to the other side.
        for {set i 0} {$i < $n} {incr i 2} {
            set col [lindex $row $i]
            if {[lindex $col 0] ne "C"} continue
            set x [lindex $xs $i]
            set ends {}
            foreach side {p n} j {1 2} rail {VDDS VSS} {
                set w 0
                foreach k [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$k < 0 || $k >= $n} continue
                    set g [lindex $row $k]
                    if {[lindex $g 0] ne "G"} continue
                    set dev [side_dev $g $side]
                    if {$dev ne "" && $S([lindex $dev 2],w) > $w} {set w $S([lindex $dev 2],w)}
                }
                set raw [lindex $col $j]
                set net [contact_net $raw]
                set strapped [expr {[string index $raw 0] in {= ^}}]
                if {$w == 0 || ($net eq "" && !$strapped)} {
                    dict set ends $side ""
                    continue
                }
                set c_out [expr {$inner($side) - $dir($side) * ($w - $R(diff_y))}]
                set c_in [expr {$inner($side) - $dir($side) * $R(diff_y)}]
                rrect $r ${side}diffc [expr {$x - $R(con)}] $c_out [expr {$x + $R(con)}] $c_in
                set l_out [expr {$c_out - $dir($side) * $R(li_y)}]
                set l_in [expr {$c_in + $dir($side) * $R(li_y)}]
                rrect $r li [expr {$x - $R(con)}] $l_out [expr {$x + $R(con)}] $l_in
                if {$strapped} {
                    dict set ends $side ""
                    set lnet [land_net $raw]
                    if {$lnet ne ""} {
                        # the trunk lands at the contact's rail-side end, the met1 pad reaching it
                        set py [expr {$c_out + $dir($side) * $R(con)}]
                        set tx [dict get $trunk_x $lnet]
                        rrect $r m1 [expr {min($x, $tx) - $R(via1)}] [expr {$py - $R(trunk_end)}] [expr {max($x, $tx) + $R(via1)}] [expr {$py + $R(trunk_end)}]
                        rrect $r mcon [expr {$x - $R(con)}] [expr {$py - $R(con)}] [expr {$x + $R(con)}] [expr {$py + $R(con)}]
                        rrect $r via1 [expr {$tx - $R(via1)}] [expr {$py - $R(via1)}] [expr {$tx + $R(via1)}] [expr {$py + $R(via1)}]
                        dict lappend trunk_y $lnet [expr {$y0 + $s * $py}]
                    }
                } elseif {$net eq $rail} {
                    set ry [expr {$side eq "p" ? $h : 0}]
                    rrect $r li [expr {$x - $R(con)}] $ry [expr {$x + $R(con)}] $l_out
                    dict set ends $side ""
                } else {
                    dict set ends $side [list $net $l_in]
                }
            }
            set pe [dict get $ends p]
            set ne [dict get $ends n]
            if {$pe ne "" && $ne ne "" && [lindex $pe 0] eq [lindex $ne 0]} {
                rrect $r li [expr {$x - $R(con)}] [lindex $pe 1] [expr {$x + $R(con)}] [lindex $ne 1]
                dict incr wl([lindex $pe 0]) li [expr {abs([lindex $pe 1] - [lindex $ne 1])}]
                set net [lindex $pe 0]
                if {[dict exists $trk_y $net]} {
                    set ty [dict get $trk_y $net]
                    rrect $r mcon [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
                }
                continue
            }
            foreach e [list $pe $ne] side {p n} {
                if {$e eq ""} continue
                lassign $e net lin
                # a trunk landed on this contact: no li into the channel
                if {![dict exists $trk_y $net]} continue
                set ty [dict get $trk_y $net]
                set tend [expr {$ty - $dir($side) * $R(con)}]
                rrect $r li [expr {$x - $R(con)}] $lin [expr {$x + $R(con)}] $tend
                dict incr wl($net) li [expr {abs($tend - $lin)}]
                rrect $r mcon [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
            }
        }
        # Tracks (met1) and their vias to trunks.
        dict for {net t} $tracks {
            lassign [dict get $spans $net] lo hi
            set ty [dict get $trk_y $net]
            rrect $r m1 [expr {$lo - $R(trk_end)}] [expr {$ty - $R(trk_h)}] [expr {$hi + $R(trk_end)}] [expr {$ty + $R(trk_h)}]
            dict incr wl($net) m1 [expr {$hi - $lo}]
            dict set net_trk_y $net [expr {$y0 + $s * $ty}]
            if {[dict exists $trunk_x $net] && ![dict exists [lindex $rowlanding $r] $net]} {
                set x [dict get $trunk_x $net]
                rrect $r via1 [expr {$x - $R(via1)}] [expr {$ty - $R(via1)}] [expr {$x + $R(via1)}] [expr {$ty + $R(via1)}]
                dict lappend trunk_y $net [expr {$y0 + $s * $ty}]
            }
        }
    }

    # SAE and SWT: met3 lines across the cell over the rail below their row, where they are
    # shielded from the row's wiring.
    set m3y {}
    foreach p $side_pins {
        set r [lindex [dict get $inrows $p] 0]
        set best [lindex $raily [expr {$r + 1}]]
        dict for {q yq} $m3y {
            if {abs($yq - $best) < $R(m3_pitch)} {error "csamp_logic: $p and $q lines over one rail"}
        }
        dict set m3y $p $best
        set x [dict get $trunk_x $p]
        rect m2 [expr {$x - $R(via2)}] [expr {$best - $R(via2) - 45}] [expr {$x + $R(via2)}] [expr {$best + $R(via2) + 45}]
        rect via2 [expr {$x - $R(via2)}] [expr {$best - $R(via2)}] [expr {$x + $R(via2)}] [expr {$best + $R(via2)}]
        rect m3 0 [expr {$best - $R(m3_h)}] $width [expr {$best + $R(m3_h)}]
        dict lappend trunk_y $p $best
    }

    # Rail straps and the supply pins: met2 from rail to rail (or the top edge), a via1 on each rail.
    foreach t $order {
        lassign $t key net lo hi
        if {![string match */* $key]} continue
        set x [dict get $trunk_x $key]
        set ys {}
        foreach k [list $lo $hi] {
            if {$k < 0} {
                lappend ys $top
                continue
            }
            set y [lindex $raily $k]
            rect via1 [expr {$x - $R(via1)}] [expr {$y - $R(via1)}] [expr {$x + $R(via1)}] [expr {$y + $R(via1)}]
            lappend ys $y
        }
        set y1 [expr {min(0 + [lindex $ys 0], [lindex $ys 1])}]
        set y2 [expr {max(0 + [lindex $ys 0], [lindex $ys 1])}]
        set e1 [expr {$y1 == $bottom ? 0 : $R(trunk_end)}]
        set e2 [expr {$y2 == $top ? 0 : $R(trunk_end)}]
        rect m2 [expr {$x - $R(trunk_w)}] [expr {$y1 - $e1}] [expr {$x + $R(trunk_w)}] [expr {$y2 + $e2}]
    }
    # Signal trunks (met2): row-to-row nets and pins.
    dict for {net ys} $trunk_y {
        set x [dict get $trunk_x $net]
        set ys [lsort -integer $ys]
        set lo [expr {[lindex $ys 0] - $R(trunk_end)}]
        set hi [expr {[lindex $ys end] + $R(trunk_end)}]
        if {$net in $top_pins} {set hi $top}
        if {$net in $bottom_pins} {set lo $bottom}
        rect m2 [expr {$x - $R(trunk_w)}] $lo [expr {$x + $R(trunk_w)}] $hi
        dict incr wl($net) m2 [expr {$hi - $lo}]
        foreach y $ys {
            rect m2 [expr {$x - $R(via1)}] [expr {$y - $R(trunk_end)}] [expr {$x + $R(via1)}] [expr {$y + $R(trunk_end)}]
        }
    }

    # Pins.
    set i 1
    foreach p $ports {
        if {$p eq [lindex $rails 0 0]} {
            set y [lindex $raily 0]
            set pin($p) [list metal1 0 [expr {$y - $R(rail_m1)}] $width [expr {$y + $R(rail_m1)}]]
        } elseif {$p in {VDDS VSS}} {
            set x [dict get $trunk_x $p/top]
            set pin($p) [list metal2 [expr {$x - $R(via1)}] [expr {$top - 2 * $R(via1)}] [expr {$x + $R(via1)}] $top]
        } elseif {$p in $top_pins} {
            set x [dict get $trunk_x $p]
            set pin($p) [list metal2 [expr {$x - $R(via1)}] [expr {$top - 2 * $R(via1)}] [expr {$x + $R(via1)}] $top]
        } elseif {$p in $bottom_pins} {
            set x [dict get $trunk_x $p]
            set pin($p) [list metal2 [expr {$x - $R(via1)}] $bottom [expr {$x + $R(via1)}] [expr {2 * $R(via1)}]]
        } elseif {$p in $side_pins} {
            set y [dict get $m3y $p]
            set pin($p) [list metal3 0 [expr {$y - $R(m3_h)}] $width [expr {$y + $R(m3_h)}]]
        } else {
            error "csamp_logic: port $p has no place on the cell's edges"
        }
        lassign $pin($p) layer x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $p center $layer
        port make $i
        incr i
    }
    set outline [list 0 0 $width $top]
    # FIXED_BBOX is read in the units in force, here Magic's internal 5 nm.
    units internal
    property FIXED_BBOX "0 0 [expr {$width / 5}] [expr {$top / 5}]"
    units microns
    select clear
    box values 0 0 0 0
    drc on
    units {*}$units_before

    # Report.
    puts "csamp_logic: [um $width] um wide x [um $top] um high, $nrows rows, [dict size $trunk_x] met2 trunks"
    foreach p $ports {
        lassign $pin($p) layer x1 y1 x2 y2
        puts [format "csamp_logic pin %-6s %-6s x %7s .. %7s  y %7s .. %7s um" $p $layer \
            [um $x1] [um $x2] [um $y1] [um $y2]]
    }
    foreach rail $rails y $raily {
        puts "csamp_logic rail [lindex $rail 0] y [um $y] um"
    }
    for {set r 0} {$r < $nrows} {incr r} {
        set ntr 0
        dict for {net t} [lindex $rowtracks $r] {if {$t + 1 > $ntr} {set ntr [expr {$t + 1}]}}
        set xs [lindex $rowxs $r]
        puts "csamp_logic row $r: [llength [lindex $rowcols $r]] columns, $ntr tracks,\
            x [um [expr {[lindex $xs 0] - $R(margin)}]] .. [um [expr {[lindex $xs end] + $R(margin)}]] um,\
            height [um [lindex $heights $r 0]] um: [lindex $rownames $r]"
        if {[info exists ::csamp_logic::verbose]} {
            puts "csamp_logic row $r tracks: [lsort -stride 2 -index 1 -integer [lindex $rowtracks $r]];\
                landed: [dict keys [lindex $rowlanding $r]]; on straps: [dict keys [lindex $rowonstrap $r]]"
        }
    }
    if {[info exists ::csamp_logic::verbose]} {
        foreach net [lsort [array names wl]] {
            set line [format "csamp_logic wire %-8s" $net]
            set tot 0
            foreach k {m2 m1 strap li poly} {
                set v [expr {[dict exists $wl($net) $k] ? [dict get $wl($net) $k] : 0}]
                incr tot $v
                append line [format " %s %5.2f" $k [expr {$v / 1000.0}]]
            }
            puts "$line  sum [format %5.2f [expr {$tot / 1000.0}]] um"
        }
    }
    dict for {key x} $trunk_x {
        lassign [dict get $trunk_span $key] lo hi
        puts [format "csamp_logic trunk %-9s x %6s um, rows %s .. %s" $key [um $x] $lo $hi]
    }
}

::csamp_logic::draw
