# benches/diag: what-if runs behind the second review's case 1, and the keep estimate's shares

Not part of the sign-off. `whatif.py` runs one deck on a flat csamp netlist changed by a named variant,
at one corner, temperature and list of mismatch seeds, under signoff's run header and .spiceinit
(ngbehavior=hsa; seed 0 is the nominal run), and prints each figure's mean, sigma and range.
`swap.sp` prints the bitline differential before decision 1, when SWT rises and just before decision 2.
`gate_share.sp` prints, from the kit's models at tt, 27 C, the shares of W L Cox that the hand estimate
of keep uses (mesial_strobe/figures.py): the input pair's gate with TAIL reset to VDDS (0.134) and an
on swap switch's channel (0.909). Run: `ngspice -b benches/diag/gate_share.sp` with PDK_ROOT set.
The variants edit the extraction of commit 2c7ea5f by net name:

| variant | change |
|---|---|
| as_built | none |
| tail_reset | a pfet_01v8_lvt (W 1, L 0.5 um) from VDDS to TAIL, gate SAEI |
| fast_saei | SAEB pull-up and SAEI pull-down 4 um wide (SAEI then falls 0.59 ns after SAE at ss, -40 C, not 1.47 ns) |
| ..._ideal_switches | the four swap switches replaced by matched ideal switches of 20 kOhm (no mismatch) |
| ..._sw0.42, _sw2, _sw4, _sw3x0.5 | swap switches W (and L) in um |

Netlist of commit 2c7ea5f and the deck of its offset bench:

    git worktree add /tmp/c2c7 2c7ea5f && (cd /tmp/c2c7 && make netlists gds PYTHON=python3 && \
        signoff extract signoff/sacol.toml csamp && cp build/extracted/csamp.spice /tmp/csamp_2c7ea5f.spice)
    git show 2c7ea5f:benches/offset.sp > /tmp/offset_2c7ea5f.sp

Runs (ss, -40 C) as docs/review.md quotes them:

    python3 benches/diag/whatif.py --netlist /tmp/csamp_2c7ea5f.spice --deck benches/diag/swap.sp \
        --seeds 0-16,21 --gap 1.5e-9 --variant as_built --expr "jump_mv=d2_mv-d0_mv"
    python3 benches/diag/whatif.py --netlist /tmp/csamp_2c7ea5f.spice --deck /tmp/offset_2c7ea5f.sp \
        --seeds 1-30 --variant fast_saei --expr "spread_mv=t2_mv + vos_mv / keep" --expr "held=err_lo_mv < 0 < err_hi_mv"
