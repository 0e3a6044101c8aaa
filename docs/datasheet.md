# csamp datasheet

csamp is the sense amplifier of one column: four pfet_01v8_lvt swap switches (3 x 0.5 um, SWT,
break-before-make), a StrongARM latch (nfet_01v8_lvt input pair 3 x 0.5 um and tail, pfet_01v8_lvt
loads and resets, and a TAIL reset pfet), output buffers, SAE and SWT input buffers on VDDS, two
dual-rail capture latches keyed by the SWT state (C1 = SWT 0 decision = Q, C2 = SWT 1 decision),
ERR = NOT(A1 B2 + B1 A2), so that a decision still unresolved at the end of its SAE pulse reads as
agreement, ERR = 1, and csamp_hys, the hysteresis of the second decision: while the straight pair is
off, a MOS capacitor on the bitline of Q's losing side lifts it by about 15 mV, so that a column whose
two decisions' offsets differ by less than the lift flags dV = 0 (docs/review.md, second review,
case 1). Ports BL BLB SAE SWT Q ERR VDDS VSS. Netlist `cells/csamp.spice`, generated from
`cells/csamp.sizing.json` (hand sizing; the `size` command takes over in step 4 of the plan); layout
`layout/magic/csamp.tcl`.

Every figure below comes from one run unless a line names another: `signoff run signoff/sacol.toml`
on 2026-12-21 at commit f31686b (later commits changed only docs, tests and signoff/pending), on the
Magic-extracted csamp (parasitics "c"), VDD = VDDS = 1.0 V, 8 cores. Its last line:
`SIGNOFF OPEN sacol (not signed off)`; the open items are in `signoff/pending`. The per-point tables
are printed by `python3 docs/datasheet_tables.py build/signoff/sacol` from that run's logs.

