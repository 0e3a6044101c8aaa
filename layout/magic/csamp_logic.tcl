# csamp_logic: the logic of the column sense amplifier, subcircuit csamp_logic of cells/csamp.spice.
#
# Sourced from the repository root by layout/magic/csamp.tcl (or a check driver) in
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# It draws cell csamp_logic in memory and leaves it as the edit cell; the caller saves or writes GDS.
# Every W, L, nf and model comes from cells/csamp.sizing.json by device group, as
# mesial_strobe/netlist.py assigns them (set ::csamp_logic::sizing_file first to read another file).
#
# Style: rows of CMOS gates. A row has its pfets along one rail and its nfets along the other; a
# pfet and an nfet that share a gate net share one vertical poly. Between them lies a channel:
# diffusion contacts (li) and gates (poly) run vertically into it, met1 tracks run horizontally.
# Rows alternate in orientation and share rails (VDDS, VSS: full-width met1 over a tap strip).
# Nets between rows and to the pins are vertical met2 trunks; SAE and SWT are full-width met3 lines.
#
# Pins, with cells/csamp.sizing.json and cells/csamp.spice of issue 2 as last run (um; x from the
# cell's left edge, y from its bottom edge). A run prints them and leaves each in
# ::csamp_logic::pin(NAME) = {layer x1 y1 x2 y2} (nm), the outline in ::csamp_logic::outline (nm).
#
#   cell 10.000 um wide x 30.470 um high, 5 rows
#   | pin   | layer | where                          | centre x | centre y |
#   |-------|-------|--------------------------------|----------|----------|
#   | VSS   | met2  | stub 0.26 wide, top edge       |  2.480   |          |
#   | G_STR | met2  | stub 0.26 wide, top edge       |  3.320   |          |
#   | DN    | met2  | stub 0.26 wide, top edge       |  4.160   |          |
#   | SAEI  | met2  | stub 0.26 wide, top edge       |  5.000   |          |
#   | DP    | met2  | stub 0.26 wide, top edge       |  5.840   |          |
#   | G_SWP | met2  | stub 0.26 wide, top edge       |  6.680   |          |
#   | VDDS  | met2  | stub 0.26 wide, top edge       |  7.520   |          |
#   | Q     | met2  | stub 0.26 wide, bottom edge    |  6.260   |          |
#   | ERR   | met2  | stub 0.26 wide, bottom edge    |  9.200   |          |
#   | SAE   | met3  | line 0.40 high, full width     |          | 27.240   |
#   | SWT   | met3  | line 0.40 high, full width     |          | 26.440   |
#   Rails, met1 0.48 high, full width, centre y: VDDS 30.070 18.350 5.950; VSS 24.660 11.900 0.400.
#   The nwell of the top VDDS rail reaches the top edge; the bottom edge is a VSS rail with p-taps.
# The top pins keep csamp_core's order (VSS G_STR DN SAEI DP G_SWP VDDS, left to right); they sit
# under the core's pins when csamp_core.tcl has run first and that leaves room, else two trunk
# pitches (0.84 um) apart about the middle, as here. The met2 VSS and VDDS stubs are straps that tie
# every rail of their net; the rails also abut those of a neighbouring column.
#
# Rows, top to bottom: SAE/SWT input inverters and the SAEI, SAEW drivers; break-before-make NANDs,
# SWTI and EN0 inverters; capture-enable NANDs, EN1 inverter, AOI22 (ERR); latches A1, B1 and the
# Q inverter; latches A2, B2.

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
    # Left to right at the top edge, as csamp_core's pins at its bottom edge.
    variable top_order {VSS G_STR DN SAEI DP G_SWP VDDS}
    variable bottom_pins {Q ERR}
    variable side_pins {SAE SWT}

    # Dimensions in nm; the sky130 rules that set them are named below.
    variable R
    array set R {
        hp_min     360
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
        pd_trk     330
        nd_trk     280
        well_gap   520
        well_enc   180
        pad_x      135
        pad_y      165
        lipad_y    175
        via1       130
        via2       140
        trunk_pitch 420
        trunk_w    130
        trunk_end  160
        m3_h       200
        m3_pitch   800
        margin     320
        max_width  10000
        edge       400
    }
    # hp_min: centre of a contact column to centre of a gate: li 0.17 + mcon spacing 0.19 (mcon.2);
    #   licon to gate (licon.11) needs only L/2 + 0.14.
    # diff_x, diff_y: diffusion around a licon, 0.04 and 0.06 (licon.5a, 5c).
    # li_y: li beyond a licon, 0.08 in one direction (li.5).   endcap: poly past diffusion (poly.8).
    # rail_diff: rail centre to diffusion; the tap strip is +-0.205, diffusion spacing 0.27 (diff/tap.3).
    # trk_*: met1 tracks 0.26 wide at 0.40 pitch (via1 0.26 with met1 0.03 beyond, met1.2 0.14).
    # pd_trk: polycont to pdiff 0.235 (licon.9); nd_trk: polycont to ndiff 0.19 (licon.14).
    # well_gap: nwell beyond pdiff 0.18 (diff/tap.8) plus ndiff to nwell 0.34 (diff/tap.9).
    # pad_*: poly around a polycont, 0.05 and 0.08 (licon.8, 8a); lipad_y: li 0.08 beyond (li.5).
    # trunk_*: met2 trunks 0.26 wide (via1 0.26) at 0.42 pitch, 0.28 at a via2 (met2.2 0.14).
    # margin: cell side to the first contact column; edge: outer rail centre to the cell's top/bottom.
    # max_width: a row that would be wider is split (csamp_core is 8 to 10 um wide).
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

