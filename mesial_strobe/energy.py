"""Hand sum of the energy that csamp draws from VDDS over one cross-sensed read (CS read), from its
flat extracted netlist (the subcircuit that signoff writes to netlists/csamp.spice):

    E = sum over the nodes that toggle in one CS read of (rising edges charged from VDDS) * C * VDD^2

The read is the one that benches/energy.sp measures: bitlines set and floating, SAE pulse with SWT = 0,
swap, SAE pulse, swap back. Its data is 1 (BL above BLB: decision 1 fires DN, Q = 1) unless told
otherwise, after a read of the other data (a data change, both capture latches flip) or of the same
data (they hold). The edges are listed in toggles() with their reasons.

C of a node:
- wiring: each capacitor that touches it, at C to a supply, a static node or a node that moves at
  another time, and at 2 C to its complement (a node that moves the other way at the same time: an
  inverting stage's input and output, the two sides of a latch; OPPOSITE lists them), since the
  node's driver then moves the charge of a 2 VDD swing across it;
- gate: W L Cox * GATE_SHARE of each gate on it, and of each MOS capacitor (drain = source) whose
  channel it is (KA, KB);
- junction: ad, as * CJ_FF_UM2 and pd, ps * CJSW_FF_UM of each drain and source on it (the values of
  mesial_strobe.figures, one set for n+ and p+ diffusions).

Left out, so the bench reads higher: short-circuit current while an edge passes through a gate with
both devices on, the capture latches' nfet writes fighting their pfet_01v8 keepers while they flip
(a data change), the StrongARM latch's crowbar while it regenerates, the bitline kick (charge moved
between the latch inputs, the swap switches' channels and the bitlines), the stack nodes between
series devices (A1_S, A1_R, EN0_S, BM1_S, OK1_S, EB_S ...), and INP, INN, BL, BLB, which the bitlines
charge, not VDDS.

Each function fails with ValueError where the netlist lacks a node or a value is garbled: a hand sum
that cannot read its netlist never passes.
"""

import argparse
import sys
from pathlib import Path

from mesial_strobe import figures, units

VDD_V = 1.0

# Share of W L Cox that a gate shows over a 0 to 1 V swing while its drain moves the other way (an
# inverting stage's input, overlap included): a what-if ngspice run outside the repository, sky130 tt,
# 27 C, one device, gate ramp of 1 ns: 0.60 to 1.10 over seven devices of this netlist's sizes (the short nfets highest, overlap and
# fringe against a small W L), 0.75 in the middle. Larger than figures.GATE_SHARE (0.6), which is for
# the latch input pair held near VDD with its source floating.
GATE_SHARE = 0.75

# Field name -> the names a flat extraction gives the net (Magic prefixes a net inside an instance
# with the instance's name, xlogic_..., xcore_...; a net that joins instances keeps its top-level
# name). The hysteresis nets are xhys_... in an extraction of the layout and hqb ... in the what-if
# netlists of issue 6, which add csamp_hys's devices to the extraction of commit 2c7ea5f as edited lines;
# D1, csamp_hys's copy of decision 1, joins csamp_logic and csamp_hys since issue 15; D1B, its
# inverse inside csamp_hys, was xhys_qb before it.
NAMES = {
    "SAE": ("sae",), "SWT": ("swt",),
    "SAEB": ("xlogic_saeb",), "SAEI": ("saei",), "SAEW": ("xlogic_saew",),
    "SWTB": ("xlogic_swtb",), "SWTI": ("xlogic_swti",),
    "G_STR": ("g_str",), "G_SWP": ("g_swp",),
    "EN0": ("xlogic_en0",), "EN0B": ("xlogic_en0b",), "EN1": ("xlogic_en1",), "EN1B": ("xlogic_en1b",),
    "X": ("xcore_x",), "Y": ("xcore_y",), "OUTP": ("xcore_outp",), "OUTN": ("xcore_outn",),
    "TAIL": ("xcore_tail",),
    "DN": ("dn",), "DP": ("dp",), "DNB": ("xlogic_dnb",), "DPB": ("xlogic_dpb",),
    "A1": ("xlogic_a1",), "A1_B": ("xlogic_a1_b",), "B1": ("xlogic_b1",), "B1_B": ("xlogic_b1_b",),
    "A2": ("xlogic_a2",), "A2_B": ("xlogic_a2_b",), "B2": ("xlogic_b2",), "B2_B": ("xlogic_b2_b",),
    "OK1_B": ("xlogic_ok1_b",), "OK0_B": ("xlogic_ok0_b",), "ERRB": ("xlogic_errb",),
    "Q1B": ("xlogic_q1b",), "D1": ("d1",),
    "ERR": ("err",), "Q": ("q",),
    "D1B": ("xhys_d1b", "xhys_qb", "hqb"), "GB": ("xhys_gb", "hgb"), "KA": ("xhys_ka", "hka"), "KB": ("xhys_kb", "hkb"),
}

