"""Write a cell's netlist from its sizing JSON, the one source of its sizes (csamp, bitcell6t).

    python3 -m mesial_strobe.netlist cells/csamp.sizing.json cells/csamp.spice
    python3 -m mesial_strobe.netlist cells/bitcell6t.sizing.json cells/bitcell6t.spice

The topology is fixed here; every W, L, nf and m comes from the JSON. The netlist records the
generator, its command and the SHA-256 of the JSON, so a stale netlist is seen by a test.
"""

import argparse
import hashlib
import json
import sys
from pathlib import Path

from mesial_strobe import kit

# (instance, drain, gate, source, body, size group). Groups are the keys of "devices" in the JSON.
# Swap switches: straight (BL->INP, BLB->INN) on while G_STR is low, swapped while G_SWP is low.
CORE = [
    ("XMS1", "INP", "G_STR", "BL", "VDDS", "sw"),
    ("XMS2", "INN", "G_STR", "BLB", "VDDS", "sw"),
    ("XMS3", "INN", "G_SWP", "BL", "VDDS", "sw"),
    ("XMS4", "INP", "G_SWP", "BLB", "VDDS", "sw"),
    # StrongARM latch: INP > INN pulls X and then OUTN down first.
    ("XM1", "X", "INP", "TAIL", "VSS", "in"),
    ("XM2", "Y", "INN", "TAIL", "VSS", "in"),
    ("XM3", "OUTN", "OUTP", "X", "VSS", "nx"),
    ("XM4", "OUTP", "OUTN", "Y", "VSS", "nx"),
    ("XM5", "OUTN", "OUTP", "VDDS", "VDDS", "px"),
    ("XM6", "OUTP", "OUTN", "VDDS", "VDDS", "px"),
    ("XMR1", "OUTN", "SAEI", "VDDS", "VDDS", "rst"),
    ("XMR2", "OUTP", "SAEI", "VDDS", "VDDS", "rst"),
    ("XMR3", "X", "SAEI", "VDDS", "VDDS", "rst"),
    ("XMR4", "Y", "SAEI", "VDDS", "VDDS", "rst"),
    ("XMT", "TAIL", "SAEI", "VSS", "VSS", "tail"),
    # TAIL reset: while SAEI is low TAIL sits at VDDS, so the input pair has the same charge before
    # each decision; a TAIL left to creep up through the input pair carries the last decision's
    # channel charge across the swap (docs/review.md, second review, case 1).
    ("XMTR", "TAIL", "SAEI", "VDDS", "VDDS", "trst"),
    # Output buffers: DN = 1 when the latch decided INP > INN, DP = 1 for INP < INN. The LVT pull-up
    # takes its source from SAEI, which is high only while SAE is: idle, SAEI = DN = 0 and it has no
    # voltage across it, yet it turns on while the falling output is still near VDD.
    ("XMBN1", "DN", "OUTN", "VSS", "VSS", "obuf_n"),
    ("XMBP1", "DN", "OUTN", "SAEI", "VDDS", "obuf_p"),
    ("XMBN2", "DP", "OUTP", "VSS", "VSS", "obuf_n"),
    ("XMBP2", "DP", "OUTP", "SAEI", "VDDS", "obuf_p"),
]


def inverter(name, a, y, n="logic_n", p="logic_p", supply="VDDS"):
    """Y = NOT(A). With supply SAEI the pull-up is sourced from the latch clock, which is low when
    idle: the output is then high only while SAE is, and its pfet never has VDD across it idle."""
    return [(f"XM{name}N", y, a, "VSS", "VSS", n), (f"XM{name}P", y, a, supply, "VDDS", p)]


def nand2(name, a, b, y, n="logic_n", p="logic_p"):
    return [(f"XM{name}NA", y, a, f"{name}_S", "VSS", n), (f"XM{name}NB", f"{name}_S", b, "VSS", "VSS", n),
            (f"XM{name}PA", y, a, "VDDS", "VDDS", p), (f"XM{name}PB", y, b, "VDDS", "VDDS", p)]


def latch(name, d, db, en):
    """Capture latch, written while EN = 1 by nfets alone (a pfet_01v8 is too weak at ss, -40 C and
    1.0 V to pass a 1): a stack of two nfets (DB, EN) pulls {name} low, one of (D, EN) pulls {name}_B
    low. D and DB only drive gates, so the latch never loads the latch output's buffer. Two
    cross-coupled inverters hold it; their single pfets restore the high side (pfets in series barely
    conduct there)."""
    q, qb = name, f"{name}_B"
    return [(f"XM{name}S1", qb, d, f"{name}_S", "VSS", "set_n"), (f"XM{name}S2", f"{name}_S", en, "VSS", "VSS", "set_n"),
            (f"XM{name}R1", q, db, f"{name}_R", "VSS", "set_n"), (f"XM{name}R2", f"{name}_R", en, "VSS", "VSS", "set_n"),
            *inverter(f"{name}I", q, qb, "cap_n", "cap_p"), *inverter(f"{name}J", qb, q, "cap_n", "cap_p")]


