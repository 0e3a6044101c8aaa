# Review table

One row for each finding of the design review, by its id. "Covers it" names
the test, the netlist, the bench or the `signoff run` row that answers the
finding in this project; a finding not answered yet names the step of the
plan, section 13, that will answer it. "Covered" means the named test or run
passed in the sign-off run of 2026-12-21 that docs/datasheet.md reports.

| id | finding | what covers it in this project | status |
|---|---|---|---|
| O1, L2 | At each SWT edge the latch inputs share charge with the bitlines, so the second decision sees k * dV (k about 0.7 to 0.8 at 30 fF); the model with k = 1 underestimates DER and the growth of corrected reads. | Offset bench part: covered by `benches/offset.sp`, which measures both trip points and the kept fraction in the real CS sequence (`vos_mv` = T1, `t2_mv`, `keep`), run by `signoff run` on the offset row. Model with (T1, T2, g): step 5. Input pair chosen by D(t_opt) against k: step 4. | covered (offset bench: T1, T2 and keep at 15 points x 30 samples); not yet: steps 4, 5 |
| O2 | `size` wrote its sizes where the netlist, the layout and make did not read them, so new sizes were ignored silently. | Covered by `tests/test_netlist.py`: it regenerates `cells/csamp.spice` from `cells/csamp.sizing.json` and requires the committed bytes; `make netlists` and `make gds` read that one JSON. `make sizing` (`size --out cells`): step 4. | covered |
| O3 | The switch rule (R_on * C_in under 10% of a step with under 5 mV injection) could not be met by a pfet_01v8_lvt at L = 0.35 um. | Not yet. Step 4: `size` sizes the switches to settle the differential to 1% within the sequence's window and keeps the differential injection under 2 mV. Step 2: the `cs` bench runs the break-before-make swap. | not yet |
| O4 | Study check (b) compared the model with itself: r = 4 steps against a real rest of about 1 ns moved t_opt by 3 to 4 steps. | Not yet. Step 5: `der` prints r in ns and says when r is shorter than the measured rest. Step 8: check (b) runs the real loop on the slice at t_opt +- 3 with the measured r, k and g. | not yet |
| O5 | SAE and SWT driven by bench sources charge about 25 fF of gates per read (30 to 50 fJ) that never flows through VDDS, so the energy row misses it. | Covered by the netlist `cells/csamp.spice`: SAE and SWT enter through inverters on VDDS inside csamp (the SAE and SWT ports drive one gate pair each). The energy row that reads it: step 2. | covered (netlist); energy row not yet |
| L1 | Near dV = 0 the two decisions carry slightly different offsets; a sample whose two offsets straddle 0 reads wrong with ERR low (about 1.7% per sample and point). | Covered by the err_miss row on `benches/cs.sp` (15 points x 30 samples, every sample; the sign-off run of docs/datasheet.md) and `tests/after_signoff/test_near_zero.py` (dV = 0 inside every offset sample's ERR band, its far edge at least 5 mV past 0). The design: the latch's reset ends before the swap, a TAIL reset, 3 x 0.5 um switches, and the hysteresis of the second decision (csamp_hys); see the second review, case 1, below. | covered |
| L3 | The tail_min fault may not be caught: a 0.42 um tail may still resolve within 1.5 ns, nf > 1 hides the minimum, and a latch that never crosses voids the run. | Covered by the `[[fault]] tail_min` entry of the sign-off configuration (the tail at W = 0.42 um, nf = 1, m = 1; must fail spec:resolve) and `benches/resolve.sp`, which prints its 10 ns window when the latch has not crossed. Caught by the figure: 2.551 ns against 1.5 ns at ss, -40 C. Resolve time of the minimum tail recorded by `size`: step 4. | covered |
| L4 | swt_low taken literally ties a driven port to VSS; the bench source fights the short and the run is void. | Covered by the `[[fault]] swt_low` entry: `tests/faults/swt_low.patch` takes the input of the break-before-make NAND BM2 off SWTI and ties it to VSS in `mesial_strobe/netlist.py` and in `layout/magic/csamp_logic.tcl`, so the crossed pair never closes while the SWT port stays on its buffer; it must fail spec:err_clear_ss_m40, and the sign-off run caught it by that row's figure. | covered |
| L5, B3 | The study's 320 words shared 16 latches per slice sample (about 20 independent draws), and sigma_os from 30 samples (+-13%) moves DER at 5% by a factor of 3. | Not yet. Step 8: one word per slice sample, bootstrap over samples, model inputs from 500 offset samples at each set. | not yet |
| L (minor) | The timing include and the packaged fits could go stale; the klayout.db fallback's raw XOR differs by Magic's derived layers. | The packaged fits of `cell`: `tests/test_cell.py` regenerates `mesial_strobe/data/ss_1.0v_-40c.json` and requires the committed bytes (issue 7). Not yet: the fits of `size` (step 4), `benches/timing_ss_m40.inc` (step 7), the XOR on drawn layers and `signoff extract` on the fallback's GDS (step 6). | covered for `cell`'s fits; the rest not yet |
| L (added) | At the tool's t the correction loop may never run in the pattern benches, so nothing exercises extended reads. | Not yet. Step 7: the project row `loop` (t = 2 steps, at least 16 extended reads, no read error). | not yet |
| B1 | swt_low aimed at the locked err_clear row re-runs 450 `cs` runs on a fault's share of the cores: 86 to 191 min. | Covered by the project row `err_clear_ss_m40` in `signoff/sacol.toml` (one cs run at ss, -40 C, nominal), the target of swt_low; the locked err_clear row is judged in full in the main pass. | covered |
| B2 | Nothing was budgeted for a 2-core machine (about 150 min or more). | Not yet. Step 7, when the slice benches complete the run: the full `signoff run` timed against 400 core-minutes. From step 1 on, `.ci/run` prints the core count and the wall time of each run. | not yet |
| B4 | The study did not fit a session or an issue, and any source change made it stale. | Not yet. Step 8: one issue per set, counts appended per sample, a hash over only what the counts depend on. | not yet |
| B5 | A 20% sizing margin on offset was smaller than the spread of a 30-sample 3-sigma estimate plus the fit's 10%: a point near the limit failed by seed in about a third of runs. | Covered by the offset row as measured by `signoff run`: 15 points (5 corners x 3 temperatures) x 30 samples, 3 sigma within +-45 mV: met, worst 27.9 mV at fs, 85 C in the sign-off run of e3f7f6c (34.6 mV before issue 15, 44.1 mV with the 2 x 0.5 um pair of issue 2), a 23% margin chosen in cells/csamp.sizing.json, not computed from 1.41 x sigma as the fix asks. Sizing with 1.41 x sigma by `size`: step 4. | covered (row met); margin not yet (step 4) |
| B (extra) | `cs` printed only counts; signoff refuses a mismatch row whose samples all print the same. | Covered by the benches, each printing an analog figure: `benches/offset.sp` (`vos_mv`, `t2_mv`, `keep`, `hys_mv`, the ERR edges), `benches/resolve.sp` (`t_resolve_ns`, `q_bl_high_v`, `q_blb_high_v`), `benches/cs.sp` (`dv_clear_mv`, `rail_margin_min_v`); signoff accepted the offset and cs rows' samples as differing in the sign-off run of docs/datasheet.md. | covered |
| B (minor) | March C- on slice16 takes about 30 min, at signoff's default time-out. | Not yet. Step 7: `minutes = 45` on the slice benches. | not yet |
| issue 15 | Under an inv_1 and 5 fF, Q and ERR settled late at sf, -40 C; the lift took Q's sign; near-zero reads went wrong unflagged. | NAND2 ERR, output inverters, lift sign from C1; flip rows. | met; near-zero margin listed |
| issue 17 | The datasheet omitted the conditions behind its figures: CS timing, SAE and SWT edges, where resolve is taken, what C_BL holds. | Timing table, edge note, resolve cell, C_BL notes in the datasheet and README | covered (documents) |

## Second review of the plan

Cases from a second reading of the plan and the specification, each checked here by the shortest
simulation that shows it.

| case | finding | what was run | result | status |
|---|---|---|---|---|
| 1 | The plan's second cure for the near-zero miss, a deliberate systematic offset, leaves columns whose own random offset cancels it: their two decisions then straddle dV = 0, and 30 draws can miss them, so err_miss may pass while the fault ships. | The offset bench's ERR edges (err_lo_mv, err_hi_mv) of every sample, in the sign-off run: a sample whose band does not hold dV = 0 reads one data value wrong with ERR low at 0 mV. | Held: 71 of 450 samples (1 to 10 per point) leave dV = 0 unflagged, with no systematic offset added; T2 scatters about -T1/k by more than T2 - T1 alone suggests. | built: the near-zero ERR design of issue 6 (section below) meets err_miss at 15 points x 30 samples in the sign-off run of docs/datasheet.md, and tests/after_signoff/test_near_zero.py passes there; no deliberate offset is used |
| 2 | The model flags a bit only between T1 and T2, while the late-decision detector also flags decisions that resolve too late; a model DER of 5% can be 13% in the circuit. | The offset bench now also finds, for each sample, the dV on each side beyond which ERR stays low (err_lo_mv, err_hi_mv). One nominal run, `signoff sim signoff/sacol.toml offset --corner ss --at temp=-40 --samples 0` (extracted): T1 = -1.25 mV, T2 = 3.63 mV, ERR band -2.5 to 3.88 mV, so the band reaches 1.25 mV past T1. | Held in this circuit too: the captures close at the end of the SAE pulse, and a decision not resolved by then raises ERR. | fixed in the bench (it prints the edges); the model's p_n from those edges is not built yet: signoff/pending, mesial:model:err_edges (step 5) |
| 3 | dV was taken as proportional to the WL pulse width, but a pulse of a few edge times delivers full current for only part of it, and a slope-only check of `cell` cannot see that. | `mesial-strobe cell` simulates dV against the WL pulse width (50 ps edges at the driver, through the met1 WL of a row of 16 cells at csamp's 10.38 um pitch) and records h(t) = dV C_BL / I and its linear summary t0 for the median and a -3 sigma cell (`mesial_strobe/pulse.py`); `make fits` at the three sets. `tests/test_pulse.py` re-simulates dV between the table's points (within 5%) and shows that a slope-only prediction fails the same check. | Held: at tt, 27 C a 50 ps pulse (50% width) gives h = 15.0 ps, a 100 ps pulse 69.2 ps and a 150 ps pulse 120.6 ps (20% short); t0 = 28.2, 29.9 and 26.6 ps for the median cell and 39.6, 37.4 and 37.1 ps for the -3 sigma cell at ss, 1.0 V, -40 C; tt, 1.0 V, 27 C; ff, 0.9 V, 85 C (the packaged fits of `mesial_strobe/data/`, schematic). | built in `cell` (issue 7); the model's use of h(t) comes with `der` (signoff/pending, mesial:cli:der) |

### Case 1 in the circuit: what moved T2 (issue 6)

Issue 6 read the sign-off run of commit 0740064 as: the latch inputs float while the input pair and the
swap gates move, and the input pair's mismatch turns that common-mode motion into a random differential.
The what-if runs below were made by `benches/diag/whatif.py` (commands in benches/diag/README.md) on the
netlist that `signoff extract` gives for commit 2c7ea5f, under signoff's run header and .spiceinit, at
ss, -40 C; "18 runs" is the nominal run and seeds 1 to 16 and 21, "30 runs" seeds 1 to 30.

Swap deck (`benches/diag/swap.sp`, dV = 0, 18 runs): what the swap adds to the bitline differential that
decision 2 sees (d2_mv - d0_mv).

| variant | SWT after SAE falls | SAEI falls after SAE | added by the swap, sigma / largest |
|---|---|---|---|
| as built | 1.5 ns | 1.47 ns | 9.8 / 21.7 mV |
| as built | 4 ns | 1.47 ns | 2.2 / 5.2 mV |
| equaliser across INP, INN while both pairs are off (ideal gate) | 4 ns | 1.47 ns | 2.3 / 5.3 mV |
| TAIL reset pfet | 1.5 ns | 1.48 ns | 7.7 / 16.3 mV |
| TAIL reset and equaliser | 4 ns | 1.48 ns | 2.5 / 6.2 mV |
| SAEB pull-up and SAEI pull-down 4 um (fast_saei) | 1.5 ns | 0.59 ns | 2.4 / 5.2 mV |

Offset deck of commit 2c7ea5f (30 runs): the spread of T2 about -T1/keep, keep, and the samples whose
ERR band does not hold dV = 0.

| variant | sigma of T2 + T1/keep | keep | dV = 0 unflagged |
|---|---|---|---|
| as built | 15.7 mV | 0.844 | 7 of 30 |
| fast_saei | 9.9 mV | 0.640 | 1 |
| fast_saei, switches matched ideal 20 kOhm | 3.0 mV | 0.665 | 1 |
| the same and the TAIL reset | 1.2 mV | 0.834 | 0 |
| fast_saei, switches 0.42 / 2 / 4 um wide (L 0.35) | 19.9 / 6.4 / 6.4 mV | 0.667 / 0.613 / 0.558 | 9 / 1 / 2 |
| fast_saei, switches 2 x 0.35 um, TAIL reset | 5.3 mV | 0.739 | 3 |
| fast_saei, switches 3 x 0.5 um, TAIL reset | 5.8 mV | 0.695 | 3 |
| fast_saei, switches open while SAE is high (latch inputs isolated, ideal gate drive) | 22.9 mV | 0.637 | 2 |

What this shows:
- The reading holds in its first half: INP and INN rise 0.3 to 0.45 V and part of their difference lands on
  the bitlines. The cause is that the latch's reset runs into the swap. SAEI falls 1.47 ns after SAE at
  ss, -40 C (a 1 um nfet pulls it down against the drains of the 28 um pfet), so TAIL climbs through the
  input pair (0 to about 0.6 V) while G_STR is turning the straight pair off, and the input pair's channel
  charge, mismatched, returns through half-open switches. A reset that ends before the swap (SWT 4 ns
  after SAE, or SAEI falling in 0.59 ns) takes the swap's step from 9.8 to 2.2 to 2.4 mV sigma; an
  equaliser during the floating interval then gains nothing.
- What remains after that (T2 + T1/keep sigma 9.9 mV) is mostly the swap switches themselves. Decision 1
  sees the bitlines through the straight pair, decision 2 through the crossed pair, and the latch's kick
  (its input pair draws its channel charge through them: the 95 mV common-mode drop) leaves on INP and
  INN a differential set by each pair's on-resistance mismatch. Matched ideal switches cut the spread to
  3.0 mV, 1.2 mV with the TAIL reset; wider switches cut it until the swap's own channel-charge mismatch,
  which grows with W, takes over (6.4 mV at 2 and 4 um). Isolating the latch inputs while SAE is high
  makes it worse here (22.9 mV): the switches' channel charge then lands on C_in alone.
- So no switch size brings the two decisions' offsets within the spread that 450 samples need: about
  5 to 6 mV sigma (3.5 to 4 mV at the latch inputs, k near 0.7) remains. The flagged band has to hold
  dV = 0 by a mechanism of its own.

The cure (cells/csamp.spice from commit ef7a652 on): SAEI falls within 0.6 ns of SAE (SAEB pull-up and
SAEI pull-down 4 um); a TAIL reset pfet; swap switches 3 x 0.5 um (at L = 0.35 um an off pfet_01v8_lvt
leaks the bitline differential away within a few ns at fs and ff, 85 C: from 100 mV to 26 mV in 8 ns at
fs, 85 C, against 74 mV at L = 0.5 um and 2 um wide); and hysteresis of the second decision (csamp_hys):
while the straight pair is off, a MOS capacitor lifts the bitline on decision 1's losing side by about 15 mV, so
that decision 2 leans towards agreeing with decision 1 whatever the column's offset, and a column whose
two offsets differ by less than the lift flags dV = 0. This is not the deliberate systematic offset that
case 1 rejects: its sign follows decision 1, so no random offset can cancel it. The lift is charge on the
bitline itself; it leaves with the swap back on the same bitline. Rejected: the late-decision detector.
Its band is the input at which the latch's resolve time meets a deadline, so it moves exponentially with
any error of the deadline against the latch's regeneration: the resolve deck at 50, 20, 10 and 5 mV
(fast_saei_sw3x0.5_tail_reset, nominal, the 15 points) gives 0.55 to 1.68 ns at 50 mV and 0.70 to
2.43 ns at 5 mV, the step from 10 to 5 mV ranging from 0.04 ns (fs, 85 C) to 0.62 ns (ss, -40 C): one
deadline 20% off at fs, 85 C (0.19 ns, against a regeneration time constant of 0.05 ns there) moves the
band by a factor of about 40.

What the extracted layout and the sign-off runs changed after that:
- The lift's sign, D1, runs about 60 um to csamp_hys on met4 (13 fF of wire). It is A1, the capture
  latch of decision 1, through two inverters of its own: settled before SWT rises, and neither that
  wire nor any load on Q reaches the latch; Q and ERR have output stages of their own. The benches
  give 3.5 ns from SWT to the second SAE pulse: at sf, -40 C G_STR (through pfet_01v8) passes 90% of
  VDD 3.4 to 3.6 ns after SWT, and the lift gate 4.0 to 4.5 ns, after the second pulse has started
  (the cs deck with flip = 1, sample 1, on the extracted csamp of commit 883a813).
- The what-if netlist's offset (|mean| + 3 sigma up to 48.7 mV at sf, 85 C in 30 samples) sent the
  input pair to 3 x 0.5 um: 27.5 to 34.6 mV at the 15 points on the extracted layout (sign-off run of
  f31686b; 29.3 to 38.8 mV at ngspice's default reltol, see below), 21.8 to 27.9 mV with the output
  stages of issue 15 (sign-off run of e3f7f6c).
- The first full sign-off run (capacitors 0.42 um wide, a lift of about 10 mV) met every ERR row but
  err_miss: one sample of 450 (ff, -40 C, sample 7) read dV = 0 wrong with ERR low in the cs sweep,
  while the offset bench put 0 inside its band. That sample's decision 1 is slow and not monotonic near
  its trip point (T1 = +0.25 mV: after a read at +-100 mV it read 1 at -6 mV, 0 from -4 to 0 mV, taking
  up to 1.8 ns), and its decision 2 leaned to DN by more than the lift. The two benches start decision 1
  from different states (the cs sweep from the previous read's end, the offset bench from a DC operating
  point for each probe), which may be why the offset bench read 0 as flagged there; that was not run
  down further. Capacitors of 0.5 um already cleared that sample; they are 0.63 um (a lift of about 15 mV:
  hys_mv 12.8 to 16.5 mV as point means in the sign-off run of docs/datasheet.md, where the worst
  dv_clear_mv is 74 mV, fs, 85 C, sample 6).
- The CI run of that design (commit 37853ba) failed three after-sign-off checks, none of them a row:
  T1 of tt, 27 C, sample 1 moved from 4.75 to 2.75 mV at half the tran step (ngspice's default reltol
  of 1e-3 lets the latch's decision drift with the step; at 1e-4 T1 reads 1.75 mV at 100 ps as at
  10 ps, so the offset and cs benches now set 1e-4); keep read 0.60 against a hand 0.46 that still
  counted the input pair as conducting, which the TAIL reset ends (benches/diag/gate_share.sp: 0.13 of
  W L Cox, not 0.6; with the swap switches' channel charge, 11 fF, the hand k is 0.53); and the energy
  bench's 30 mV read fell inside the lifted ERR band at tt, 27 and 85 C (two of four reads ended with
  ERR high), so it reads at 100 mV, where the err_clear row wants ERR low at every sample.

Energy of one CS read (benches/energy.sp at dv = 100 mV, tt, nominal, the largest of its four reads),
before the cure (the extracted csamp of commit 2c7ea5f) and after it (the extraction of commit 37853ba,
whose layout the sign-off run of docs/datasheet.md also extracts), each run under signoff's header and
.spiceinit on the netlist named:

| temp | before, fJ | after, fJ | change |
|---|---|---|---|
| -40 C | 647 | 737 | +14% |
| 27 C | 723 | 820 | +13% |
| 85 C | 794 | 899 | +13% |

The cure costs about 100 fJ a read. By part, on the what-if netlist at tt, 27 C (dv = 30 mV): the
faster SAEI 20 fJ, the TAIL reset 17 fJ, the larger switches 21 fJ, csamp_hys 7 fJ (65 fJ together);
the other 30 to 35 fJ came between the what-if netlist and the extracted layout (the 3 x 0.5 um input
pair, the Q buffer, csamp_hys's 0.63 um capacitors and their wire), not measured one by one. The
variants without those parts left samples unflagged at dV = 0 (tables above), so none was kept; the energy row stays in signoff/pending
for the energy, speed and idle-current issue, which also carries the resolve time (1.407 ns before,
about 1.45 ns after, against 1.5 ns).

Sources: the design review; the plan, sections 3, 5, 7, 8, 12 and 13.