## Rows of the specification

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| offset | offset.vos_mv, abs(mean) + 3 sigma, 30 samples | within +-45 mV | -34.55 mV | fs, 85 C | met at all 15 points |
| resolve | resolve.t_resolve_ns, 50 mV, worse polarity | <= 1.5 ns | 1.454 ns | ss, -40 C | met |
| err_miss | cs.wrong_without_err, 0 to 100 mV, both data values | 0 | 0 | all 450 samples | met |
| err_clear | cs.err_at_100mv | 0 | 0 | all 450 samples | met |
| err_sweep_points | cs.points | >= 102 | 102 | all 450 samples | met |
| err_clear_ss_m40 (the project's) | cs.err_at_100mv, nominal | 0 | 0 | ss, -40 C | met |
| energy | energy.e_read_fj, one CS read at dv = 100 mV | <= 150 fJ | 899.0 fJ | tt, 85 C | not met (737.5, 820.4, 899.0 fJ at -40, 27, 85 C); signoff/pending |
| the others | | | | | cells or benches not built yet, see signoff/pending |

| check | result |
|---|---|
| drc (KLayout deck and Magic full rules) | pass, no violation |
| lvs (Magic and netgen) | pass, 108 devices and 8 ports match |
| pex | pass, 189.4 fF of wiring |
| faults | tail_min caught by spec:resolve (2.919 ns at ss, -40 C); bl_blb_short caught by lvs (BL and BLB shorted); swt_low caught by spec:err_clear_ss_m40 (ERR high at 100 mV in 2 of 2 reads) |
| size (GDS bounding box) | 10.38 um x 67.27 um = 698.2 um^2 (csamp_core 9.37 x 16.97 um, csamp_hys 9.32 x 5.82 um, csamp_logic 10.38 x 44.09 um, stacked) |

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
| tt -40 C | -2.73 | 9.00 | 29.7 | 5.6 | 0.624 | 14.1 | 23.8 | 0 |
| tt 27 C | -2.70 | 9.43 | 31.0 | 5.1 | 0.600 | 14.6 | 26.1 | 0 |
| tt 85 C | -2.50 | 9.65 | 31.4 | 4.5 | 0.579 | 15.6 | 27.1 | 0 |
| ss -40 C | -2.55 | 9.38 | 30.7 | 6.1 | 0.659 | 14.0 | 22.3 | 0 |
| ss 27 C | -2.85 | 9.94 | 32.7 | 5.4 | 0.597 | 14.2 | 26.2 | 0 |
| ss 85 C | -2.65 | 9.87 | 32.3 | 5.0 | 0.571 | 14.7 | 28.1 | 0 |
| ff -40 C | -2.58 | 8.60 | 28.4 | 5.1 | 0.624 | 14.5 | 24.0 | 0 |
| ff 27 C | -2.47 | 9.17 | 30.0 | 4.5 | 0.600 | 15.7 | 27.2 | 0 |
| ff 85 C | -2.38 | 9.69 | 31.5 | 4.1 | 0.526 | 16.5 | 31.2 | 0 |
| sf -40 C | -2.82 | 8.22 | 27.5 | 7.6 | 0.679 | 16.1 | 19.4 | 0 |
| sf 27 C | -2.95 | 8.88 | 29.6 | 6.6 | 0.599 | 15.9 | 30.0 | 0 |
| sf 85 C | -2.88 | 9.65 | 31.8 | 5.3 | 0.565 | 16.4 | 32.6 | 0 |
| fs -40 C | -2.58 | 9.16 | 30.1 | 4.7 | 0.628 | 12.8 | 20.3 | 0 |
| fs 27 C | -2.58 | 9.80 | 32.0 | 4.0 | 0.603 | 14.3 | 25.7 | 0 |
| fs 85 C | -2.32 | 10.74 | 34.6 | 3.5 | 0.435 | 13.5 | 31.2 | 0 |

hys_mv ranges from 11.9 to 17.4 mV over the 450 samples. keep falls at 85 C (fs most): the bitlines
float for the whole 18 ns operation and the off swap switches leak the differential away; it is the
figure of this bench's timing, not of a read at the slice's own.

## cs bench (ERR sweep), per point (30 samples each)

One transient of 102 CS operations, 0 to 100 mV in 2 mV steps, both data values, each from freshly
set floating 30 fF bitlines. dv_clear_mv is the smallest swept abs(dV) from which ERR stays low.

| point | wrong_without_err, sum | err_at_100mv, sum | points, least | dv_clear_mv, worst | dv_clear_mv, median |
|---|---|---|---|---|---|
| tt -40 C | 0 | 0 | 102 | 50 | 36 |
| tt 27 C | 0 | 0 | 102 | 56 | 40 |
| tt 85 C | 0 | 0 | 102 | 60 | 43 |
| ss -40 C | 0 | 0 | 102 | 50 | 34 |
| ss 27 C | 0 | 0 | 102 | 56 | 40 |
| ss 85 C | 0 | 0 | 102 | 62 | 44 |
| ff -40 C | 0 | 0 | 102 | 50 | 36 |
| ff 27 C | 0 | 0 | 102 | 56 | 41 |
| ff 85 C | 0 | 0 | 102 | 66 | 47 |
| sf -40 C | 0 | 0 | 102 | 50 | 33 |
| sf 27 C | 0 | 0 | 102 | 56 | 41 |
| sf 85 C | 0 | 0 | 102 | 64 | 47 |
| fs -40 C | 0 | 0 | 102 | 50 | 34 |
| fs 27 C | 0 | 0 | 102 | 54 | 38 |
| fs 85 C | 0 | 0 | 102 | 74 | 49 |

Worst dv_clear_mv: 74 mV at fs, 85 C, sample 6. The nearest that any sampled Q or ERR came to VDD/2
was 0.33 V (rail_margin_min_v); no read ended mid-rail.

## Energy (benches/energy.sp, tt, nominal)

VDDS charge over one CS read (swap back included) times VDDS, less the quiet current over the same
time, on floating 30 fF bitlines set from their own supply, after a first read that puts the capture
latches in a defined state. dv = 100 mV; every measured read gave the right Q with ERR low
(reads_wrong = 0).

| figure, fJ | -40 C | 27 C | 85 C |
|---|---|---|---|
| e_read_fj (the largest of the four reads; the row's figure) | 737.5 | 820.4 | 899.0 |
| data change, data 1 / data 0 | 737.5 / 729.0 | 820.4 / 810.5 | 899.0 / 888.5 |
| same data, data 1 / data 0 | 593.2 / 592.8 | 632.4 / 632.2 | 668.2 / 667.8 |
| first SAE pulse (data change, data 1) | 186.1 | 216.6 | 245.0 |
| its fall | 100.0 | 106.1 | 111.9 |
| swap | 82.5 | 87.3 | 91.8 |
| second SAE pulse | 169.2 | 199.0 | 229.3 |
| its fall | 110.3 | 118.0 | 124.4 |
| swap back | 89.4 | 93.4 | 96.6 |
| e_tail_fj (what the window leaves out) | 0.20 | 0.21 | 0.26 |

Before and after the cure of issue 6, on the same bench (dv = 100 mV, tt, nominal), each deck run under
signoff's header and .spiceinit: the extracted csamp of commit 2c7ea5f read 647, 723 and 794 fJ at
-40, 27 and 85 C; this design 737, 820 and 899 fJ (+13 to 14%). Where the 100 fJ go: docs/review.md,
second review, case 1.

## Cross-checks (tests/after_signoff, on this run; all 12 pass)

| figure | second simulation or hand calculation | result |
|---|---|---|
| sigma(T1), tt 27 C | input pair alone, sqrt(2) A_VT / sqrt(W L) = 6.30 mV | 9.43 mV, ratio 1.50 (bound 0.7 to 1.7; half the measured sigma would pass, a repair of the energy, speed and idle-current issue) |
| keep, tt 27 C | (30 - C_in) / (30 + C_in + C_ch), C_in = 5.34 fF (wiring, switch junctions, 0.134 W L Cox of the input gate with TAIL reset), C_ch = 11.35 fF (0.909 W L Cox of an on switch; shares from `benches/diag/gate_share.sp`): 0.528 | 0.600, ratio 1.14 (bound 0.8 to 1.25) |
| Q polarity, ss -40 C | BL 50 mV above BLB gives Q = 1, BLB above BL gives Q = 0 | 0.999 V and 0.000 V |
| t_resolve_ns | the same deck at half the tran step (25 ps) | 1.4543 against 1.4537 ns |
| vos_mv, keep (tt 27 C, sample 1) | the same deck at half the tran step (50 ps) | 2.25 against 1.75 mV (one 0.5 mV bracket, the bound), keep 0.6026 against 0.6014 |
| dv_clear_mv (tt 27 C, ss -40 C) | the grid point predicted from the offset bench's ERR band of the same sample | equal in 23 and 26 of 30 samples, one 2 mV step apart in the rest (bound 4 mV) |
| hys_mv (tt 27 C, sample 1) | the lift measured directly: the differential at the end of the second pulse at +-60 mV, with and without the capacitors: 12.15 mV | 14.61 mV, ratio 1.20 (bound 0.6 to 1.6) |
| e_read_fj, e_same_d1_fj (tt 27 C) | hand sum of C VDD^2 over the nodes that toggle (mesial_strobe/energy.py on this run's netlist): 588.3 and 507.7 fJ | ratios 1.39 and 1.25 (bound 0.9 to 1.8) |
| dV = 0 | inside the ERR band of every offset sample, far edge at least 5 mV past 0 | 0 of 450 outside; least far edge 19.4 mV (sf, -40 C) |

## Design notes

- At ss and sf, -40 C and VDD = 1.0 V a pfet_01v8 has abs(V_T) near 0.85 to 0.95 V and conducts a few
  uA per um. pfet_01v8_lvt is used only where it has no VDD across it when idle (SAE = SWT = 0):
  where its output is high when idle (SAEB, SWTB, G_SWP, EN0B, EN1B, DNB, DPB, GB), where its source
  is SAEI, the latch clock, which is low when idle (DN, DP, SAEW, EN0, EN1), or where it passes G_STR,
  low when idle (KA, KB). Every other pull-up is pfet_01v8.
- The benches give 4 ns SAE pulses and 3.5 ns from SWT to the second pulse (the swap through the
  pfet_01v8-driven G_STR and the lift end about 3 ns after SWT at sf, -40 C); a CS operation of the cs
  bench is 19.3 ns. Shortening it is the energy, speed and idle-current issue's.
- The offset and cs benches run at reltol = 1e-4: at ngspice's default of 1e-3, T1 of tt, 27 C,
  sample 1 moved from 4.75 to 2.75 to 1.75 mV as the step halved twice (benches/offset.sp, header).
- Run times on this machine (8 cores, one thread a run): one offset run (tt, 27 C, sample 1) 13.2 s
  of one core against the plan's 5 s; one cs run 46.0 s against 20 s; the whole `signoff run`,
  faults included, 62 min wall and 486 core-minutes against 200 (`/usr/bin/time`: 29008 s user,
  183 s system). All three stand in signoff/pending as budgets not met.