# Input buffers on VDDS; break-before-make swap control (cross-coupled NANDs: G_SWP falls only after
# G_STR has risen, and back); two captures keyed by the SWT state, C1 (A1, B1) at SWT = 0 and C2
# (A2, B2) at SWT = 1, each a pair of latches written while EN0 (EN1) is high within the SAE pulse:
# cleared through DNB (DPB) at its start, set when DN (DP) rises. SAEW falls before SAEI does, so a
# capture closes before DN and DP fall. ERR is the dual-rail XNOR of the two decisions,
# ERR = NOT(A1 B2 + B1 A2), so that an unresolved decision (DN = DP = 0 at the end of its SAE pulse)
# reads as agreement, ERR = 1. It is built of NAND gates, whose pull-ups are single pfets:
# OK1_B = NAND(A1, B2) is low for a clean read of 1, OK0_B = NAND(B1, A2) for a clean read of 0,
# ERRB = NAND(OK1_B, OK0_B) is high for either. At sf and ss, -40 C a pfet_01v8 has abs(V_T) near
# VDD, and two in series barely conduct: an AOI22 here took over 5 ns to raise its output. Q and
# ERR come from output inverters (out_n, out_p) that drive the column's load. Q1B = NOT(A1) drives
# Q's output inverter and D1's, so that no load on Q and not the 13 fF of wire to csamp_hys reaches
# the capture latch: on A1 itself that wire left a latch written late in its window half-way
# (A1 0.17 V, A1_B 0.6 V at ss, -40 C). D1 (= A1) leaves the cell for csamp_hys.
# pfet_01v8_lvt only where the output is high when idle (SAE = SWT = 0) or where the pull-up is sourced
# from SAEI, so that it has no VDD across it then: SAEB, SWTB, G_SWP, EN0B, EN1B; SAEW, EN0, EN1 and
# (in csamp_core) DN, DP. Every other pull-up is pfet_01v8.
LOGIC = [
    *inverter("SA1", "SAE", "SAEB", "in_buf_n", "in_buf_p"),
    *inverter("SA2", "SAEB", "SAEI", "clk_n", "clk_p"),
    *inverter("SA3", "SAEB", "SAEW", "win_n", "win_p", "SAEI"),
    *inverter("SW1", "SWT", "SWTB", "in_buf_n", "in_buf_p"),
    *inverter("SW2", "SWTB", "SWTI", "swc_n", "swi_p"),
    *nand2("BM1", "SWTB", "G_SWP", "G_STR", "swc_n", "str_p"),
    *nand2("BM2", "SWTI", "G_STR", "G_SWP", "swc_n", "swp_p"),
    *nand2("EN0", "SAEW", "SWTB", "EN0B", "en_n", "enb_p"),
    *inverter("EI0", "EN0B", "EN0", "en_n", "en_p", "SAEI"),
    *nand2("EN1", "SAEW", "SWTI", "EN1B", "en_n", "enb_p"),
    *inverter("EI1", "EN1B", "EN1", "en_n", "en_p", "SAEI"),
    *inverter("DNI", "DN", "DNB", "nb_n", "nb_p"),
    *inverter("DPI", "DP", "DPB", "nb_n", "nb_p"),
    *latch("A1", "DN", "DNB", "EN0"),
    *latch("B1", "DP", "DPB", "EN0"),
    *latch("A2", "DN", "DNB", "EN1"),
    *latch("B2", "DP", "DPB", "EN1"),
    *nand2("OK1", "A1", "B2", "OK1_B"),
    *nand2("OK0", "B1", "A2", "OK0_B"),
    *nand2("EB", "OK1_B", "OK0_B", "ERRB", "erb_n", "erb_p"),
    *inverter("EO", "ERRB", "ERR", "out_n", "out_p"),
    *inverter("QB", "A1", "Q1B", "buf_n", "buf_p"),
    *inverter("QO", "Q1B", "Q", "out_n", "out_p"),
    *inverter("DO", "Q1B", "D1", "buf_n", "buf_p"),
]