# Pairs that move the opposite way at the same time (field names).
OPPOSITE = {frozenset(pair) for pair in (
    ("SAE", "SAEB"), ("SAEB", "SAEI"), ("SAEB", "SAEW"), ("SAEW", "EN0B"), ("SAEW", "EN1B"),
    ("SWT", "SWTB"), ("SWTB", "SWTI"), ("G_STR", "G_SWP"), ("G_STR", "GB"),
    ("EN0", "EN0B"), ("EN1", "EN1B"), ("OUTP", "OUTN"), ("DN", "DNB"), ("DP", "DPB"),
    ("A1", "A1_B"), ("B1", "B1_B"), ("A2", "A2_B"), ("B2", "B2_B"), ("A1", "Q1B"), ("Q1B", "Q"), ("Q1B", "D1"), ("D1", "D1B"),
    ("OK1_B", "ERRB"), ("OK0_B", "ERRB"), ("ERRB", "ERR"), ("SAEI", "TAIL"),
)}


def read_parts(netlist_text, cell="csamp"):
    """{node: {"wire": [(other node, fF)], "gate": [(device, W um, L um)], "junction_ff": fF}} and the
    MOS devices [(name, model, (d, g, s, b))] of a flat subcircuit. Node names are lower-cased."""
    parts, devices = {}, []

    def node(name):
        return parts.setdefault(name.lower(), {"wire": [], "gate": [], "junction_ff": 0.0})

    for words in figures.subckt_lines(netlist_text, cell):
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise ValueError(f"capacitor {words[0]} has no value")
            try:
                c_ff = units.parse(words[3]) * 1e15
            except ValueError:
                raise ValueError(f"capacitor {words[0]} = {words[3]} is not a number") from None
            if words[1].lower() != words[2].lower():
                node(words[1])["wire"].append((words[2].lower(), c_ff))
                node(words[2])["wire"].append((words[1].lower(), c_ff))
        elif kind == "x":
            if len(words) < 6 or "fet_" not in words[5]:
                raise ValueError(f"{words[0]} is not a MOS device of the kit (a flat netlist is needed)")
            pins = [p.lower() for p in words[1:5]]
            given = {k.lower(): v for k, v in (w.split("=", 1) for w in words[6:] if "=" in w)}
            # Plain numbers in um, um^2 (as Magic and the netlist generator write them): a suffix
            # such as 0.42u would change the scale, so it is refused.
            try:
                params = {k: float(v) for k, v in given.items() if k in ("w", "l", "m", "ad", "as", "pd", "ps")}
                w, l = params["w"], params["l"]
            except (KeyError, ValueError):
                raise ValueError(f"device {words[0]} has no readable w, l, m, ad, as, pd or ps") from None
            mult = params.get("m", 1.0)
            devices.append((words[0], words[5], tuple(pins)))
            node(pins[1])["gate"].append((words[0], w * mult, l))
            if pins[0] == pins[2]:
                node(pins[0])["gate"].append((words[0], w * mult, l))
            for side, (area, edge) in ((0, ("ad", "pd")), (2, ("as", "ps"))):
                junction = params.get(area, 0.0) * figures.CJ_FF_UM2 + params.get(edge, 0.0) * figures.CJSW_FF_UM
                node(pins[side])["junction_ff"] += junction * mult
            for pin in (pins[0], pins[2], pins[3]):
                node(pin)
        else:
            raise ValueError(f"{words[0]}: an element that the hand sum does not read (a resistor splits a net)")
    return parts, devices


