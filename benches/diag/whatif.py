"""What-if runs of issue 6 (docs/review.md, second review, case 1): one deck on csamp's extracted netlist,
changed by a named variant, at one corner, temperature and list of mismatch seeds, under signoff's run
header and .spiceinit. Prints one line per seed and the mean and sigma of each figure.

    python3 benches/diag/whatif.py --netlist N.spice --variant late_swap --deck benches/diag/swap.sp \
        --corner ss --temp -40 --seeds 0-16,21

NETLIST is a flat csamp from `signoff extract signoff/sacol.toml csamp` (build/extracted/csamp.spice);
the variants were written against the extraction of commit 2c7ea5f, whose net names they use. Seed 0 is
the nominal run (no mismatch). Not part of the sign-off: these decks only show causes.
"""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import tempfile
from pathlib import Path

PDK = os.environ.get("PDK_ROOT", "") + "/sky130A/libs.tech/combined"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def header(corner, temp, seed):
    inc = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
           "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
           "continuous/models_capacitors.spice", f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
           "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = [f"* what-if at {corner}, {temp} C, seed {seed}", f".param MC_MM_SWITCH={1 if seed else 0}",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {PDK}/{name}" for name in inc]
    lines += [f".option seed={max(seed, 1)}", f".temp {temp}", ".param vdd=1.0", ".include cells.spice"]
    return "\n".join(lines) + "\n"


def device(name, d, g, s, b, model, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} ad={0.29 * w:.3f} as={0.29 * w:.3f} "
            f"pd={2 * (w + 0.29):.2f} ps={2 * (w + 0.29):.2f}")


def resize_switches(text, w, l):
    """The four swap switches (pfet_01v8_lvt between a bitline and INP or INN, gate G_STR or G_SWP)."""
    def one(m):
        return device(m[1], m[2], m[3], m[4], "VDDS", "pfet_01v8_lvt", w, l)
    pattern = r"(?m)^(X\d+) (\S+) (g_str|g_swp) (\S+) VDDS sky130_fd_pr__pfet_01v8_lvt .*$"
    out, n = re.subn(pattern, lambda m: one(m) if "xcore_in" in m[0] else m[0], text)
    return out


def widen(text, drain, gate, source, w):
    """Set W of the device with these terminals (either orientation of drain and source)."""
    pattern = rf"(?m)^(X\d+ (?:{drain} {gate} {source}|{source} {gate} {drain}) \S+ \S+ .*?)w=\S+"
    out, n = re.subn(pattern, lambda m: m[1] + f"w={w}", text, count=1)
    if n != 1:
        raise SystemExit(f"whatif: no device {drain} {gate} {source} in the netlist")
    return out


def add(text, lines):
    i = text.rindex(".ends")
    return text[:i] + "\n".join(lines) + "\n" + text[i:]


FAST_SAEI = lambda t: widen(widen(t, "xlogic_saeb", "SAE", "VDDS", 4), "saei", "xlogic_saeb", "VSS", 4)
TAIL_RESET = [device("XTR", "xcore_tail", "saei", "VDDS", "VDDS", "pfet_01v8_lvt", 1, 0.5)]
IDEAL_SWITCHES = ".model swid sw vt=0.5 vh=0.05 ron=20k roff=1e12"


def ideal_switches(text):
    def one(m):
        return f"S{m[1]} {m[2]} {m[4]} VDDS {m[3]} swid" if "xcore_in" in m[0] else m[0]
    out = re.sub(r"(?m)^(X\d+) (\S+) (g_str|g_swp) (\S+) VDDS sky130_fd_pr__pfet_01v8_lvt .*$", one, text)
    return add(out, [IDEAL_SWITCHES])


EQUALISER = [device("XEQ", "xcore_inp", "eqb", "xcore_inn", "VDDS", "pfet_01v8_lvt", 1, 0.35),
             "BEQ eqb VSS V = (v(g_str) > 0.9 && v(g_swp) > 0.9) ? 0 : 1.0"]


def isolate(text):
    """Swap switches also open while SAE (the port) is high: the latch decides on INP and INN alone."""
    def one(m):
        if "xcore_in" not in m[0]:
            return m[0]
        return m[0].replace(f" {m[3]} ", f" {m[3]}_iso ", 1)
    out = re.sub(r"(?m)^(X\d+) (\S+) (g_str|g_swp) (\S+) VDDS sky130_fd_pr__pfet_01v8_lvt .*$", one, text)
    return add(out, ["BISOS g_str_iso VSS V = max(v(g_str), v(SAE))", "BISOW g_swp_iso VSS V = max(v(g_swp), v(SAE))"])