# Hysteresis of the second decision. While the straight pair is off (G_STR high: the swap and the
# swapped state) the bitline on the losing side of decision 1 is lifted by a MOS capacitor: D1 = 1
# (decision 1 read BL high) lifts BLB through KA, D1 = 0 lifts BL through KB. After the swap that
# bitline faces the input that lost decision 1, so decision 2 is pushed towards the same latch
# decision, i.e. towards ERR = 1, whatever the column's own offset. A column whose two decisions
# differ in offset by less than the lift then flags dV = 0 (docs/review.md, second review, case 1).
# D1 is A1, the capture latch of decision 1 (Q's own value), through two inverters of csamp_logic:
# it has settled about 1 ns after the capture, before SWT rises, and no load on Q reaches it.
# The lift is charge on the bitline itself, so it leaves with the swap back on the same bitline and
# never outlives the swapped state. KA and KB are passed from G_STR (low when idle), so their lvt
# pull-ups never have VDD across them idle; D1B may be low when idle, so its pull-up is pfet_01v8.
HYS = [
    ("XMHDN", "D1B", "D1", "VSS", "VSS", "hys_n"),
    ("XMHDP", "D1B", "D1", "VDDS", "VDDS", "hys_dp"),
    ("XMHGN", "GB", "G_STR", "VSS", "VSS", "hys_n"),
    ("XMHGP", "GB", "G_STR", "VDDS", "VDDS", "hys_p"),
    ("XMHAP", "KA", "D1B", "G_STR", "VDDS", "hys_p"),
    ("XMHAN", "KA", "D1B", "VSS", "VSS", "hys_n"),
    ("XMHAG", "KA", "GB", "VSS", "VSS", "hys_n"),
    ("XMHBP", "KB", "D1", "G_STR", "VDDS", "hys_p"),
    ("XMHBN", "KB", "D1", "VSS", "VSS", "hys_n"),
    ("XMHBG", "KB", "GB", "VSS", "VSS", "hys_n"),
    # Capacitors: gate on the bitline, source and drain on K; K rising empties the channel and
    # lifts the bitline.
    ("XMHCA", "KA", "BLB", "KA", "VSS", "hys_cap"),
    ("XMHCB", "KB", "BL", "KB", "VSS", "hys_cap"),
]

SUBCKTS = [
    ("csamp_core", "BL BLB SAEI G_STR G_SWP DN DP VDDS VSS", CORE,
     "swap switches, StrongARM latch, output buffers"),
    ("csamp_logic", "SAE SWT DN DP SAEI G_STR G_SWP D1 Q ERR VDDS VSS", LOGIC,
     "SAE and SWT input buffers, break-before-make swap control, capture latches, ERR"),
    ("csamp_hys", "D1 G_STR BL BLB VDDS VSS", HYS,
     "hysteresis of the second decision: lifts the bitline on decision 1's losing side while swapped"),
]
TOP_PORTS = "BL BLB SAE SWT Q ERR VDDS VSS"
GROUPS = sorted({row[5] for _, _, rows, _ in SUBCKTS for row in rows})

# bitcell6t: Q is the storage node on BL's side, QB on BLB's. A read with Q = 0 discharges BL through
# XPGL and XPDL; with QB = 0 it discharges BLB.
BITCELL = [
    ("XPGL", "BL", "WL", "Q", "VSS", "pg"),
    ("XPDL", "Q", "QB", "VSS", "VSS", "pd"),
    ("XPUL", "Q", "QB", "VDD", "VDD", "pu"),
    ("XPGR", "BLB", "WL", "QB", "VSS", "pg"),
    ("XPDR", "QB", "Q", "VSS", "VSS", "pd"),
    ("XPUR", "QB", "Q", "VDD", "VDD", "pu"),
]
BITCELL_PORTS = "WL BL BLB VDD VSS"
# Device groups each cell's sizing JSON must hold, by its "cell" key.
CELL_GROUPS = {"csamp": GROUPS, "bitcell6t": sorted({row[5] for row in BITCELL})}


