"""Figures that the benches printed in signoff's runs, read back for the project's own cross-checks
(a hand calculation or a second simulation beside each kind of figure).

Each function fails with ValueError, naming the file, where an input is missing, garbled or short:
a check that cannot read its inputs never passes.
"""

import math
import re
from pathlib import Path

import numpy as np

from mesial_strobe import units

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# sky130A gate oxide of the 1.8 V devices: toxe = 4.148 nm = 4.148e-3 um, so
# Cox = 3.9 * 8.854e-3 fF/um / 4.148e-3 um = 8.32 fF/um^2.
COX_FF_UM2 = 3.9 * 8.854e-3 / 4.148e-3
# Junction of p+ diffusion in the n-well at about 1 V reverse bias, per um^2 and per um of edge; the
# kit's cj and cjsw at zero bias are about 1.4 fF/um^2 and 0.1 fF/um, and fall by a third at 1 V.
CJ_FF_UM2 = 0.9
CJSW_FF_UM = 0.07
# Shares of W * L * Cox at the bias of a swap edge, from the kit's models at tt, 27 C (printed by
# benches/diag/gate_share.sp): the input pair's gate with TAIL reset to VDDS (gate, drain and source
# at 1.0 V: off, overlaps and depletion charge only), and the channel of a swap switch that is on
# (pfet_01v8_lvt, gate at 0, channel at 1.0 V).
GATE_SHARE = 0.134
CHANNEL_SHARE = 0.909