def resolve(parts, field):
    """The netlist's name of the field name FIELD: exactly one of its NAMES must be present."""
    found = [name for name in NAMES.get(field, (field.lower(),)) if name in parts]
    if len(found) != 1:
        raise ValueError(f"{field}: {'no' if not found else 'more than one'} net of {NAMES.get(field)} in the netlist")
    return found[0]


def node_cap_ff(parts, node, opposite=()):
    """C of NODE in fF: (wiring, gate, junction), wiring at 2 C to the nodes in OPPOSITE."""
    if node not in parts:
        raise ValueError(f"nothing in the netlist touches {node}")
    entry = parts[node]
    wire = sum(c * (2.0 if other in opposite else 1.0) for other, c in entry["wire"])
    gate = sum(w * l for _, w, l in entry["gate"]) * figures.COX_FF_UM2 * GATE_SHARE
    return wire, gate, entry["junction_ff"]


def has_tail_reset(parts, devices):
    """True when a pfet with gate SAEI joins TAIL to VDDS (the TAIL reset of issue 6)."""
    tail, saei = resolve(parts, "TAIL"), resolve(parts, "SAEI")
    return any("pfet" in model and g == saei and {d, s} == {tail, "vdds"} for _, model, (d, g, s, _) in devices)


HYSTERESIS = ("D1B", "GB", "KA", "KB")


def has_hysteresis(parts):
    """True when the netlist holds csamp_hys (issue 6), False when it holds none of its nets; a part
    of them is an error."""
    present = [field for field in HYSTERESIS if any(name in parts for name in NAMES[field])]
    if present and len(present) < len(HYSTERESIS):
        raise ValueError(f"csamp_hys in part: {', '.join(present)} found, not all of {', '.join(HYSTERESIS)}")
    return bool(present)


def toggles(change, data=1, tail_reset=True, hysteresis=True):
    """[(field name, rising edges charged from VDDS, reason)] over one CS read of DATA (1: BL high),
    after a read of the other data (CHANGE) or of the same data. A partial swing counts as the
    fraction of VDD that it moves.
    Without HYSTERESIS (the csamp before issue 6) D1B, GB, KA and KB are left out."""
    if data not in (0, 1):
        raise ValueError(f"data is 0 or 1, not {data!r}")
    one = data == 1
    rows = [
        ("SAEB", 2, "rises at each SAE fall (input inverter)"),
        ("SAEI", 2, "rises at each SAE rise: the latch's clock, charged through the SAEI pull-up"),
        ("SAEW", 2, "follows SAEI in both pulses (its pfet is sourced from SAEI)"),
        ("SWTB", 1, "rises at the swap back"),
        ("SWTI", 1, "rises at the swap"),
        ("G_STR", 1, "rises at the swap (straight pair off first)"),
        ("G_SWP", 1, "rises at the swap back"),
        ("EN0", 1, "capture window of decision 1 (SAEW and SWTB high), sourced from SAEI"),
        ("EN0B", 1, "falls as EN0 opens, rises when SAEW falls after pulse 1"),
        ("EN1", 1, "capture window of decision 2 (SAEW and SWTI high), sourced from SAEI"),
        ("EN1B", 1, "falls as EN1 opens, rises when SAEW falls after pulse 2"),
        ("X", 2, "discharged in each decision, reset to VDDS after it"),
        ("Y", 2, "discharged in each decision, reset to VDDS after it"),
        ("OUTP", 1, "the losing side falls once: in one of the two decisions (the swap reverses it)"),
        ("OUTN", 1, "the losing side falls once: in the other decision"),
        ("TAIL", 2 if tail_reset else 1,
         "reset to VDDS after each decision" if tail_reset
         else "no TAIL reset: floats back through the input pair to about half of VDD after each decision (2 x 0.5)"),
        ("DN", 1, "fires in one decision (decision 1 for data 1), sourced from SAEI"),
        ("DP", 1, "fires in the other decision"),
        ("DNB", 1, "falls with DN, rises at the reset after it"),
        ("DPB", 1, "falls with DP, rises at the reset after it"),
        ("KA" if one else "KB", 1, "lifted with G_STR at the swap on decision 1's losing side (D1 = A1 = 1: KA, 0: KB)"),
        ("KB" if one else "KA", 0, "held low by its nfet while D1 selects the other side"),
        ("GB", 1, "falls at the swap, rises at the swap back"),
    ]
    if change:
        rows += [
            ("A1" if one else "B1", 1, "capture 1 flips: the side of decision 1's winner rises"),
            ("B1_B" if one else "A1_B", 1, "capture 1 flips: the complement of the side that falls rises"),
            ("B2" if one else "A2", 1, "capture 2 flips: the side of decision 2's winner rises"),
            ("A2_B" if one else "B2_B", 1, "capture 2 flips: the complement of the side that falls rises"),
            ("Q" if one else "Q1B", 1, "Q follows the new data (Q1B, the inverse of A1 that drives it, for data 0)"),
            ("Q1B" if one else "Q", 0, "falls"),
            ("D1" if one else "D1B", 1, "csamp_hys's copy of decision 1 follows (D1B, its inverse, for data 0)"),
            ("D1B" if one else "D1", 0, "falls"),
            ("OK0_B" if one else "OK1_B", 1, "capture 1 flips: the last read's clean term ends"),
            ("OK1_B" if one else "OK0_B", 0, "falls when capture 2 completes the new clean term"),
            ("ERRB", 1, "falls between the decisions, rises after decision 2"),
            ("ERR", 1, "high between the decisions (new C1 against the old C2 reads as agreement), low after decision 2"),
        ]
    else:
        rows += [(field, 0, "holds: the same data as the read before")
                 for field in ("A1", "A1_B", "B1", "B1_B", "A2", "A2_B", "B2", "B2_B", "Q", "Q1B", "D1", "D1B",
                               "OK1_B", "OK0_B", "ERRB", "ERR")]
    if not hysteresis:
        rows = [row for row in rows if row[0] not in HYSTERESIS]
    return rows