def load(path):
    """The sizing JSON as a dict, with every device group present and within the kit's limits."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such sizing file")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    devices = sizing.get("devices") if isinstance(sizing, dict) else None
    if not isinstance(devices, dict):
        raise ValueError(f"{path}: no 'devices' table")
    cell = sizing.get("cell", "csamp")
    if cell not in CELL_GROUPS:
        raise ValueError(f"{path}: cell {cell!r} is not one of {', '.join(sorted(CELL_GROUPS))}")
    groups = CELL_GROUPS[cell]
    for group in groups:
        entry = devices.get(group)
        if not isinstance(entry, dict):
            raise ValueError(f"{path}: device group {group!r} is missing")
        missing = [key for key in ("model", "w_um", "l_um", "nf", "m") if key not in entry]
        if missing:
            raise ValueError(f"{path}: device group {group!r} lacks {', '.join(missing)}")
        kit.check_device(group, entry["model"], entry["w_um"], entry["l_um"], entry["nf"], entry["m"])
    unused = sorted(set(devices) - set(groups))
    if unused:
        raise ValueError(f"{path}: device groups {', '.join(unused)} are used by no device")
    return sizing


def number(value):
    return f"{round(value, 6):g}"


def junctions(w_um, nf):
    """Drain and source areas (um^2) and perimeters (um) of nf fingers of width w_um with 0.29 um
    contacted diffusion, as the kit's schematics give them: with an even nf the source has the extra
    stripe. Without them a schematic simulation leaves out the junctions that extraction has."""
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return {"ad": drains * w_um * 0.29, "as": sources * w_um * 0.29,
            "pd": 2 * drains * (w_um + 0.29), "ps": 2 * sources * (w_um + 0.29)}


def device_line(row, devices):
    name, d, g, s, b, group = row
    size = devices[group]
    w_total = size["w_um"] * size["nf"]
    area = " ".join(f"{key}={number(value)}" for key, value in junctions(size["w_um"], size["nf"]).items())
    return (f"{name} {d} {g} {s} {b} {kit.PREFIX}{size['model']} "
            f"L={number(size['l_um'])} W={number(w_total)} nf={size['nf']} {area} m={size['m']}")


def render(sizing, source_name, digest):
    devices = sizing["devices"]
    out = [
        "* csamp: cross-sensing sense amplifier of one column (swap switches, StrongARM latch, ERR)",
        f"* Generated by mesial_strobe.netlist from {source_name} (sha256 {digest}); do not edit.",
        f"* Command: python3 -m mesial_strobe.netlist {source_name} <this file>",
        "* W is the total width of nf fingers, in um; L in um; ad, as in um^2 and pd, ps in um.",
        "",
    ]
    for name, ports, rows, about in SUBCKTS:
        out += [f"* {name}: {about}", f".subckt {name} {ports}"]
        out += [device_line(row, devices) for row in rows]
        out += [f".ends {name}", ""]
    out += [
        "* csamp: ports BL BLB (bitlines), SAE (sense enable), SWT (swap), Q (data), ERR, VDDS, VSS",
        f".subckt csamp {TOP_PORTS}",
        "XCORE BL BLB SAEI G_STR G_SWP DN DP VDDS VSS csamp_core",
        "XLOGIC SAE SWT DN DP SAEI G_STR G_SWP D1 Q ERR VDDS VSS csamp_logic",
        "XHYS D1 G_STR BL BLB VDDS VSS csamp_hys",
        ".ends csamp",
        "",
    ]
    return "\n".join(out)


def render_bitcell(sizing, source_name, digest):
    devices = sizing["devices"]
    out = [
        "* bitcell6t: 6T SRAM cell (pull-downs XPD, access XPG, pull-ups XPU), drawn under logic rules",
        f"* Generated by mesial_strobe.netlist from {source_name} (sha256 {digest}); do not edit.",
        f"* Command: python3 -m mesial_strobe.netlist {source_name} <this file>",
        "* W is the total width of nf fingers, in um; L in um; ad, as in um^2 and pd, ps in um.",
        "",
        "* ports: WL (word line), BL BLB (bitlines), VDD, VSS; storage nodes Q (BL side) and QB",
        f".subckt bitcell6t {BITCELL_PORTS}",
        *(device_line(row, devices) for row in BITCELL),
        ".ends bitcell6t",
        "",
    ]
    return "\n".join(out)


def generate(json_path, name_in_header=None):
    data = Path(json_path).read_bytes() if Path(json_path).is_file() else b""
    sizing = load(json_path)
    digest = hashlib.sha256(data).hexdigest()
    draw = render_bitcell if sizing.get("cell") == "bitcell6t" else render
    return draw(sizing, name_in_header or str(json_path), digest)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's netlist (csamp, bitcell6t) from its sizing JSON.")
    parser.add_argument("sizing", help="the sizing JSON, e.g. cells/csamp.sizing.json")
    parser.add_argument("netlist", help="the netlist to write, e.g. cells/csamp.spice")
    args = parser.parse_args(argv)
    try:
        text = generate(args.sizing)
    except (ValueError, RuntimeError) as error:
        print(f"mesial_strobe.netlist: {error}", file=sys.stderr)
        return 2
    target = Path(args.netlist)
    temporary = target.with_name(target.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
