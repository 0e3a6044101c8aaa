# mesial-strobe

mesial-strobe sizes a cross-sensing SRAM column on SKY130 (sky130A) at
VDD = 1.0 V from a statistical read-delay model, then checks the sizing on a
laid-out, extracted block. A column reads a bit with two latch decisions, the
second with BL and BLB swapped (SWT), and flags the read (ERR) when both agree,
i.e. when the sense amplifier's offset rather than the bitline signal decided.
The model (Shen et al., *Modeling and Designing of a PVT Auto-tracking
Timing-speculative SRAM*, sections III and V-A) gives the data error rate
DER(t) and the mean read delay D(t) against the word-line pulse t, and the
tool picks the t that minimises D. The planned commands are `cell` (bitcell
Monte Carlo and read-current fit), `size` (csamp sizing), `der` (the model)
and `layout` (sacol and slice16).

Built so far: the first block, `csamp` (swap switches, StrongARM latch, capture latches, ERR, and
the hysteresis of the second decision), with its benches and the skeleton, and the first command,
`mesial-strobe cell` (the bitcell's read-current Monte Carlo). The other commands come with later
issues: until then `mesial-strobe size`, `der` and `layout` print "not built yet" and exit 2, and
`signoff/pending` lists them (`mesial:cli:der` and the others).

## Commands

| command | reads | runs | writes |
|---|---|---|---|
| `mesial-strobe cell` | `--corner --vdd --temp --mc`, `--cbl`, `--os5` (else csamp's offset table), `--extracted` | one ngspice deck of `mc` bitcell instances; the pulse-width runs of `mesial_strobe/pulse.py` | `OUT/cell/<corner>_<vdd>v_<temp>c.json`; run folders under `OUT/runs/cell/` |
| `mesial-strobe size`, `der`, `layout` | | not built yet (exit 2) | |

Every command takes `--out DIR` (default `build/mesial`), `--jobs N` (default: the cores), `--seed S`
(default 1) and `--help`. Values take SPICE suffixes (`30f`, `15m`, `1000m`). Bad input (an unknown
corner, `--mc` under 10, a vdd outside 0.8 to 1.95 V, no ngspice on PATH, an unwritable `--out`, a
missing extracted netlist) exits 2 with one line naming the input and what is accepted, and
writes nothing. A simulation that fails exits 1 with one line naming its run folder.

## mesial-strobe cell

    mesial-strobe cell --corner ss --vdd 1.0 --temp -40 --mc 40

One ngspice deck of 40 `bitcell6t` instances (`cells/bitcell6t.spice`; with `--extracted`, signoff's
extracted netlist `build/extracted/bitcell6t.spice`, made by `signoff extract signoff/sacol.toml
bitcell6t`), each device drawing its own mismatch (the kit's `MC_MM_SWITCH=1` terms, `.option seed`
= `--seed`). A transient writes Q = 0 through BL, then QB = 0 through BLB, and after each write holds
WL = BL = BLB = VDD until the currents are static; an instance whose V(Q), V(QB) do not hold the
state written, or whose current still moves by more than 0.1% over the last 20 ns of a 100 ns hold,
stops the run (exit 1), so it is never read as a current. `OUT/cell/ss_1.0v_-40c.json` (sorted keys, 6 significant digits, no time stamp and
no absolute path: the same inputs give the same bytes; written to a temporary file and renamed)
holds:

| key | what |
|---|---|
| `command`, `generated` | the command (inputs that change a figure; `--out` and `--jobs` left out) |
| `point`, `mc`, `seed` | corner, vdd_v, temp_c and the key; instances; seed |
| `netlist` | the netlist's path in the project and its sha256 |
| `currents_ua` | `q0_bl`: out of BL with Q = 0; `qb0_blb`: out of BLB with QB = 0 (2 * mc, uA) |
| `fit` | `normal` (mu, sigma, loglik) and `lognormal` (m, s of ln I, loglik with the -sum(ln I) Jacobian), both by maximum likelihood; `choice`: the larger loglik, the normal on a tie |
| `median_ua`, `i_m3s_ua`, `i_5s_ua` | the chosen fit's median, -3 and -5 sigma quantiles; `*_from` says which fit gave them (the lognormal's where the normal's is not positive) |
| `cbl_ff`, `os5_mv`, `t_5s_ps`, `tau_ps` | t_5s = C_BL * os5 / I_5s, tau = t_5s / 25; os5 = \|mu_os\| + 5 sigma_os of csamp (`mesial_strobe/data/csamp_offset.json`, or `--os5`). C_BL is each bitline's load beside csamp. csamp's own input capacitance adds to it, and is not in h(t) or tau |
| `pulse` | the effective WL pulse width h(t) = dV * C_BL / I and t0 of the median and the -3 sigma cell (`mesial_strobe/pulse.py`) |

The packaged defaults `mesial_strobe/data/{ss_1.0v_-40c,tt_1.0v_27c,ff_0.9v_85c}.json` are written by
`make fits`; a test regenerates the first and requires the same bytes.

## What it needs

| need | what for |
|---|---|
| `signoff` on PATH (read `signoff help`) | judges the netlists, layouts and benches: `signoff run signoff/sacol.toml` |
| ngspice | the benches |
| magic | the layout scripts; signoff's DRC (full rules) and extraction |
| netgen | signoff's LVS |
| klayout | signoff's DRC (the kit's KLayout deck) |
| python 3.11 or newer, with venv | the tool and its tests (numpy, pytest) |
| tcllib (Debian package) | Magic's `package require json`, to read `cells/csamp.sizing.json` |
| `$PDK_ROOT` with `sky130A` | models, Magic tech file |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` (exit 0) means that everything that failed is listed in
`signoff/pending`, one row each with its reason; `SIGNOFF FAIL` (exit 1) and
`SIGNOFF ERROR` (exit 2) fail `make test`.

## Set-up and tests on a fresh machine

    bash .ci/run     # installs (apt: tcllib; build/venv: pip install -e ".[test]"), then make test
    make test        # with the tools above on PATH and PYTHON pointing at a Python with numpy and pytest

`.ci/run` is what CI runs. It works with HOME unset, sets
`OMP_NUM_THREADS=1`, and prints the core count and the wall time at the end.
A full `signoff run` takes minutes: start it in the background while working.

## Makefile targets

| target | makes | from |
|---|---|---|
| `netlists` | `cells/csamp.spice` | `cells/csamp.sizing.json`, by `python -m mesial_strobe.netlist` |
| `gds` | `build/gds/csamp.gds`, `build/gds/bitcell6t.gds`, `build/gds/bitcell6t_2x2.gds` (logs: `build/gds/<cell>.magic.log`) | `layout/magic/csamp.tcl` and `cells/csamp.sizing.json`; `layout/magic/bitcell6t.tcl` and `cells/bitcell6t.sizing.json`; `layout/magic/bitcell6t_2x2.tcl` (four bitcell6t, mirrored as an array places them), by Magic |
| `fits` | `mesial_strobe/data/ss_1.0v_-40c.json`, `tt_1.0v_27c.json`, `ff_0.9v_85c.json` | `mesial-strobe cell --mc 40` at the three sets (through `build/fits`) |
| `all` (default) | `netlists` and `gds` | |
| `test` | unit tests, `netlists`, `gds`, `signoff run signoff/sacol.toml` (output in `build/signoff.out`), the checks in `tests/after_signoff/`, then prints `signoff/pending` | |
| `clean` | removes `build/` | |

`PYTHON` defaults to `python3`. Every target but `clean` stops with one line
when `$PDK_ROOT` is unset or holds no `sky130A`.

## Layout of the repository

| path | holds |
|---|---|
| `README.md`, `pyproject.toml`, `Makefile`, `.ci/run`, `.gitignore` | this file, the Python package, the build, CI |
| `mesial_strobe/` | the tool: `cli.py` (the `mesial-strobe` command), `cell.py` (the bitcell Monte Carlo and the read-current fit), `pulse.py` (the effective WL pulse width h(t) and t0), `spice.py` (ngspice runs with signoff's settings), `data/` (packaged fits and csamp's offset table, `offset_table.py` its generator), `units.py` (SPICE suffixes), `kit.py` (`$PDK_ROOT`, device limits, A_VT), `netlist.py` (the csamp netlist from its sizing JSON), `figures.py` (reads the benches' figures back for the cross-checks), `energy.py` (the hand sum of C VDD^2 over the nodes that toggle in a CS read, from an extracted netlist), `butterfly.py` (bitcell6t's SNM from its two half-cells, the second calculation of `snm.sp`), `write_estimate.py` (the hand estimate C V / I of the write time, that of `write.sp`) |
| `cells/` | SPICE netlists (schematics) and `csamp.sizing.json`, the one source of csamp's sizes |
| `layout/magic/` | Magic Tcl: `csamp_core.tcl` (swap switches, latch, TAIL reset, output buffers), `csamp_logic.tcl` (input buffers, swap control, captures, ERR), `csamp_hys.tcl` (the hysteresis cell), `csamp.tcl` (the top cell; what `make gds` runs), `bitcell6t.tcl` (the 6T cell, drawn as rectangles under logic rules), `bitcell6t_2x2.tcl` (its abutted 2 x 2 array), `lib.tcl` (shared procs) |
| `benches/` | ngspice decks of the rows: `offset.sp` (T1, T2, ERR band, keep, lift), `resolve.sp`, `cs.sp` (the ERR sweep; with `flip = 1` each read after a 100 mV read of the other data value), `energy.sp`, where `offset.sp` and `cs.sp` load Q and ERR with an inv_1 and 5 fF each, as a column's next stage; of bitcell6t: `snm.sp` (read and hold static noise margins, each the smaller lobe's largest square), `write.sp` (WL rise to the flip of the storage nodes, both values, through the write driver's on-resistance); `diag/` (what-if runs behind docs/review.md and the gate shares of the keep estimate; not part of the sign-off) |
| `signoff/` | `sacol.toml`, `sacol.limits.toml` (locked copy), `pending` |
| `tests/` | pytest: the generator (`test_netlist.py`), the layout sources (`test_layout_sources.py`), the benches on stub comparators (`test_benches.py`, `test_cs_bench.py`, `fixtures/`), the bitcell benches on a stub bitcell (`test_bitcell_benches.py`) and against their second calculations (`test_snm_crosscheck.py`, `test_write_estimate.py`), the figure readers (`test_figures.py`), the hand sum (`test_energy.py`), the gate shares against their deck (`test_gate_share.py`), `units.py`; `tests/faults/*.patch` (planted faults); `tests/after_signoff/` (cross-checks on signoff's results) |
| `docs/` | `review.md` (the review table), `datasheet.md` (figures), `bitcell6t_butterfly.png` (read and hold butterflies at tt, 27 C, made by `bitcell6t_butterfly.py`, which needs matplotlib) |
| `build/` | made by make and `.ci/run` (venv, GDS, signoff output); never committed |

## Sign-off status

`signoff run signoff/sacol.toml` ends `SIGNOFF OPEN`: csamp is DRC-, LVS- and PEX-clean; its
offset, resolve and ERR rows (err_miss, err_clear, err_sweep_points and the project's
err_clear_ss_m40, err_miss_flip and err_clear_flip, with Q and ERR each driving an inv_1 and 5 fF)
are met on the extracted layout at every point they name; the three planted faults
(tail_min, bl_blb_short, swt_low) are caught; the energy row is measured and not met; of the
cross-checks in `tests/after_signoff/`, the ERR band's 5 mV margin past dV = 0 is a listed miss
(2.2 mV at sf, -40 C); bitcell6t and
its abutted 2 x 2 array are DRC-, LVS- and PEX-clean, and the bitcell's own rows (read_snm, hold_snm,
write_time) are met on the extracted cell at every point they name; everything not
built or not met yet stands in `signoff/pending`, which `make test` prints last. Figures, with the
run that made them: `docs/datasheet.md`. The review table: `docs/review.md`.