def hand_sum(netlist_text, change=True, data=1, vdd=VDD_V, cell="csamp"):
    """(E in fJ, rows) for one CS read; rows [(field, net, C fF, edges, E fJ)], one for each toggling
    field name and those that hold (at 0 edges)."""
    parts, devices = read_parts(netlist_text, cell)
    tail_reset, hysteresis = has_tail_reset(parts, devices), has_hysteresis(parts)
    rows = []
    for field, edges, _ in toggles(change, data, tail_reset, hysteresis):
        net = resolve(parts, field)
        others = {other for pair in OPPOSITE if field in pair for other in pair - {field}}
        opposite = {resolve(parts, other) for other in others if hysteresis or other not in HYSTERESIS}
        c_ff = sum(node_cap_ff(parts, net, opposite))
        rows.append((field, net, c_ff, edges, edges * c_ff * vdd ** 2))
    return sum(row[4] for row in rows), rows


def largest(rows, count=5):
    """The COUNT rows of the largest energy, largest first."""
    if len(rows) < count:
        raise ValueError(f"{len(rows)} rows, fewer than {count}")
    return sorted(rows, key=lambda row: row[4], reverse=True)[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand sum of csamp's VDDS energy over one CS read")
    parser.add_argument("netlist", help="flat extracted csamp (netlists/csamp.spice of a sign-off run)")
    parser.add_argument("--same-data", action="store_true", help="the read before had the same data (captures hold)")
    parser.add_argument("--data", type=int, default=1, choices=(0, 1), help="data of the read (1: BL high)")
    args = parser.parse_args(argv)
    total, rows = hand_sum(Path(args.netlist).read_text(), change=not args.same_data, data=args.data)
    print("| node | net | C (fF) | rising edges | E (fJ) |")
    print("|---|---|---|---|---|")
    for field, net, c_ff, edges, e_fj in rows:
        if edges:
            print(f"| {field} | {net} | {c_ff:.2f} | {edges:g} | {e_fj:.1f} |")
    print(f"e_hand_fj = {total:.1f}")
    for rank, (field, net, c_ff, edges, e_fj) in enumerate(largest(rows), 1):
        print(f"largest {rank}: {field} ({net}) {e_fj:.1f} fJ = {edges:g} x {c_ff:.2f} fF x VDD^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
