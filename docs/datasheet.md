# csamp datasheet

csamp is the sense amplifier of one column: four pfet_01v8_lvt swap switches (SWT, break-before-make),
a StrongARM latch (nfet_01v8_lvt input pair and tail, pfet_01v8_lvt loads and resets), output buffers,
SAE and SWT input buffers on VDDS, two dual-rail capture latches keyed by the SWT state (C1 = SWT 0
decision = Q, C2 = SWT 1 decision) and ERR = NOT(A1 B2 + B1 A2), so that a decision still unresolved
at the end of its SAE pulse (DN = DP = 0) reads as agreement, ERR = 1. Ports BL BLB SAE SWT Q ERR VDDS
VSS. Netlist `cells/csamp.spice`, generated from `cells/csamp.sizing.json` (hand sizing; the `size`
command takes over in step 4 of the plan); layout `layout/magic/csamp.tcl`.

Every figure below comes from one run: `signoff run signoff/sacol.toml` on 2026-12-20 at commit
0740064 (later commits touched only comments of the layout and bench scripts; the CI runs of later
commits ended the same way; report `build/signoff/sacol/report.json`), on the Magic-extracted
csamp (parasitics "c"), VDD = VDDS = 1.0 V. Its last line: `SIGNOFF OPEN sacol` (the open items are
in `signoff/pending`). Statistics over the 30 mismatch samples of each point were taken from the run
logs (`build/signoff/sacol/spec/offset/*/run.log`).

## Rows of the specification

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| offset | offset.vos_mv, mean +- 3 sigma | within +-45 mV | -44.10 mV | fs, 85 C | met at all 15 points |
| resolve | resolve.t_resolve_ns, 50 mV, worse polarity | <= 1.5 ns | 1.407 ns | ss, -40 C | met |
| the others | | | | | not built yet, see signoff/pending |

| check | result |
|---|---|
| drc (KLayout deck and Magic full rules) | pass, no violation |
| lvs (Magic and netgen) | pass, 95 devices and 8 ports match |
| pex | pass, 163.0 fF of wiring |
| faults | tail_min caught by spec:resolve (2.551 ns at ss, -40 C); bl_blb_short caught by lvs (BL and BLB shorted) |
| size (GDS bounding box) | 10.38 um x 60.10 um (csamp_core 9.37 x 14.79 um, csamp_logic 10.38 x 44.89 um, n-well 0.19 um past each side) |

## Offset bench, per point (30 samples each)

T1 = vos_mv, the BL - BLB differential where decision 1 flips; T2 the differential (before decision
1) where decision 2 flips; keep the fraction of the differential left after one CS operation;
"dV = 0 unflagged" counts samples whose ERR band [err_lo_mv, err_hi_mv] does not hold 0 (at dV = 0
one of the two data values then reads wrong with ERR low: design review L1, second review case 1).