def log_values(path, names):
    """{name: value} for each name, from the lines 'name = number' of an ngspice log; the last one wins."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise ValueError(f"{path}: {match[1]} = {match[2]} is not a number")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    return found


def sample_values(folder, point, names, count):
    """The values of the samples at one point ('tt_temp_27'), from FOLDER/POINT_sample_N/run.log."""
    folder = Path(folder)
    runs = sorted(folder.glob(f"{point}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(runs) != count:
        raise ValueError(f"{folder}: {len(runs)} samples at {point}, not {count}")
    return [log_values(run / "run.log", names) for run in runs]


def sigma(values):
    """Sample standard deviation; at least two finite values."""
    data = np.asarray(values, dtype=float)
    if data.size < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"sigma needs two or more finite values, not {values!r}")
    return float(np.std(data, ddof=1))


def pelgrom_pair_sigma_mv(a_vt_mv_um, w_um, l_um):
    """Sigma of the threshold difference of a pair, each device of area W * L: sqrt(2) A_VT / sqrt(W L)."""
    if min(a_vt_mv_um, w_um, l_um) <= 0:
        raise ValueError("A_VT, W and L must be positive")
    return math.sqrt(2.0) * a_vt_mv_um / math.sqrt(w_um * l_um)


def subckt_lines(netlist_text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", netlist_text)
    if not body:
        raise ValueError(f"the netlist has no subcircuit {name}")
    text = re.sub(r"\n\+", " ", body[1])
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def device_size(words, node):
    """W and L in um and the name=value parameters of one device line (d g s b model params) on NODE."""
    params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
    try:
        return float(params["w"]), float(params["l"]), params
    except (KeyError, ValueError):
        raise ValueError(f"device {words[0]} on {node} has no readable w and l") from None


def c_in_ff(netlist_text, node, cell="csamp"):
    """Capacitance on a latch input node of an extracted netlist, in fF: the wiring capacitors that
    touch it, W*L*Cox*GATE_SHARE of each gate on it, and the junctions (ad, pd or as, ps) on it."""
    wiring = gate = junction = 0.0
    seen = False
    for words in subckt_lines(netlist_text, cell):
        name = words[0].lower()
        if name.startswith("c") and node in (words[1], words[2]):
            try:
                wiring += units.parse(words[3]) * 1e15
            except ValueError:
                raise ValueError(f"capacitor {words[0]} = {words[3]} is not a number") from None
            seen = True
        elif name.startswith("x") and len(words) > 5:
            pins = words[1:5]
            if node not in pins:
                continue
            seen = True
            w, l, params = device_size(words, node)
            if pins[1] == node:
                gate += w * l * COX_FF_UM2 * GATE_SHARE
            for side, (area, edge) in ((0, ("ad", "pd")), (2, ("as", "ps"))):
                if pins[side] == node:
                    junction += float(params.get(area, 0)) * CJ_FF_UM2 + float(params.get(edge, 0)) * CJSW_FF_UM
    if not seen:
        raise ValueError(f"nothing in the netlist touches {node}")
    return wiring + gate + junction


def switch_channel_ff(netlist_text, node, cell="csamp"):
    """Channel capacitance of one swap switch on a latch input node, in fF: W*L*Cox*CHANNEL_SHARE,
    the mean over the devices whose drain or source is the node (one of them is on at a time)."""
    areas = []
    for words in subckt_lines(netlist_text, cell):
        if not (words[0].lower().startswith("x") and len(words) > 5) or node not in (words[1], words[3]):
            continue
        w, l, _ = device_size(words, node)
        areas.append(w * l)
    if not areas:
        raise ValueError(f"no device has its drain or source on {node}")
    return sum(areas) / len(areas) * COX_FF_UM2 * CHANNEL_SHARE


def keep_by_charge_sharing(c_bl_ff, c_in_ff_value, c_ch_ff=0.0):
    """k = (C_BL - C_in) / (C_BL + C_in + C_ch): the differential kept across one swap edge. C_in moves
    from one bitline to the other; the opening switch's channel charge (C_ch per volt) splits half to
    each side and the closing one takes C_ch from the joined node, so C_ch adds to the sum only."""
    if c_bl_ff <= 0 or c_in_ff_value < 0 or c_ch_ff < 0 or c_in_ff_value >= c_bl_ff:
        raise ValueError("need 0 <= C_in < C_BL and C_ch >= 0")
    return (c_bl_ff - c_in_ff_value) / (c_bl_ff + c_in_ff_value + c_ch_ff)


def dv_clear_from_band(err_lo_mv, err_hi_mv, step_mv=2.0, top_mv=100.0):
    """The cs bench's dv_clear_mv predicted from one sample's ERR band (offset bench): the smallest
    swept |dV| (0, step, ..., top) from which ERR is low at every larger swept |dV| for both data
    values, ERR being high for dV in [err_lo, err_hi]; top + step when ERR is high at top."""
    for name, value in (("err_lo_mv", err_lo_mv), ("err_hi_mv", err_hi_mv), ("step_mv", step_mv), ("top_mv", top_mv)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    if err_lo_mv > err_hi_mv or step_mv <= 0 or top_mv < 0:
        raise ValueError(f"need err_lo <= err_hi, step > 0, top >= 0 (got {err_lo_mv}, {err_hi_mv}, {step_mv}, {top_mv})")
    grid = np.arange(0.0, top_mv + step_mv / 2, step_mv)
    flagged = [(err_lo_mv <= x <= err_hi_mv) or (err_lo_mv <= -x <= err_hi_mv) for x in grid]
    clear = top_mv + step_mv
    for x, hit in zip(grid[::-1], flagged[::-1]):
        if hit:
            break
        clear = x
    return float(clear)


def far_edge_mv(t1_mv, err_lo_mv, err_hi_mv):
    """How far past dV = 0 the ERR band reaches on the side away from T1: err_hi for T1 <= 0, -err_lo
    for T1 > 0. Decision 1 is right beyond T1, so the band must hold 0 from the other side; a negative
    value is a band that misses 0 there (one data value read wrong with ERR low at small dV)."""
    for name, value in (("t1_mv", t1_mv), ("err_lo_mv", err_lo_mv), ("err_hi_mv", err_hi_mv)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    if err_lo_mv > err_hi_mv:
        raise ValueError(f"err_lo_mv {err_lo_mv} lies above err_hi_mv {err_hi_mv}")
    return float(err_hi_mv if t1_mv <= 0 else -err_lo_mv)
