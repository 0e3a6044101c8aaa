# csamp datasheet

csamp is the sense amplifier of one column: four pfet_01v8_lvt swap switches (3 x 0.5 um, SWT,
break-before-make), a StrongARM latch (nfet_01v8_lvt input pair 3 x 0.5 um and tail, pfet_01v8_lvt
loads and resets, and a TAIL reset pfet), output buffers, SAE and SWT input buffers on VDDS, two
dual-rail capture latches keyed by the SWT state (C1 = SWT 0 decision = Q, C2 = SWT 1 decision),
ERR = NOT(A1 B2 + B1 A2) built of NAND2 gates (single pfets in every pull-up), so that a decision
still unresolved at the end of its SAE pulse reads as agreement, ERR = 1; output inverters (pfet_01v8
4 um, nfet_01v8_lvt 1 um) that drive Q and ERR; and csamp_hys, the hysteresis of the second decision:
while the straight pair is off, a MOS capacitor on the bitline of decision 1's losing side lifts it by
about 15 mV, so that a column whose two decisions' offsets differ by less than the lift flags dV = 0
(Review table, section "Second review of the plan", case 1). The lift takes its sign from D1, a copy
of A1, the capture latch of decision 1, through two inverters (Q1B, D1): it has settled before SWT
rises, and neither the load on Q nor D1's 13 fF of wire reaches the latch. Ports BL BLB SAE
SWT Q ERR VDDS VSS. Netlist `cells/csamp.spice`, generated from `cells/csamp.sizing.json` (hand
sizing; the `size` command takes over in step 4 of the plan); layout `layout/magic/csamp.tcl`.