| point | T1 mean mV | T1 sigma mV | abs(mean) + 3 sigma mV | T2 mean mV | T2 sigma mV | T2 - T1 sigma mV | keep mean | keep min..max | dV = 0 unflagged |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | -3.35 | 11.76 | 38.6 | 4.29 | 18.7 | 29.5 | 0.666 | 0.645..0.706 | 5 |
| tt 27 C | -3.25 | 11.97 | 39.2 | 3.05 | 17.5 | 28.5 | 0.642 | 0.626..0.663 | 6 |
| tt 85 C | -2.92 | 11.77 | 38.2 | 3.33 | 19.2 | 30.1 | 0.599 | 0.582..0.620 | 5 |
| ss -40 C | -3.33 | 12.25 | 40.1 | 1.89 | 17.7 | 26.4 | 0.844 | 0.803..0.859 | 7 |
| ss 27 C | -3.33 | 11.82 | 38.8 | 4.28 | 20.8 | 30.8 | 0.576 | 0.494..0.657 | 4 |
| ss 85 C | -2.87 | 11.25 | 36.6 | 5.63 | 23.5 | 33.8 | 0.545 | 0.496..0.596 | 4 |
| ff -40 C | -3.50 | 12.52 | 41.1 | 4.06 | 18.0 | 30.0 | 0.636 | 0.632..0.640 | 3 |
| ff 27 C | -2.13 | 10.21 | 32.8 | 3.28 | 16.6 | 26.5 | 0.606 | 0.593..0.615 | 3 |
| ff 85 C | -2.52 | 11.87 | 38.1 | 5.76 | 24.9 | 36.7 | 0.377 | 0.316..0.436 | 1 |
| sf -40 C | -3.07 | 11.32 | 37.0 | 0.26 | 15.4 | 22.0 | 0.804 | 0.764..0.845 | 10 |
| sf 27 C | -3.93 | 13.22 | 43.6 | 2.73 | 18.5 | 28.6 | 0.695 | 0.679..0.709 | 7 |
| sf 85 C | -2.63 | 10.62 | 34.5 | 2.98 | 18.1 | 27.0 | 0.647 | 0.635..0.662 | 5 |
| fs -40 C | -2.32 | 10.15 | 32.8 | 2.52 | 16.9 | 26.4 | 0.665 | 0.638..0.707 | 5 |
| fs 27 C | -2.95 | 12.19 | 39.5 | 4.12 | 21.8 | 33.4 | 0.533 | 0.491..0.574 | 5 |
| fs 85 C | -2.62 | 13.83 | 44.1 | 8.35 | 39.0 | 52.6 | 0.172 | 0.120..0.240 | 1 |

71 of the 450 samples leave dV = 0 outside their ERR band: the near-zero ERR design of step 2 must
flag a band that covers the spread of T2 against -T1/k, not only T2 - T1.

keep depends on the bench's timing: the bitlines float for the whole 16 ns operation, and at 85 C
(fs and ff most) the off swap switches leak the differential away. It is the measured figure of this
bench, not of a read at the slice's own timing.

## Cross-checks (tests/after_signoff, same run)

| figure | second simulation or hand calculation | result |
|---|---|---|
| sigma(T1), tt 27 C | input pair alone, sqrt(2) * 5.46 mV um / sqrt(2 um * 0.5 um) = 7.72 mV | 11.97 mV, ratio 1.55 (bound 0.7 to 1.7) |
| keep, tt 27 C | (30 - C_in) / (30 + C_in) with C_in = 6.70 fF from the extracted netlist (wiring, 0.6 W L Cox of the input gate, switch junctions): 0.635 | 0.642 (bound 0.8 to 1.25 of the hand value) |
| Q polarity, ss -40 C | BL 50 mV above BLB gives Q = 1, BLB above BL gives Q = 0 | 1.000 V and 0.000 V |
| t_resolve_ns | the same deck at half the tran step (25 ps) | within 1% |
| vos_mv, keep (tt 27 C, sample 1) | the same deck at half the tran step (50 ps) | within 0.5 mV and 1% |

## Design notes

- At ss and sf, -40 C and VDD = 1.0 V a pfet_01v8 has |V_T| near 0.85 to 0.95 V and conducts a few
  uA per um. pfet_01v8_lvt is used only where it has no VDD across it when idle (SAE = SWT = 0):
  where its output is high when idle (SAEB, SWTB, G_SWP, EN0B, EN1B, DNB, DPB), or where its source
  is SAEI, the latch clock, which is low when idle (DN, DP, SAEW, EN0, EN1). Every other pull-up is
  pfet_01v8, and the benches give the capture latches and ERR time to settle at those corners
  (offset bench: 4 ns SAE pulses, reads 4 ns after each; see its header).
- The hand-sizing aims of the issue not reached: |mean| + 3 sigma near 32 mV (measured 32.8 to
  44.1 mV), resolve under 1.0 ns at ss, -40 C (1.407 ns). Both stand in signoff/pending under
  mesial:aim keys; `size` (step 4) takes the offset margin over.
- Budgets, this machine (8 cores): one offset run (tt, 27 C, sample 1, extracted) took 9.8 s of one
  core (ngspice alone, while another run shared the machine), against the plan's 5 s: 27 transients
  of up to 16 ns, lengthened for the slow pfets at -40 C. The whole `signoff run
  signoff/sacol.toml`, faults included, took 547 s wall and 4169 s of CPU.
