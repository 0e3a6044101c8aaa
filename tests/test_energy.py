"""The hand sum of csamp's VDDS energy (mesial_strobe.energy) on small synthetic netlists whose
capacitances are known, and the energy bench's arithmetic on a stub csamp whose energy is known."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mesial_strobe import energy, figures

ROOT = Path(__file__).resolve().parents[1]
GATE = figures.COX_FF_UM2 * energy.GATE_SHARE     # fF per um^2 of gate


def subckt(lines):
    return ".subckt csamp BL BLB SAE SWT Q ERR VDDS VSS\n" + "\n".join(lines) + "\n.ends csamp\n"


SMALL = subckt([
    "Cw0 xlogic_saeb VSS 2f",
    "Cw1 xlogic_saeb saei 0.5f",         # SAEB and SAEI move the opposite way: 2 C
    "Cw2 xlogic_saeb g_str 1e-15",       # a node that moves at another time: C
    "X0 saei xlogic_saeb VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1 as=0.5 pd=4 ps=3",
    "X1 xlogic_saeb SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.3 as=0.3 pd=2 ps=2 m=2",
])


def test_a_node_total_is_wiring_gate_and_junction():
    parts, _ = energy.read_parts(SMALL)
    wire, gate, junction = energy.node_cap_ff(parts, "xlogic_saeb", opposite={"saei"})
    assert wire == pytest.approx(2.0 + 2 * 0.5 + 1.0)
    assert gate == pytest.approx(2 * 0.15 * GATE)
    # drain of X1 (m = 2): 2 * (0.3 * CJ + 2 * CJSW)
    assert junction == pytest.approx(2 * (0.3 * figures.CJ_FF_UM2 + 2 * figures.CJSW_FF_UM))


def test_a_coupling_cap_counts_once_unless_the_other_node_moves_the_other_way():
    parts, _ = energy.read_parts(SMALL)
    apart = sum(energy.node_cap_ff(parts, "xlogic_saeb"))
    opposed = sum(energy.node_cap_ff(parts, "xlogic_saeb", opposite={"saei"}))
    assert opposed - apart == pytest.approx(0.5)
    # Both ends of a wiring capacitor see it.
    assert energy.node_cap_ff(parts, "g_str") == pytest.approx((1.0, 0.0, 0.0))
    # SAEI: drain of X0 and the 0.5 fF to SAEB.
    assert sum(energy.node_cap_ff(parts, "saei")) == pytest.approx(0.5 + 1 * figures.CJ_FF_UM2 + 4 * figures.CJSW_FF_UM)


def test_a_mos_capacitor_counts_its_channel_on_both_plates():
    parts, _ = energy.read_parts(subckt(["XC hka BLB hka VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0 as=0 pd=0 ps=0"]))
    assert energy.node_cap_ff(parts, "hka")[1] == pytest.approx(0.42 * 0.4 * GATE)
    assert energy.node_cap_ff(parts, "blb")[1] == pytest.approx(0.42 * 0.4 * GATE)


def test_a_missing_node_fails():
    parts, _ = energy.read_parts(SMALL)
    with pytest.raises(ValueError, match="nothing in the netlist touches"):
        energy.node_cap_ff(parts, "xlogic_en0")
    with pytest.raises(ValueError, match="EN0: no net"):
        energy.resolve(parts, "EN0")
    with pytest.raises(ValueError, match="no subcircuit csamp"):
        energy.read_parts(SMALL.replace("csamp", "other"))


@pytest.mark.parametrize("line, says", [
    ("Cw9 xlogic_saeb VSS 2.0x", "Cw9 = 2.0x is not a number"),
    ("Cw9 xlogic_saeb VSS", "Cw9 has no value"),
    ("X9 a b c VSS sky130_fd_pr__nfet_01v8_lvt w=abc l=0.15", "X9 has no readable"),
    ("X9 a b c VSS sky130_fd_pr__nfet_01v8_lvt l=0.15", "X9 has no readable"),
    ("X9 a b c VSS sky130_fd_pr__nfet_01v8_lvt w=0.42u l=0.15", "X9 has no readable"),
    ("XCORE BL BLB SAEI G_STR G_SWP DN DP VDDS VSS csamp_core", "not a MOS device"),
    ("R0 saei saei_1 12.5", "a resistor splits a net"),
])
def test_a_garbled_value_or_an_unread_element_fails(line, says):
    with pytest.raises(ValueError, match=says):
        energy.read_parts(subckt(["Cw0 xlogic_saeb VSS 2f", line]))


def full_netlist(c_ff=1.0, tail_reset=True, hysteresis=True):
    """Every net of NAMES with c_ff to VSS and nothing else, plus the TAIL reset pfet if asked."""
    lines = [f"C{n} {names[0]} VSS {c_ff}f" for n, (field, names) in enumerate(energy.NAMES.items())
             if field in ("SAE", "SWT") or hysteresis or field not in energy.HYSTERESIS]
    if tail_reset:
        lines.append("XTR xcore_tail saei VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=1e-6 l=0.5 ad=0 as=0 pd=0 ps=0")
    return subckt(lines)


# Rising edges of one CS read (data 1): 28 that every read has (SAEB, SAEI, SAEW, X, Y, TAIL 2 each,
# 16 single edges), and 9 more for a data change (4 capture nodes, Q or Q1B, D1 or D1B, the clean
# term that ends, ERRB, ERR).
@pytest.mark.parametrize("change, tail_reset, hysteresis, edges", [
    (True, True, True, 37), (False, True, True, 28), (False, False, True, 27), (False, True, False, 26),
])
def test_the_sum_counts_each_edge_once(change, tail_reset, hysteresis, edges):
    total, rows = energy.hand_sum(full_netlist(1.0, tail_reset, hysteresis), change=change)
    # The TAIL reset pfet adds its (tiny) gate to SAEI: 1e-6 um wide.
    assert total == pytest.approx(edges, abs=1e-3)
    assert sum(row[3] for row in rows) == edges


def test_data_0_moves_the_other_side_of_each_capture():
    _, one = energy.hand_sum(full_netlist(), change=True, data=1)
    _, zero = energy.hand_sum(full_netlist(), change=True, data=0)
    rising = lambda rows: {row[0] for row in rows if row[3]}
    assert {"A1", "B1_B", "B2", "A2_B", "Q", "D1", "KA", "OK0_B"} <= rising(one)
    assert {"B1", "A1_B", "A2", "B2_B", "Q1B", "D1B", "KB", "OK1_B"} <= rising(zero)
    assert not {"B1", "A1_B", "A2", "B2_B", "Q1B", "D1B", "KB", "OK1_B"} & rising(one)
    with pytest.raises(ValueError, match="data is 0 or 1"):
        energy.toggles(True, data=2)


def test_a_part_of_the_hysteresis_nets_fails():
    parts, _ = energy.read_parts(full_netlist())
    del parts["xhys_ka"]
    with pytest.raises(ValueError, match="csamp_hys in part"):
        energy.has_hysteresis(parts)


def test_two_names_for_one_net_fail():
    text = full_netlist().replace(".ends", "Cx hqb VSS 1f\n.ends")
    with pytest.raises(ValueError, match="D1B: more than one net"):
        energy.hand_sum(text)


ROWS = [("A", "a", 1.0, 1, 10.0), ("B", "b", 1.0, 1, 50.0), ("C", "c", 1.0, 1, 30.0),
        ("D", "d", 1.0, 1, 20.0), ("E", "e", 1.0, 1, 40.0), ("F", "f", 1.0, 1, 5.0), ("G", "g", 1.0, 1, 45.0)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_the_five_largest_in_either_order(rows):
    assert [row[0] for row in energy.largest(rows)] == ["B", "G", "E", "C", "D"]


def test_fewer_rows_than_asked_fail():
    with pytest.raises(ValueError, match="fewer than 5"):
        energy.largest(ROWS[:4])


# The bench on a stub csamp: SAE's rising edges charge CS from VDDS, SWT's rise CW and its fall CWB;
# a data-dependent CD is charged at each SAE rise when the bitline of data DSEL is high; RLEAK draws
# 1 uA idle, which the bench must remove. Q samples BL > BLB while SAE is high and SWT low; ERR = 0.
STUB = """.subckt csamp BL BLB SAE SWT Q ERR VDDS VSS
RLEAK VDDS VSS 1meg
* The switches act 100 ps after SAE and SWT, clear of the phase edges (a charge taken within a step
* of an edge is split between two phases).
RSD SAE SAED 10k
CSD SAED VSS 10f
RWD SWT SWTD 10k
CWD SWTD VSS 10f
BSAEN SAEN VSS V = v(saed) > 0.5 ? 0 : 1
BSWTN SWTN VSS V = v(swtd) > 0.5 ? 0 : 1
SCS1 VDDS NS SAED VSS sws
SCS2 NS VSS SAEN VSS sws
CS NS VSS 10f
SCW1 VDDS NW SWTD VSS sws
SCW2 NW VSS SWTN VSS sws
CW NW VSS 5f
SCB1 VDDS NB SWTN VSS sws
SCB2 NB VSS SWTD VSS sws
CWB NB VSS 7f
BSEL SEL VSS V = ({DSEL} * 2 - 1) * (v(bl) - v(blb)) > 0 && v(saed) > 0.5 ? 1 : 0
SCD1 VDDS ND SEL VSS sws
SCD2 ND VSS SAEN VSS sws
CD ND VSS 3f
BC1 C1 VSS V = v(bl) > v(blb) ? 1 : 0
BE1 E1 VSS V = v(sae) > 0.5 && v(swt) < 0.5 ? 1 : 0
S1 H1 C1 E1 VSS sws
CH1 H1 VSS 1p
BQ Q VSS V = v(h1) > 0.5 ? 1 : 0
BERR ERR VSS V = 0
.model sws sw vt=0.5 vh=0 ron=1k roff=1e15
.ends csamp
"""


def run_stub(tmp_path, dsel):
    deck = (ROOT / "benches" / "energy.sp").read_text().split("\n", 1)[1]
    text = f"* energy on the stub\n.param vdd=1.0 DSEL={dsel}\n" + STUB + deck
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bench test cannot run"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}


@pytest.mark.parametrize("dsel", [1, 0])
def test_the_bench_sums_by_phase_removes_idle_and_takes_the_largest_read(tmp_path, dsel):
    got = run_stub(tmp_path, dsel)
    # 2 x 10 fF (SAE) + 5 fF (swap) + 7 fF (swap back) at 1 V; 2 x 3 fF more for the data DSEL.
    picked, other = ("e_chg_d1_fj", "e_chg_d0_fj") if dsel else ("e_chg_d0_fj", "e_chg_d1_fj")
    assert got[picked] == pytest.approx(38.0, abs=0.3)
    assert got[other] == pytest.approx(32.0, abs=0.3)
    four = [got[name] for name in ("e_chg_d1_fj", "e_chg_d0_fj", "e_same_d1_fj", "e_same_d0_fj")]
    assert got["e_read_fj"] == max(four)
    assert got["e_read_fj"] == pytest.approx(38.0, abs=0.3)
    assert got["i_quiet_na"] == pytest.approx(1000.0, rel=0.01)
    # Run 0 reads data 1: CD charges in both pulses when DSEL = 1.
    extra = 3.0 if dsel else 0.0
    for name, value in (("e_sae1_fj", 10.0 + extra), ("e_sae1_fall_fj", 0.0), ("e_swap_fj", 5.0),
                        ("e_sae2_fj", 10.0 + extra), ("e_sae2_fall_fj", 0.0), ("e_swap_back_fj", 7.0),
                        ("e_tail_fj", 0.0)):
        assert got[name] == pytest.approx(value, abs=0.2), name
    assert got["reads_wrong"] == 0