Load: in the offset and cs benches Q and ERR each drive one sky130_fd_sc_hd__inv_1 input (its two
devices at that cell's sizes) and 5 fF of wire; the resolve and energy benches leave them unloaded.

Every figure below comes from one run unless a line names another: `signoff run signoff/sacol.toml`
as `make test` runs it in `.ci/run`, on a fresh clone of commit e3f7f6c, on 2026-12-22 (later commits
changed only docs, tests and signoff/pending), on the Magic-extracted csamp (parasitics "c"), VDD =
VDDS = 1.0 V, 8 cores. Its last line: `SIGNOFF OPEN sacol (not signed off): 5 passed; open: spec;
not applicable: lef, rebuilt, goals`; the open items are in `signoff/pending`. The per-point tables
are printed by `python3 docs/datasheet_tables.py build/signoff/sacol` from that run's logs.

## Timing of a CS operation

The ERR figures below hold for this timing, which the cs bench runs (benches/cs.sp, header); the
offset bench runs the same up to the end of the second SAE pulse, and the energy bench (tt only)
gives 2.5 ns from SWT to the second pulse. Only the interval marked "at least" is a minimum; the
others are the values run, and shorter ones are not characterised.

| interval | value |
|---|---|
| SAE pulse | 4.0 ns |
| first SAE falling to SWT rising | at least 1.5 ns (the capture enables close 1.0 to 1.3 ns after SAE falls: benches/cs.sp, header, on the csamp of issue 6) |
| SWT rising to the second SAE | 3.5 ns |
| second SAE falling to SWT falling | 1.5 ns |
| second SAE falling to Q and ERR read | 5.8 ns |
| SWT falling to the next first SAE | 4.8 ns (19.3 ns an operation) |

Figures are for SAE and SWT edges of 20 ps at the csamp pins. A slower SAE edge slows the latch and
raises the offset, and is not characterised. The cs bench with SWT's fall and the next operation 6 ns
later, and with Q and ERR read 3 ns later, gave the same counts at ss and sf, -40 C (nominal, the
extracted csamp of commit 883a813).

## Rows of the specification

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| offset | offset.vos_mv, abs(mean) + 3 sigma, 30 samples | within +-45 mV | -27.90 mV | fs, 85 C | met at all 15 points |
| resolve | resolve.t_resolve_ns, SAE at 50% to the first of the latch's buffered outputs DN, DP (internal) at 50%, 50 mV, worse polarity; Q and ERR are valid at the read time of the timing table | <= 1.5 ns | 1.454 ns | ss, -40 C | met |
| err_miss | cs.wrong_without_err, 0 to 100 mV, both data values | 0 | 0 | all 450 samples | met |
| err_clear | cs.err_at_100mv | 0 | 0 | all 450 samples | met |
| err_sweep_points | cs.points | >= 102 | 102 | all 450 samples | met |
| err_clear_ss_m40 (the project's) | cs.err_at_100mv, nominal | 0 | 0 | ss, -40 C | met |
| err_miss_flip (the project's) | cs.wrong_without_err with flip = 1, nominal | 0 | 0 | ss and sf, -40 C | met |
| err_clear_flip (the project's) | cs.err_at_100mv with flip = 1, nominal | 0 | 0 | ss and sf, -40 C | met |
| energy | energy.e_read_fj, one CS read at dv = 100 mV | <= 150 fJ | 906.9 fJ | tt, 85 C | not met (750.2, 830.2, 906.9 fJ at -40, 27, 85 C); signoff/pending |
| the others | | | | | cells or benches not built yet, see signoff/pending |

| check | result |
|---|---|
| drc (KLayout deck and Magic full rules) | pass, no violation |
| lvs (Magic and netgen) | pass, 118 devices and 8 ports match |
| pex | pass, 195.1 fF of wiring |
| faults | tail_min caught by spec:resolve (2.918 ns at ss, -40 C); bl_blb_short caught by lvs (BL and BLB shorted); swt_low caught by spec:err_clear_ss_m40 (ERR high at 100 mV in 2 of 2 reads) |
| size (GDS bounding box) | 10.38 um x 69.995 um = 726.55 um^2 (csamp_core 9.37 x 16.97 um, csamp_hys 9.32 x 5.82 um, csamp_logic 10.38 x 46.82 um, stacked) |

## Offset bench, per point (30 samples each)

T1 = vos_mv, the BL - BLB differential where decision 1 flips; keep the fraction of the differential
left after one CS operation; hys_mv the lift of csamp_hys at the bitlines; "sigma of T2 + T1/keep,
lift out" the spread of decision 2's trip point about the line that decision 1 and keep predict, with
the lift (hys_mv / keep) taken out; "far edge" how far past dV = 0 the ERR band reaches on the side
away from T1; "dV = 0 unflagged" the samples whose band [err_lo_mv, err_hi_mv] does not hold 0 (at
dV = 0 one data value would then read wrong with ERR low). The sign-off run of commit 0740064, before
the cure, had 71 such samples of 450.

| point | T1 mean mV | T1 sigma mV | abs(mean) + 3 sigma mV | sigma of T2 + T1/keep, lift out, mV | keep mean | hys_mv mean | far edge, least mV | dV = 0 unflagged |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | -2.48 | 7.17 | 24.0 | 5.2 | 0.624 | 14.1 | 23.0 | 0 |
| tt 27 C | -2.85 | 7.45 | 25.2 | 5.1 | 0.600 | 14.6 | 24.1 | 0 |
| tt 85 C | -2.63 | 7.54 | 25.3 | 4.6 | 0.578 | 15.6 | 25.8 | 0 |
| ss -40 C | -2.20 | 7.70 | 25.3 | 6.9 | 0.658 | 14.0 | 11.6 | 0 |
| ss 27 C | -3.02 | 7.91 | 26.7 | 5.5 | 0.593 | 14.2 | 24.4 | 0 |
| ss 85 C | -2.92 | 7.75 | 26.2 | 5.1 | 0.567 | 14.7 | 25.9 | 0 |
| ff -40 C | -2.22 | 6.54 | 21.8 | 4.9 | 0.624 | 14.5 | 23.1 | 0 |
| ff 27 C | -2.47 | 7.09 | 23.7 | 4.6 | 0.600 | 15.7 | 27.6 | 0 |
| ff 85 C | -2.40 | 7.62 | 25.3 | 4.2 | 0.525 | 16.3 | 32.4 | 0 |
| sf -40 C | -1.58 | 6.97 | 22.5 | 9.0 | 0.679 | 16.0 | 2.2 | 0 |
| sf 27 C | -2.27 | 7.01 | 23.3 | 6.2 | 0.596 | 15.9 | 14.7 | 0 |
| sf 85 C | -2.95 | 8.00 | 26.9 | 5.7 | 0.563 | 16.4 | 30.3 | 0 |
| fs -40 C | -2.75 | 7.06 | 23.9 | 4.2 | 0.628 | 12.7 | 18.7 | 0 |
| fs 27 C | -2.63 | 7.60 | 25.4 | 4.2 | 0.603 | 14.3 | 22.7 | 0 |
| fs 85 C | -2.50 | 8.47 | 27.9 | 3.4 | 0.431 | 13.3 | 24.0 | 0 |

hys_mv ranges from 12.0 to 17.3 mV over the 450 samples. keep falls at 85 C (fs most): the bitlines
float for the whole 18 ns operation and the off swap switches leak the differential away; it is the
figure of this bench's timing, not of a read at the slice's own.

## cs bench (ERR sweep), per point (30 samples each)

One transient of 102 CS operations, 0 to 100 mV in 2 mV steps, both data values, each from freshly
set floating 30 fF bitlines; Q and ERR each drive an inv_1 input and 5 fF. dv_clear_mv is the smallest swept abs(dV) from which ERR stays low.

| point | wrong_without_err, sum | err_at_100mv, sum | points, least | dv_clear_mv, worst | dv_clear_mv, median |
|---|---|---|---|---|---|
| tt -40 C | 0 | 0 | 102 | 52 | 35 |
| tt 27 C | 0 | 0 | 102 | 54 | 38 |
| tt 85 C | 0 | 0 | 102 | 62 | 41 |
| ss -40 C | 0 | 0 | 102 | 50 | 31 |
| ss 27 C | 0 | 0 | 102 | 58 | 37 |
| ss 85 C | 0 | 0 | 102 | 64 | 41 |
| ff -40 C | 0 | 0 | 102 | 50 | 36 |
| ff 27 C | 0 | 0 | 102 | 56 | 40 |
| ff 85 C | 0 | 0 | 102 | 68 | 47 |
| sf -40 C | 0 | 0 | 102 | 44 | 30 |
| sf 27 C | 0 | 0 | 102 | 60 | 40 |
| sf 85 C | 0 | 0 | 102 | 66 | 44 |
| fs -40 C | 0 | 0 | 102 | 50 | 33 |
| fs 27 C | 0 | 0 | 102 | 54 | 37 |
| fs 85 C | 0 | 0 | 102 | 74 | 47 |

Worst dv_clear_mv: 74 mV at fs, 85 C, sample 8. The nearest that any sampled Q or ERR came to VDD/2
was 0.450 V (rail_margin_min_v, sf, -40 C, sample 25); no read ended mid-rail.

## cs bench with flip = 1, nominal

The cs deck with flip = 1: each of the sweep's 102 reads follows a 100 mV read of the other data
value, so that Q and ERR swing before every read, as random data makes them (204 reads in one
transient, the preceding reads counted too). The load is that of every cs run. midrail_reads counts
the reads whose Q or ERR lay between 0.2 and 0.8 VDD at the sampling time; rail_margin_min_v is the
least distance of a sampled Q or ERR from VDD/2, here in mV. The rows err_miss_flip and
err_clear_flip run at ss and sf, -40 C in the sign-off run, where they read 0 and 0 with the figures of
the table's rows at those points. The table holds all 15
points: `signoff sim signoff/sacol.toml cs --samples 0 --at temp=-40,27,85 --at flip=1` at commit
adedfb8 (the same csamp, benches and sign-off header as the sign-off run), whose fs, 27 C point is
its fs, -40 C deck run at `.temp 27`; rows printed by `flip_row` of docs/datasheet_tables.py.

| point | wrong_without_err | err_at_100mv | points | dv_clear_mv | midrail_reads | rail_margin_min_v, mV |
|---|---|---|---|---|---|---|
| tt -40 C | 0 | 0 | 102 | 30 | 0 | 500 |
| tt 27 C | 0 | 0 | 102 | 32 | 0 | 500 |
| tt 85 C | 0 | 0 | 102 | 34 | 0 | 500 |
| ss -40 C | 0 | 0 | 102 | 28 | 0 | 500 |
| ss 27 C | 0 | 0 | 102 | 32 | 0 | 500 |
| ss 85 C | 0 | 0 | 102 | 34 | 0 | 500 |
| ff -40 C | 0 | 0 | 102 | 30 | 0 | 500 |
| ff 27 C | 0 | 0 | 102 | 34 | 0 | 500 |
| ff 85 C | 0 | 0 | 102 | 38 | 0 | 500 |
| sf -40 C | 0 | 0 | 102 | 28 | 0 | 499 |
| sf 27 C | 0 | 0 | 102 | 36 | 0 | 500 |
| sf 85 C | 0 | 0 | 102 | 38 | 0 | 500 |
| fs -40 C | 0 | 0 | 102 | 26 | 0 | 500 |
| fs 27 C | 0 | 0 | 102 | 30 | 0 | 500 |
| fs 85 C | 0 | 0 | 102 | 36 | 0 | 500 |

## Energy (benches/energy.sp, tt, nominal)

VDDS charge over one CS read (swap back included) times VDDS, less the quiet current over the same
time, on floating 30 fF bitlines set from their own supply, after a first read that puts the capture
latches in a defined state. dv = 100 mV; every measured read gave the right Q with ERR low
(reads_wrong = 0).

| figure, fJ | -40 C | 27 C | 85 C |
|---|---|---|---|
| e_read_fj (the largest of the four reads; the row's figure) | 750.2 | 830.2 | 906.9 |
| data change, data 1 / data 0 | 750.2 / 739.3 | 830.2 / 818.8 | 906.9 / 894.5 |
| same data, data 1 / data 0 | 593.1 / 592.7 | 632.6 / 632.1 | 668.2 / 667.7 |
| first SAE pulse (data change, data 1) | 188.1 | 223.5 | 252.2 |
| its fall | 105.7 | 106.8 | 112.5 |
| swap | 81.4 | 86.1 | 90.5 |
| second SAE pulse | 173.1 | 201.9 | 230.1 |
| its fall | 111.7 | 117.6 | 124.1 |
| swap back | 90.2 | 94.2 | 97.4 |
| e_tail_fj (what the window leaves out) | 0.06 | 0.07 | 0.10 |

Across designs, on the same bench (dv = 100 mV, tt, nominal), each deck run under signoff's header
and .spiceinit: the extracted csamp of commit 2c7ea5f read 647, 723 and 794 fJ at -40, 27 and 85 C;
that of commit f31686b (the cure of issue 6) 737, 820 and 899 fJ (sign-off run of that commit); this
design 750, 830 and 907 fJ, its Q and ERR output stages and D1's buffers adding 8 to 13 fJ. Where
issue 6's 100 fJ go: the review table, "Second review of the plan", case 1.

## Cross-checks (tests/after_signoff, on this run; 11 of 12 pass)

| figure | second simulation or hand calculation | result |
|---|---|---|
| sigma(T1), tt 27 C | input pair alone, sqrt(2) A_VT / sqrt(W L) = 6.30 mV | 7.45 mV, ratio 1.18 (bound 0.7 to 1.7) |
| keep, tt 27 C | (30 - C_in) / (30 + C_in + C_ch), C_in = 5.34 fF (wiring, switch junctions, 0.134 W L Cox of the input gate with TAIL reset), C_ch = 11.35 fF (0.909 W L Cox of an on switch; shares from `benches/diag/gate_share.sp`): 0.528 | 0.600, ratio 1.14 (bound 0.8 to 1.25) |
| Q polarity, ss -40 C | BL 50 mV above BLB gives Q = 1, BLB above BL gives Q = 0 | 1.000 V and 0.000 V |
| t_resolve_ns | the same deck at half the tran step (25 ps) | 1.4545 against 1.4539 ns |
| vos_mv, keep (tt 27 C, sample 1) | the same deck at half the tran step (50 ps) | -6.75 against -6.75 mV, keep 0.5995 against 0.5986 |
| dv_clear_mv (tt 27 C, ss -40 C) | the grid point predicted from the offset bench's ERR band of the same sample | equal in 25 and 29 of 30 samples, one 2 mV step apart in the rest (bound 4 mV) |
| hys_mv (tt 27 C, sample 1) | the lift measured directly: the differential at the end of the second pulse at +-60 mV, with and without the capacitors: 12.08 mV | 14.41 mV, ratio 1.19 (bound 0.6 to 1.6) |
| e_read_fj, e_same_d1_fj (tt 27 C) | hand sum of C VDD^2 over the nodes that toggle (mesial_strobe/energy.py on this run's netlist): 603.7 and 507.3 fJ | ratios 1.38 and 1.25 (bound 0.9 to 1.8) |
| dV = 0 | inside the ERR band of every offset sample | 0 of 450 outside |
| dV = 0, margin | the band's far edge at least 5 mV past 0 in every sample | not met: least far edge 2.2 mV (sf, -40 C; 11.6 mV at ss, -40 C, 14.7 mV at sf, 27 C, 18.7 mV or more elsewhere); a listed miss in tests/after_signoff/test_near_zero.py and a row of signoff/pending |

The far edge is set by decision 2 and the lift. At sf, -40 C the lift gate KA or KB reaches 90% of VDD
4.0 to 4.5 ns after SWT, after the second SAE pulse has started (Design notes), so decision 2 sees
part of the lift; hys_mv, measured at the end of that pulse, is unchanged (16.0 mV mean there).

## Design notes

- At ss and sf, -40 C and VDD = 1.0 V a pfet_01v8 has abs(V_T) near 0.85 to 0.95 V: W = 1 um,
  L = 0.15 um conducts 5.2 and 3.9 uA at V_GS = V_DS = -1.0 V (the kit's models, no mismatch, one
  ngspice operating point), and two in series barely conduct. So the ERR gates are NAND2, with one
  pfet in each pull-up, and the Q and ERR output pfets are 4 um wide. pfet_01v8_lvt is used only where
  it has no VDD across it when idle (SAE = SWT = 0): where its output is high when idle (SAEB, SWTB, G_SWP, EN0B, EN1B, DNB, DPB, GB), where its source
  is SAEI, the latch clock, which is low when idle (DN, DP, SAEW, EN0, EN1), or where it passes G_STR,
  low when idle (KA, KB). Every other pull-up is pfet_01v8.
- The timing of a CS operation is in the table "Timing of a CS operation" above. At sf, -40 C G_STR,
  driven by pfet_01v8, passes 90% of VDD 3.4 to 3.6 ns after SWT, and the lift gate KA or KB 4.0 to
  4.5 ns, so decision 2 sees part of the lift (the cs deck with flip = 1, sf, -40 C, sample 1, its
  first five reads, on the extracted csamp of commit 883a813). Shortening the operation is the energy, speed and idle-current issue's.
- The offset and cs benches run at reltol = 1e-4: at ngspice's default of 1e-3, T1 of tt, 27 C,
  sample 1 moved from 4.75 to 2.75 to 1.75 mV as the step halved twice (benches/offset.sp, header).
  On this csamp at ss, -40 C the cs bench at 1e-3 moved dv_clear_mv by up to 6 mV (samples 1 to 8),
  past the 4 mV of its cross-check against the offset band; with the bitline capacitors to VDDS, a
  200 ps step bound and trtol = 20, sample 16 read one point wrong with ERR low and moved dv_clear_mv
  from 28 to 46 mV. The ERR band's edges lie where the step control matters; no run finer than 1e-4
  and 100 ps was made on this csamp.
- Run times on this machine (8 cores, one thread a run): one offset run (tt, 27 C, sample 1) 17.1 s
  of one core against the plan's 5 s; one cs run 85.6 s against 20 s (two runs on the machine, the
  sign-off run's decks); the whole `.ci/run` on a fresh clone, sign-off run and faults included,
  8683 s wall and 1121 core-minutes against 200 (`/usr/bin/time`: 67263 s user, 315 s system), over
  CI's 7200 s. All three stand in signoff/pending as budgets not met.

# bitcell6t datasheet

bitcell6t is the project's 6T SRAM cell, drawn under the kit's logic rules (no SRAM rule exceptions):
pull-downs XPDL, XPDR and access devices XPGL, XPGR of nfet_01v8, pull-ups XPUL, XPUR of
pfet_01v8. Ports WL BL BLB VDD VSS; storage nodes Q (BL side) and QB, labelled in the layout.
Netlist `cells/bitcell6t.spice`, generated from `cells/bitcell6t.sizing.json`; layout
`layout/magic/bitcell6t.tcl` (devices drawn as rectangles, every W and L read from the JSON), its
abutted 2 x 2 array `layout/magic/bitcell6t_2x2.tcl`.

| device | model | W um | L um | ratio |
|---|---|---|---|---|
| XPDL, XPDR (pull-down) | nfet_01v8 | 0.94 | 0.15 | cell ratio pd / pg = 1.27 |
| XPGL, XPGR (access) | nfet_01v8 | 0.74 | 0.15 | |
| XPUL, XPUR (pull-up) | pfet_01v8 | 0.60 | 0.15 | pull-up ratio pu / pg = 0.81 |

Why these sizes (each tried with the snm and write benches, 30 samples a point, and 100 samples at
sf and fs, -40 C; the sizing JSON's `role` lines keep the figures): the read SNM is far above its row
at every size tried (mean - 3 sigma 94 to 127 mV at sf, -40 C against 50 mV), so the write set the
sizes. With pg 0.55 um and pu 0.42 um a write through the bench's 1.85 kOhm driver took up to 4.4 ns
at fs and 2.7 ns at sf, -40 C: at fs the rising node waits on its weak pull-up, at sf the falling
node on the access device against a strong pull-up. A wider access device and a wider pull-up
together bring every sample at every point within 1.7 ns.

| layout | figure | source |
|---|---|---|
| cell (abutment pitch) | 2.330 x 3.300 um = 7.689 um^2 | `make gds` (layout/magic/bitcell6t.tcl prints it) |
| signoff's bitcell6t.area_um2 (GDS outline: the p-tap implant reaches 0.125 um past the bottom edge, shared with the mirrored row in an array) | 7.98 um^2 | sign-off run below |
| 2 x 2 array | 4.66 x 6.60 um | layout/magic/bitcell6t_2x2.tcl |
| the kit's foundry single-port cell, sky130_fd_bd_sram__sram_sp_cell | 1.200 x 1.580 um = 1.896 um^2 | its abstract view in the kit (SKY130 SRAM build space, LEF SIZE); OpenRAM's documentation, "Bitcells", section "Thin SRAM Bitcells (130nm)", gives the same 1.2 x 1.58 um |
| ratio to the foundry cell | 4.06 | under logic rules, with its own taps |
| csamp width / bitcell6t width | 10.38 / 2.33 = 4.45 | the column-width stretch row (<= 2) is written with sacol; signoff/pending |

Metal: WL on met1 across the cell (poly access gates), VDD on a met1 rail on the top edge shared
with the mirrored row, BL, BLB and VSS on met2 running the cell's height; an n-tap (VDD) and a p-tap
(VSS) in each cell, so that one cell alone passes Magic's full rules and LVS.

Every figure of the rows below comes from `signoff run signoff/sacol.toml` on 2026-12-21 at commit
b421950 (later commits changed no cell, bench or signoff configuration) on the Magic-extracted bitcell6t (parasitics "c"), VDD = 1.0 V, unless a line names another
run; the per-point tables are printed by `python3 docs/datasheet_tables.py --bitcell
build/signoff/sacol --write-points ss_-40` (SNM, write at its row's point) and, for the write at
all 15 points, `python3 docs/datasheet_tables.py --bitcell build/sim_bitcell` on
`signoff sim signoff/sacol.toml snm write -j 6 --corner tt,ss,ff,sf,fs --at temp=-40,27,85 --out
build/sim_bitcell` at commit 014e08b (the same cell and benches).

## Rows (the project's own, signoff/sacol.toml)

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| read_snm | snm.read_snm_mv, WL = BL = BLB = VDD, the smaller lobe's largest square, 30 samples | mean - 3 sigma >= 50 mV | 126.7 mV | sf, -40 C | met at all 15 points |
| hold_snm | snm.hold_snm_mv, WL = 0, BL = BLB = VDD, 30 samples | mean - 3 sigma >= 100 mV | 304.0 mV | fs, 85 C | met at all 15 points |
| write_time | write.flip_ns, WL rising through VDD/2 to the rising storage node through VDD/2, both values, BL or BLB pulled to 0 through 1.85 kOhm on 30 fF | every one of 30 samples <= 2 ns | 1.308 ns | ss, -40 C, sample 1 | met |
| drc, lvs, pex | bitcell6t and bitcell6t_2x2 | clean | | | pass (bitcell6t 6 devices, the 2 x 2 array 24) |

| point | read SNM mean mV | sigma mV | mean - 3 sigma mV | least mV | hold SNM mean mV | sigma mV | mean - 3 sigma mV | least mV |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 212.1 | 11.2 | 178.4 | 183.5 | 430.7 | 5.2 | 415.1 | 419.4 |
| tt 27 C | 219.9 | 11.2 | 186.2 | 191.6 | 419.7 | 6.1 | 401.4 | 405.1 |
| tt 85 C | 227.1 | 11.2 | 193.6 | 199.1 | 400.7 | 7.5 | 378.1 | 384.5 |
| ss -40 C | 219.5 | 11.2 | 185.7 | 190.8 | 436.9 | 5.2 | 421.3 | 425.1 |
| ss 27 C | 226.2 | 11.2 | 192.5 | 197.7 | 427.3 | 6.0 | 409.2 | 412.8 |
| ss 85 C | 232.9 | 11.2 | 199.2 | 204.6 | 412.9 | 7.3 | 391.0 | 396.9 |
| ff -40 C | 203.1 | 11.2 | 169.4 | 174.6 | 421.7 | 5.0 | 406.6 | 410.4 |
| ff 27 C | 212.5 | 11.2 | 179.0 | 184.4 | 406.2 | 6.4 | 386.9 | 391.3 |
| ff 85 C | 219.8 | 11.0 | 186.7 | 192.0 | 380.5 | 8.0 | 356.6 | 364.0 |
| sf -40 C | 159.8 | 11.0 | 126.7 | 132.1 | 370.1 | 9.8 | 340.6 | 346.0 |
| sf 27 C | 168.3 | 11.0 | 135.3 | 140.6 | 386.0 | 9.2 | 358.4 | 363.3 |
| sf 85 C | 176.4 | 11.0 | 143.4 | 148.7 | 397.5 | 7.1 | 376.3 | 379.9 |
| fs -40 C | 266.9 | 11.5 | 232.5 | 237.3 | 387.0 | 11.4 | 352.7 | 367.1 |
| fs 27 C | 272.4 | 11.2 | 238.9 | 243.8 | 362.6 | 11.0 | 329.7 | 343.3 |
| fs 85 C | 272.9 | 10.1 | 242.6 | 248.6 | 336.1 | 10.7 | 304.0 | 317.0 |

Write time at all 15 points (signoff sim at commit 014e08b, 30 samples; the row judges ss, -40 C
only). The slowest sample is sample 1 at every point: the samples draw the same mismatch at every
point, and sample 1 is the weakest writer.

| point | flip_ns median | flip_ns worst | worst sample | samples over 2 ns |
|---|---|---|---|---|
| tt -40 C | 0.488 | 0.612 | 1 | 0 |
| tt 27 C | 0.306 | 0.379 | 1 | 0 |
| tt 85 C | 0.257 | 0.321 | 1 | 0 |
| ss -40 C | 0.951 | 1.308 | 1 | 0 |
| ss 27 C | 0.453 | 0.562 | 1 | 0 |
| ss 85 C | 0.349 | 0.439 | 1 | 0 |
| ff -40 C | 0.287 | 0.344 | 1 | 0 |
| ff 27 C | 0.214 | 0.264 | 1 | 0 |
| ff 85 C | 0.192 | 0.238 | 1 | 0 |
| sf -40 C | 1.025 | 1.676 | 1 | 0 |
| sf 27 C | 0.336 | 0.431 | 1 | 0 |
| sf 85 C | 0.231 | 0.275 | 1 | 0 |
| fs -40 C | 0.578 | 0.952 | 1 | 0 |
| fs 27 C | 0.468 | 0.732 | 1 | 0 |
| fs 85 C | 0.421 | 0.647 | 1 | 0 |

## Read current (`mesial-strobe cell`, the packaged fits)

`make fits` at commit ca422dd: `mesial-strobe cell --mc 40 --seed 1` on the schematic at the three
sets of the study, 80 read currents each (out of BL with Q = 0 and out of BLB with QB = 0 of 40
instances, WL = BL = BLB = VDD, DC after a write). Files `mesial_strobe/data/<set>.json`.

| set | fit kept | median uA | sigma uA | loglik normal / lognormal | -3 sigma uA | 5-sigma low quantile uA | lognormal's 5-sigma quantile uA | os5 mV | tau ps | t0 median / -3 sigma ps | mismatch-off cell uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.0 V, -40 C | normal | 15.26 | 2.61 (17.1%) | -190.2 / -192.6 | 7.43 | 2.21 | 6.14 | 49.5 | 26.88 | 28.3 / 39.7 | 15.47 |
| tt, 1.0 V, 27 C | normal | 24.45 | 3.12 (12.7%) | -204.4 / -206.2 | 15.10 | 8.87 | 12.56 | 49.9 | 6.75 | 30.0 / 37.5 | 24.65 |
| ff, 0.9 V, 85 C | normal | 17.74 | 2.52 (14.2%) | -187.5 / -189.6 | 10.18 | 5.14 | 8.40 | 48.4 | 11.31 | 26.6 / 37.1 | 17.93 |

- tau = t_5s / 25 with t_5s = 30 fF x os5 / I_5s (the plan, section 2); os5 = abs(mean) + 5 sigma of
  csamp's offset at the point (`mesial_strobe/data/csamp_offset.json`, from the sign-off run of
  commit f31686b and, at ff, 0.9 V, 85 C, `signoff sim ... offset --corner ff --at vdd=0.9 --at
  temp=85 --samples 30`).
- The normal fit is kept at all three sets by about 2 units of log-likelihood, and its 5-sigma
  quantile lies 1.6 to 2.8 times below the lognormal's: tau, and with it every step count, rests on
  a choice that 80 samples barely make. At ss, -40 C this puts tau (26.9 ps) above tt's (6.8 ps) by
  a factor of 4, while the median currents differ by 1.6. Noted for the model's issue.
- Second simulation: one deck of 40 instances against 40 one-instance runs (seeds 1 to 40), ss,
  -40 C: means and sigmas agree within their sampling error (`tests/test_cell.py`).
- The median against a transient read of the same cell (mismatch off) on a 30 fF BL held at VDD
  until the cell is in its DC state, C_BL dV/dt over BL's first 15 to 45 mV: 0.982 of the median at
  tt, 27 C and 0.998 at ss, -40 C (`tests/test_cell.py`). With the WL stepped on instead, the first
  tens of ps read 7.9% (tt) and 12.1% (ss) above the DC current, since the 50 ps WL edge kicks QB
  about 50 mV above VDD through the BLB access device's overlap; kept as a listed miss in
  `tests/test_pulse.py`.
- With `--extracted` (the extracted cell of this run's layout) at tt, 27 C: median 24.16 uA, t0 31.2
  / 40.3 ps.
- Run time of `mesial-strobe cell --corner ss --vdd 1.0 --temp -40 --mc 40 --jobs 1`: 11.5 s of one
  core (10.75 s user, 0.73 s system, /usr/bin/time, commit ca422dd) against the plan's 30 s; with
  `--mc 400`: 278 s of one core (275 s user, 3 s system, 1.9 GB; 5 min 26 s wall on a loaded machine), median 15.25 uA, tau 25.5 ps.

## Effective WL pulse width (h(t) and t0)

C_BL is each bitline's load beside csamp. csamp's own input capacitance adds to it, and is not in
h(t) or tau.

dV against the WL pulse width at the far end of a row of 16 cells at csamp's 10.38 um pitch: met1,
0.14 um wide, 166 um, 148.3 ohm and 22.4 fF (the kit's Magic tech file, typical), the other 15 cells
on it through their access devices; 50 ps edges at the driver, the width its 50% width. h =
dV x 30 fF / I (I the cell's own DC current); t0 is the least-squares offset of h = width - t0 over
the widths of at least 100 ps with dV up to 100 mV. The -3 sigma cell is the mismatch-off cell with
its BL access device's gate lowered (105, 101 and 107 mV at the three sets) until its DC current is
the fit's -3 sigma quantile. At tt, 27 C (interpolated from the packaged table, which holds 37 and
33 widths from 6.7 to 169 ps):

| 50% width ps | 25 | 50 | 75 | 100 | 125 | 150 |
|---|---|---|---|---|---|---|
| median cell: dV mV / h ps | 0.07 / 0.1 | 12.28 / 14.9 | 35.0 / 42.6 | 56.9 / 69.2 | 78.2 / 95.1 | 99.1 / 120.6 |
| -3 sigma cell: dV mV / h ps | 0.01 / 0.0 | 4.89 / 9.7 | 18.3 / 36.3 | 31.3 / 62.2 | 44.1 / 87.6 | 56.7 / 112.6 |

A 150 ps pulse delivers the current of a 121 ps ideal one (20% short); the model interpolates the
table (each retry a pulse of its own), t0 is its linear summary. `tests/test_pulse.py` re-simulates
dV a third of the way between the table's points (within 5%) and shows that a slope-only prediction
fails the same check.

## Second calculations

| figure | second simulation or hand calculation | result |
|---|---|---|
| read and hold SNM, tt 27 C, mismatch off | the two half-cells as separate circuits, both VTCs, each lobe's largest square by a direct search (`mesial_strobe/butterfly.py`; plot `docs/bitcell6t_butterfly.png`) | bench 230.8 / 426.0 mV (read / hold) against 230.5 / 426.0 mV from the half-cells (bound 2 mV: the search counts whole 0.5 mV pixels) |
| flip_ns, ss -40 C, mismatch off | t = C_QB (VDD/2) / I_pu, charge of the rising node over its pull-up's current (`mesial_strobe/write_estimate.py`) | C_QB = 3.00 fF, I_pu = 1.79 uA: 0.839 ns against the bench's 0.731 ns, ratio 1.15 (bound: a factor of 2 either way); at sf, -40 C the estimate (1.70 ns against 0.73 ns, 2.3 times), which leaves out the charge that the access device passes from BLB, stands as a listed miss in `tests/test_write_estimate.py` |
| read_snm_mv through the tool's runner | the same deck through `signoff sim` | equal within 0.01 mV (`tests/test_tool_vs_signoff.py`) |

## Leakage

Standby current of one cell, WL = 0, BL = BLB = VDD, from VDD, BL and BLB together
(`python3 benches/diag/run_leak.py tt 27 [netlist]`, mismatch off): 27.2 pA at tt, 27 C for either
stored value, the same on the schematic and on the extracted cell of this run's layout. Sixteen cells
of a column: 0.44 nA of the column's 10 nA.