proc ::csamp_logic::inverter {name a y {n logic_n} {p logic_p}} {
    return [list $name inv [list \
        {C VDDS VSS} \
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

# Capture latch, transparent while EN = 1: transmission gate TN/TP from D to Q, inverter I to Q_B,
# clocked inverter FN1 FN2 / FP1 FP2 back to Q. pfets D |TP| Q |FP2| FP |FP1| VDDS |IP| Q_B;
# nfets VSS |FN1| FN |FN2| Q |TN| D, VSS |IN| Q_B. TP and FN2 share ENB, FP2 and TN share EN.
proc ::csamp_logic::latch {name d en enb} {
    set q $name
    set qb ${name}_B
    return [list $name latch [list \
        {C - VSS} \
        [list G {} [list XM${name}FN1 $qb cap_n]] \
        [list C $d ~${name}_FN] \
        [list G [list XM${name}TP $enb tg_p] [list XM${name}FN2 $enb cap_n]] \
        [list C $q $q] \
        [list G [list XM${name}FP2 $en cap_p] [list XM${name}TN $en tg_n]] \
        [list C ~${name}_FP $d] \
        [list G [list XM${name}FP1 $qb cap_p] {}] \
        {C VDDS VSS} \
        [list G [list XM${name}IP $q cap_p] [list XM${name}IN $q cap_n]] \
        [list C $qb $qb]]]
}

# Y = NOT(A1 A2 + B1 B2). Gate order A2 A1 B1 B2; pfets SP |A2| VDDS |A1| SP |B1| Y |B2| SP.
proc ::csamp_logic::aoi22 {name a1 a2 b1 b2 y} {
    return [list $name aoi22 [list \
        [list C ${name}_SP VSS] \
        [list G [list XM${name}PA2 $a2 logic_p] [list XM${name}NA2 $a2 logic_n]] \
        [list C VDDS ~${name}_SA] \
        [list G [list XM${name}PA1 $a1 logic_p] [list XM${name}NA1 $a1 logic_n]] \
        [list C ${name}_SP $y] \
        [list G [list XM${name}PB1 $b1 logic_p] [list XM${name}NB1 $b1 logic_n]] \
        [list C $y ~${name}_SB] \
        [list G [list XM${name}PB2 $b2 logic_p] [list XM${name}NB2 $b2 logic_n]] \
        [list C ${name}_SP VSS]]]
}

# The rows, top to bottom (row 0 lies next to csamp_core). Gates whose pfets differ in threshold
# are split by the placer; grouping them saves the gaps. A row wider than max_width hands its last
# gates on to the next row.
proc ::csamp_logic::rows {} {
    return [list \
        [list [inverter SA1 SAE SAEB in_buf_n in_buf_p] \
              [inverter SW1 SWT SWTB in_buf_n in_buf_p] \
              [inverter SA2 SAEB SAEI clk_n clk_p] \
              [inverter SA3 SAEB SAEW win_n win_p]] \
        [list [nand2 BM2 SWTI G_STR G_SWP swc_n swp_p] \
              [inverter SW2 SWTB SWTI swc_n swi_p] \
              [nand2 BM1 SWTB G_SWP G_STR swc_n str_p] \
              [inverter EI0 EN0B EN0 en_n en_p]] \
        [list [nand2 EN0 SAEW SWTB EN0B en_n enb_p] \
              [nand2 EN1 SAEW SWTI EN1B en_n enb_p] \
              [inverter EI1 EN1B EN1 en_n en_p] \
              [aoi22 ER A1 B2 B1 A2 ERR]] \
        [list [latch A1 DN EN0 EN0B] \
              [inverter QO A1_B Q logic_n q_p] \
              [latch B1 DP EN0 EN0B]] \
        [list [latch A2 DN EN1 EN1B] \
              [latch B2 DP EN1 EN1B]]]
}

# --- placement -----------------------------------------------------------------------------------

# A gate's columns with its fingers, as a list of pieces that the placer orients and abuts.
# Each side repeats the pattern base times, base being the fewest fingers among that side's devices;
# repeats are mirrored so that they share their end columns, and a side with fewer repeats than
# the other is empty in the later ones. A device with more fingers than its side's base gets the
# rest as a piece of its own (source |gate| drain, repeated), wired in parallel through the channel.
proc ::csamp_logic::expand {gate} {
    variable S
    lassign $gate name kind cols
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
                    if {$r >= $base($side)} {
                        set item ""
                    } elseif {$r > 0} {
                        set item [list ${inst}_F$r $gnet $group]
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

# A contact column's net, if it takes a contact.
proc ::csamp_logic::contact_net {net} {
    return [expr {$net eq "-" || [string index $net 0] eq "~" ? "" : $net}]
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

# One row's columns: each gate in one of its two orientations, abutted to the one before where
# their end columns agree, else split by an empty column. The orientations are chosen for the fewest
# splits (then for a row that ends on its rails).
proc ::csamp_logic::place_row {gates} {
    set opts {}
    foreach gate $gates {
        foreach cols [expand $gate] {
            lappend opts [list $cols [lreverse $cols]]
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

# x of each column, nm: a gate column sits hp from its contact columns.
proc ::csamp_logic::column_x {row} {
    variable R
    variable S
    set xs {}
    set x $R(margin)
    set prev ""
    foreach col $row {
        if {$prev ne ""} {
            set g [expr {[lindex $col 0] eq "C" ? $prev : $col}]
            set hp $R(hp_min)
            if {[lindex $g 0] eq "G"} {
                foreach dev [lrange $g 1 2] {
                    if {$dev eq ""} continue
                    set l $S([lindex $dev 2],l)
                    set need [expr {$l / 2 + 55 + $R(con)}]
                    if {$need > $hp} {set hp [expr {($need + 4) / 5 * 5}]}
                }
            }
            incr x $hp
        }
        lappend xs $x
        set prev $col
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
                    lappend sd [string trimleft [lindex $row $k $j] ~]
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
                    set net [lindex $col $j]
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
                set pn [expr {$pd eq "" ? "" : [lindex $pd 1]}]
                set nn [expr {$nd eq "" ? "" : [lindex $nd 1]}]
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

# Tracks of one channel by the left-edge rule under vertical constraints: where a column's
# pfet-side connector and nfet-side connector carry different nets, the pfet side's track lies
# nearer the pfets (two tracks apart for poly pads). Returns a dict net -> track index.
proc ::csamp_logic::assign_tracks {spans cons} {
    variable R
    set edges {}
    set bycol {}
    foreach c $cons {
        lassign $c x side net layer
        dict lappend bycol $x [list $side $net $layer]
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
    set order [lsort -command [list apply {{s a b} {
        expr {[lindex [dict get $s $a] 0] - [lindex [dict get $s $b] 0]}
    }} $spans] [dict keys $spans]]
    set track {}
    set t 0
    set gap [expr {2 * $R(trk_end) + $R(trk_gap)}]
    while {[llength $order] > 0} {
        if {$t > 100} {
            error "csamp_logic: channel constraints form a cycle among $order"
        }
        set last_hi ""
        set left {}
        foreach net $order {
            lassign [dict get $spans $net] lo hi
            set ok [expr {$last_hi eq "" || $lo - $last_hi >= $gap}]
            if {$ok} {
                foreach e $edges {
                    lassign $e a b w
                    if {$b ne $net} continue
                    if {![dict exists $track $a] || [dict get $track $a] + $w > $t} {set ok 0}
                }
            }
            if {$ok} {
                dict set track $net $t
                set last_hi $hi
            } else {
                lappend left $net
            }
        }
        set order $left
        incr t
    }
    return $track
}

# x of each trunk (dict net -> nm) in a cell WIDTH wide, or "" if they do not fit. The top pins
# go under csamp_core's pins when csamp_core.tcl has run (csamp.tcl centres this cell under the
# core's axis), else in the core's order two pitches apart about the middle. The other trunks take
# the free places between and beside them, in the order of their nets' mean x, each as near to it
# as the order allows.
proc ::csamp_logic::place_trunks {trunks width {under_core 1}} {
    variable R
    variable top_order
    set pitch $R(trunk_pitch)
    set lo $R(margin)
    set hi [expr {$width - $R(margin)}]
    set n [llength $top_order]
    set pinned {}
    set free {}
    foreach t $trunks {
        lassign $t net want
        set k [lsearch -exact $top_order $net]
        if {$k < 0} {
            lappend free $t
        } elseif {$under_core && [info exists ::csamp_core::pin($net)]} {
            lappend pinned [list $net [expr {[lindex $::csamp_core::pin($net) 0] * 5 + $width / 2}]]
        } else {
            lappend pinned [list $net [expr {$width / 2 + ($k - ($n - 1) / 2.0) * 2 * $pitch}]]
        }
    }
    # Pinned trunks keep their order, at least a pitch apart, within the margins.
    set pinned [lsort -real -index 1 $pinned]
    set xs {}
    set prev [expr {$lo - $pitch}]
    foreach t $pinned {
        set x [expr {max(round([lindex $t 1] / 5.0) * 5, $prev + $pitch)}]
        lappend xs $x
        set prev $x
    }
    set top $hi
    for {set i [expr {[llength $xs] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $xs $i] > $top} {lset xs $i $top}
        set top [expr {[lindex $xs $i] - $pitch}]
    }
    if {[llength $xs] > 0 && [lindex $xs 0] < $lo} {return ""}
    set out {}
    foreach t $pinned x $xs {
        dict set out [lindex $t 0] $x
    }
    # Free places: a pitch from every pinned trunk, on a pitch grid within each gap.
    set slots {}
    set edges [concat [list [expr {$lo - $pitch}]] $xs [list [expr {$hi + $pitch}]]]
    for {set i 0} {$i < [llength $edges] - 1} {incr i} {
        set a [expr {[lindex $edges $i] + $pitch}]
        set b [expr {[lindex $edges [expr {$i + 1}]] - $pitch}]
        for {set x $a} {$x <= $b} {incr x $pitch} {lappend slots $x}
    }
    set free [lsort -integer -index 1 $free]
    set nf [llength $free]
    set ns [llength $slots]
    if {$ns < $nf} {return ""}
    # cost(i,j): the first i trunks in the first j places, in order, least total distance.
    for {set j 0} {$j <= $ns} {incr j} {set cost(0,$j) 0}
    for {set i 1} {$i <= $nf} {incr i} {
        set want [lindex $free [expr {$i - 1}] 1]
        for {set j 0} {$j <= $ns} {incr j} {
            set cost($i,$j) Inf
            if {$j < $i} continue
            set skip $cost($i,[expr {$j - 1}])
            set take [expr {$cost([expr {$i - 1}],[expr {$j - 1}]) + abs([lindex $slots [expr {$j - 1}]] - $want)}]
            set cost($i,$j) [expr {min($skip, $take)}]
        }
    }
    set j $ns
    for {set i $nf} {$i >= 1} {incr i -1} {
        while {$cost($i,$j) == $cost($i,[expr {$j - 1}])} {incr j -1}
        dict set out [lindex $free [expr {$i - 1}] 0] [lindex $slots [expr {$j - 1}]]
        incr j -1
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
    variable top_order
    variable bottom_pins
    variable side_pins
    variable pin
    variable outline
    read_sizes
    array unset RowY
    array unset pin

    # Placement.
    set rowcols {}
    set rowxs {}
    set rowcons {}
    set width 0
    set groups [rows]
    while {[llength $groups] > 0} {
        set gates [lindex $groups 0]
        set groups [lrange $groups 1 end]
        set row [place_row $gates]
        set xs [column_x $row]
        # A row wider than max_width (larger sizes) hands its last gates on to the next row.
        set k [llength $gates]
        while {$k > 1 && [lindex $xs end] + $R(margin) > $R(max_width)} {
            incr k -1
            set row [place_row [lrange $gates 0 [expr {$k - 1}]]]
            set xs [column_x $row]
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
        lappend rowcons [connectors $row $xs]
        set w [expr {[lindex $xs end] + $R(margin)}]
        if {$w > $width} {set width $w}
    }
    set nrows [llength $rowcols]
    check_netlist $rowcols
    foreach p $ports {
        if {$p ni [concat $top_pins $bottom_pins $side_pins VDDS VSS]} {
            error "csamp_logic: port $p of the netlist has no place on the cell's edges"
        }
    }

    # Nets that need a trunk: in more than one row, or a pin.
    set inrows {}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach c [lindex $rowcons $r] {
            lassign $c x side net
            dict lappend inrows $net $r
            dict lappend netx $net $x
        }
    }
    set trunks {}
    dict for {net rs} $inrows {
        if {[llength [lsort -unique $rs]] > 1 || $net in [concat $top_pins $bottom_pins $side_pins]} {
            set xs [dict get $netx $net]
            set sum 0
            foreach x $xs {incr sum $x}
            lappend trunks [list $net [expr {$sum / [llength $xs]}]]
        }
    }
    foreach p [concat $top_pins $bottom_pins $side_pins] {
        if {$p ni {VDDS VSS} && ![dict exists $inrows $p]} {error "csamp_logic: pin $p reaches no device"}
    }
    lappend trunks [list VSS 0] [list VDDS 0]
    set nt [llength $trunks]
    set need [expr {2 * $R(margin) + ($nt - 1) * $R(trunk_pitch)}]
    if {$need > $width} {set width $need}
    set width [expr {($width + 9) / 10 * 10}]
    # Trunk x (place_trunks).
    # Under the core's pins if that leaves room, else in their order; a wider cell as a last resort.
    while {1} {
        set trunk_x [place_trunks $trunks $width]
        if {$trunk_x ne ""} break
        set trunk_x [place_trunks $trunks $width 0]
        if {$trunk_x ne ""} break
        incr width $R(trunk_pitch)
    }

    # Channels: each routed net spans its connectors and its trunk.
    set rowtracks {}
    set rowspans {}
    set heights {}
    for {set r 0} {$r < $nrows} {incr r} {
        set cons [lindex $rowcons $r]
        set cnt {}
        set spans {}
        foreach c $cons {
            lassign $c x side net
            dict lappend cnt $net $x
        }
        dict for {net xs} $cnt {
            set xs [lsort -integer -unique $xs]
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
            } elseif {[llength $xs] < 2} {
                # one column, pfet and nfet side through one li: nothing to route
                set only [lsearch -all -inline -index 2 $cons $net]
                if {[llength $only] == 1 && [lindex $only 0 1] eq "b" && [lindex $only 0 3] eq "li"} continue
                error "csamp_logic: net $net in row $r reaches one connector only"
            }
            set xs [lsort -integer $xs]
            dict set spans $net [list [lindex $xs 0] [lindex $xs end]]
        }
        set tracks [assign_tracks $spans $cons]
        set ntr 0
        dict for {net t} $tracks {if {$t + 1 > $ntr} {set ntr [expr {$t + 1}]}}
        # Row height from the widest devices and the track count.
        set wp 0
        set wn 0
        foreach col [lindex $rowcols $r] {
            if {[lindex $col 0] ne "G"} continue
            set pd [lindex $col 1]
            set nd [lindex $col 2]
            if {$pd ne "" && $S([lindex $pd 2],w) > $wp} {set wp $S([lindex $pd 2],w)}
            if {$nd ne "" && $S([lindex $nd 2],w) > $wn} {set wn $S([lindex $nd 2],w)}
        }
        set nd_top [expr {$R(rail_diff) + $wn}]
        if {$ntr > 0} {
            set pd_bot [expr {$nd_top + $R(nd_trk) + ($ntr - 1) * $R(trk_pitch) + $R(pd_trk)}]
        } else {
            set pd_bot $nd_top
        }
        if {$pd_bot < $nd_top + $R(well_gap)} {set pd_bot [expr {$nd_top + $R(well_gap)}]}
        set h [expr {$pd_bot + $wp + $R(rail_diff)}]
        lappend rowtracks $tracks
        lappend rowspans $spans
        lappend heights [list $h $pd_bot $nd_top]
    }

    # Rows stacked from the top: row 0 has VDDS on top; each next row is flipped and shares a rail.
    set rails {}
    set y 0
    lappend rails [list VDDS $y]
    for {set r 0} {$r < $nrows} {incr r} {
        set h [lindex $heights $r 0]
        if {$r % 2 == 0} {
            set RowY($r) [list [expr {$y - $h}] 1]
            set y [expr {$y - $h}]
            lappend rails [list VSS $y]
        } else {
            set RowY($r) [list $y -1]
            set y [expr {$y - $h}]
            lappend rails [list VDDS $y]
        }
    }
    # Shift so that the cell's bottom edge is y = 0.
    set shift [expr {$R(edge) - $y}]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign $RowY($r) y0 s
        set RowY($r) [list [expr {$y0 + $shift}] $s]
    }
    set rl {}
    foreach rail $rails {
        lappend rl [list [lindex $rail 0] [expr {[lindex $rail 1] + $shift}]]
    }
    set rails $rl
    set top [expr {$shift + $R(edge)}]
    set bottom 0

    # SAE and SWT: met3 lines across the cell, within row 0.
    lassign $RowY(0) y0 s
    set m3y {}
    set mid [expr {$y0 + [lindex $heights 0 1] - $R(pd_trk)}]
    foreach p $side_pins {
        dict set m3y $p $mid
        set mid [expr {$mid - $R(m3_pitch)}]
    }

    # ---- paint ----
    set units_before [units]
    units microns
    load csamp_logic -silent
    select top cell
    erase
    box values 0 0 0 0
    drc off

    # Rails: met1, li, tap strip and contacts; nwell around VDDS rails.
    foreach rail $rails {
        lassign $rail net y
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
        if {$r == 0 || ($r == $nrows - 1 && $s < 0)} {
            set hi [expr {$s > 0 ? $top - $y0 : $y0 - $bottom}]
        }
        rrect $r nwell 0 $lo $width $hi
    }

    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rowcols $r]
        set xs [lindex $rowxs $r]
        set tracks [lindex $rowtracks $r]
        set spans [lindex $rowspans $r]
        lassign [lindex $heights $r] h pd_bot nd_top
        set n [llength $row]
        set trk_y {}
        dict for {net t} $tracks {
            dict set trk_y $net [expr {$pd_bot - $R(pd_trk) - $t * $R(trk_pitch)}]
        }
        # Diffusion: each device spans from its left contact column to its right one.
        # Base edge (at the rail side) and the direction into the row, for each side.
        set base(p) [expr {$h - $R(rail_diff)}]
        set dir(p) -1
        set base(n) $R(rail_diff)
        set dir(n) 1
        for {set i 1} {$i < $n} {incr i 2} {
            set col [lindex $row $i]
            if {[lindex $col 0] ne "G"} continue
            set xl [expr {[lindex $xs [expr {$i - 1}]] - $R(diff_x)}]
            set xr [expr {[lindex $xs [expr {$i + 1}]] + $R(diff_x)}]
            foreach side {p n} {
                set dev [side_dev $col $side]
                if {$dev eq ""} continue
                set w $S([lindex $dev 2],w)
                rrect $r ${side}diff $xl $base($side) $xr [expr {$base($side) + $dir($side) * $w}]
            }
        }
        # Gates: the fet under poly, poly to the rail-side end cap and into the channel.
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
                set inner [expr {$base($side) + $dir($side) * $w}]
                rrect $r poly [expr {$x - $l2}] [expr {$base($side) - $dir($side) * $R(endcap)}] \
                    [expr {$x + $l2}] $base($side)
                rrect $r $type [expr {$x - $l2}] $base($side) [expr {$x + $l2}] $inner
                set ty [dict get $trk_y $gnet]
                rrect $r poly [expr {$x - $l2}] $inner [expr {$x + $l2}] $ty
                set px [expr {max($l2, $R(pad_x))}]
                rrect $r poly [expr {$x - $px}] [expr {$ty - $R(pad_y)}] [expr {$x + $px}] [expr {$ty + $R(pad_y)}]
                rrect $r pc [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
                rrect $r li [expr {$x - $R(con)}] [expr {$ty - $R(lipad_y)}] [expr {$x + $R(con)}] [expr {$ty + $R(lipad_y)}]
                rrect $r mcon [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
            }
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
                set net [contact_net [lindex $col $j]]
                if {$w == 0 || $net eq ""} {
                    dict set ends $side ""
                    continue
                }
                set c_out [expr {$base($side) + $dir($side) * $R(diff_y)}]
                set c_in [expr {$base($side) + $dir($side) * ($w - $R(diff_y))}]
                rrect $r ${side}diffc [expr {$x - $R(con)}] $c_out [expr {$x + $R(con)}] $c_in
                set l_out [expr {$c_out - $dir($side) * $R(li_y)}]
                set l_in [expr {$c_in + $dir($side) * $R(li_y)}]
                rrect $r li [expr {$x - $R(con)}] $l_out [expr {$x + $R(con)}] $l_in
                if {$net eq $rail} {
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
                set ty [dict get $trk_y $net]
                set tend [expr {$ty - $dir($side) * $R(con)}]
                rrect $r li [expr {$x - $R(con)}] $lin [expr {$x + $R(con)}] $tend
                rrect $r mcon [expr {$x - $R(con)}] [expr {$ty - $R(con)}] [expr {$x + $R(con)}] [expr {$ty + $R(con)}]
            }
        }
        # Tracks (met1) and their vias to trunks.
        dict for {net t} $tracks {
            lassign [dict get $spans $net] lo hi
            set ty [dict get $trk_y $net]
            rrect $r m1 [expr {$lo - $R(trk_end)}] [expr {$ty - $R(trk_h)}] [expr {$hi + $R(trk_end)}] [expr {$ty + $R(trk_h)}]
            if {[dict exists $trunk_x $net]} {
                set x [dict get $trunk_x $net]
                rrect $r via1 [expr {$x - $R(via1)}] [expr {$ty - $R(via1)}] [expr {$x + $R(via1)}] [expr {$ty + $R(via1)}]
                lassign $RowY($r) y0 s
                dict lappend trunk_y $net [expr {$y0 + $s * $ty}]
            }
        }
    }

    # Trunks (met2): rail straps, row-to-row nets, pins.
    foreach rail $rails {
        lassign $rail net y
        set x [dict get $trunk_x $net]
        rect via1 [expr {$x - $R(via1)}] [expr {$y - $R(via1)}] [expr {$x + $R(via1)}] [expr {$y + $R(via1)}]
        dict lappend trunk_y $net $y
    }
    dict for {net x} $trunk_x {
        set ys [lsort -integer [dict get $trunk_y $net]]
        set lo [expr {[lindex $ys 0] - $R(trunk_end)}]
        set hi [expr {[lindex $ys end] + $R(trunk_end)}]
        if {$net in $top_pins} {set hi $top}
        if {$net in $bottom_pins} {set lo $bottom}
        if {[dict exists $m3y $net]} {
            set y [dict get $m3y $net]
            set lo [expr {min($lo, $y - $R(via2) - 45)}]
            set hi [expr {max($hi, $y + $R(via2) + 45)}]
            rect m2 [expr {$x - $R(via2)}] [expr {$y - $R(via2) - 45}] [expr {$x + $R(via2)}] [expr {$y + $R(via2) + 45}]
            rect via2 [expr {$x - $R(via2)}] [expr {$y - $R(via2)}] [expr {$x + $R(via2)}] [expr {$y + $R(via2)}]
            rect m3 0 [expr {$y - $R(m3_h)}] $width [expr {$y + $R(m3_h)}]
        }
        rect m2 [expr {$x - $R(trunk_w)}] $lo [expr {$x + $R(trunk_w)}] $hi
        foreach y [dict get $trunk_y $net] {
            rect m2 [expr {$x - $R(via1)}] [expr {$y - $R(trunk_end)}] [expr {$x + $R(via1)}] [expr {$y + $R(trunk_end)}]
        }
    }

    # Pins.
    set i 1
    foreach p $ports {
        if {$p in $top_pins} {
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
    puts "csamp_logic: [um $width] um wide x [um $top] um high, $nrows rows, $nt met2 trunks"
    foreach p $ports {
        lassign $pin($p) layer x1 y1 x2 y2
        puts [format "csamp_logic pin %-6s %-6s x %7s .. %7s  y %7s .. %7s um" $p $layer \
            [um $x1] [um $x2] [um $y1] [um $y2]]
    }
    foreach rail $rails {
        puts "csamp_logic rail [lindex $rail 0] y [um [lindex $rail 1]] um"
    }
    for {set r 0} {$r < $nrows} {incr r} {
        set ntr 0
        dict for {net t} [lindex $rowtracks $r] {if {$t + 1 > $ntr} {set ntr [expr {$t + 1}]}}
        puts "csamp_logic row $r: [llength [lindex $rowcols $r]] columns, $ntr tracks,\
            width [um [expr {[lindex $rowxs $r end] + $R(margin)}]] um, height [um [lindex $heights $r 0]] um:\
            [lindex $rownames $r]"
    }
}

::csamp_logic::draw