VARIANTS = {
    "as_built": lambda t: t,
    "tail_reset": lambda t: add(t, TAIL_RESET),
    "fast_saei": FAST_SAEI,
    "equaliser": lambda t: add(t, EQUALISER),
    "tail_reset_equaliser": lambda t: add(t, TAIL_RESET + EQUALISER),
    "fast_saei_isolate": lambda t: isolate(FAST_SAEI(t)),
    "fast_saei_ideal_switches": lambda t: ideal_switches(FAST_SAEI(t)),
    "fast_saei_ideal_switches_tail_reset": lambda t: add(ideal_switches(FAST_SAEI(t)), TAIL_RESET),
    "fast_saei_sw0.42": lambda t: resize_switches(FAST_SAEI(t), 0.42, 0.35),
    "fast_saei_sw2": lambda t: resize_switches(FAST_SAEI(t), 2, 0.35),
    "fast_saei_sw4": lambda t: resize_switches(FAST_SAEI(t), 4, 0.35),
    "fast_saei_sw2_tail_reset": lambda t: add(resize_switches(FAST_SAEI(t), 2, 0.35), TAIL_RESET),
    "fast_saei_sw3x0.5_tail_reset": lambda t: add(resize_switches(FAST_SAEI(t), 3, 0.5), TAIL_RESET),
}


def run(deck, netlist, corner, temp, seed):
    with tempfile.TemporaryDirectory(prefix="whatif_") as tmp:
        Path(tmp, "cells.spice").write_text(netlist)
        Path(tmp, ".spiceinit").write_text(SPICEINIT)
        Path(tmp, "run.sp").write_text(header(corner, temp, seed) + deck.split("\n", 1)[1])
        env = dict(os.environ, SPICE_USERINIT_DIR=tmp, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, env=env, capture_output=True, text=True, timeout=600)
    found = {name.lower(): float(value) for name, value in LINE.findall(done.stdout)}
    if done.returncode or not found:
        raise SystemExit(f"whatif: seed {seed}: ngspice failed\n{done.stdout[-1500:]}{done.stderr[-500:]}")
    return found


def seeds(text):
    out = []
    for part in text.split(","):
        lo, _, hi = part.partition("-")
        out += range(int(lo), int(hi or lo) + 1)
    return out


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--netlist", required=True)
    p.add_argument("--variant", choices=sorted(VARIANTS), default="as_built")
    p.add_argument("--deck", required=True)
    p.add_argument("--corner", default="ss")
    p.add_argument("--temp", default="-40")
    p.add_argument("--seeds", default="0")
    p.add_argument("--dv", default="0", help="swap.sp: bitline differential, V")
    p.add_argument("--gap", default="1.5e-9", help="swap.sp: SWT after the first SAE pulse ends, s")
    p.add_argument("--jobs", type=int, default=4)
    p.add_argument("--sub", action="append", default=[], help="OLD|NEW: replace text in the deck, e.g. 'dv=0.05|dv=0.01'")
    p.add_argument("--expr", action="append", default=[],
                   help="NAME=EXPR over a run's figures, e.g. 'spread=t2_mv + vos_mv / keep' or 'held=err_lo_mv < 0 < err_hi_mv'")
    a = p.parse_args()
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("whatif: PDK_ROOT is not set (the folder that holds sky130A)")
    netlist = VARIANTS[a.variant](Path(a.netlist).read_text())
    deck = Path(a.deck).read_text().replace("DV", a.dv).replace("TGAP", a.gap)
    for item in a.sub:
        old, new = item.split("|", 1)
        if old not in deck:
            raise SystemExit(f"whatif: the deck has no {old!r}")
        deck = deck.replace(old, new)
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        runs = dict(zip(seeds(a.seeds), pool.map(lambda s: run(deck, netlist, a.corner, a.temp, s), seeds(a.seeds))))
    for item in a.expr:
        name, _, expr = item.partition("=")
        for r in runs.values():
            r[name] = float(eval(expr, {}, dict(r)))
    names = sorted(next(iter(runs.values())))
    print("seed " + " ".join(names))
    for s, r in runs.items():
        print(f"{s:4d} " + " ".join(f"{r[n]:.4g}" for n in names))
    for n in names:
        v = [r[n] for r in runs.values()]
        sd = statistics.stdev(v) if len(v) > 1 else 0.0
        print(f"{n}: mean {statistics.mean(v):.3f} sigma {sd:.3f} min {min(v):.3f} max {max(v):.3f} ({len(v)} runs)")


if __name__ == "__main__":
    main()
