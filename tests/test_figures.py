"""The readers and hand calculations behind the after-signoff cross-checks."""

import math

import pytest

from mesial_strobe import figures


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_log_values_reads_the_last_print(tmp_path):
    log = write(tmp_path / "run.log", "vos_mv = 1.0\nnoise\nvos_mv = -2.5e+00\nkeep = 0.61\n")
    assert figures.log_values(log, ["vos_mv", "keep"]) == {"vos_mv": -2.5, "keep": 0.61}


def test_log_values_refuses_a_garbled_value(tmp_path):
    log = write(tmp_path / "run.log", "vos_mv = nan\nkeep = 0.6\n")
    with pytest.raises(ValueError, match="not a number"):
        figures.log_values(log, ["vos_mv"])


def test_log_values_refuses_a_missing_line_and_a_missing_file(tmp_path):
    log = write(tmp_path / "run.log", "keep = 0.6\n")
    with pytest.raises(ValueError, match="no line for vos_mv"):
        figures.log_values(log, ["vos_mv", "keep"])
    with pytest.raises(ValueError, match="no such log"):
        figures.log_values(tmp_path / "absent.log", ["keep"])


def test_sample_values_needs_every_sample(tmp_path):
    for n in (1, 2, 10):
        write(tmp_path / f"tt_temp_27_sample_{n}" / "run.log", f"vos_mv = {n}\n")
    got = figures.sample_values(tmp_path, "tt_temp_27", ["vos_mv"], 3)
    assert [v["vos_mv"] for v in got] == [1, 2, 10]   # in sample order, not name order
    with pytest.raises(ValueError, match="3 samples at tt_temp_27, not 30"):
        figures.sample_values(tmp_path, "tt_temp_27", ["vos_mv"], 30)


def test_sigma_is_the_sample_deviation_and_needs_two_values():
    assert figures.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2.0))
    with pytest.raises(ValueError):
        figures.sigma([1.0])
    with pytest.raises(ValueError):
        figures.sigma([1.0, float("nan")])


def test_pelgrom_pair_sigma_by_hand():
    # sqrt(2) * 5.46 mV um / sqrt(1.5 um * 0.5 um) = 8.92 mV (the plan: "a sigma of about 9 mV")
    assert figures.pelgrom_pair_sigma_mv(5.46, 1.5, 0.5) == pytest.approx(8.916, abs=0.01)
    with pytest.raises(ValueError):
        figures.pelgrom_pair_sigma_mv(5.46, 0.0, 0.5)


NETLIST = """* fake extraction
.subckt csamp BL BLB VDDS VSS
X1 xcore_inp g_str BL VDDS sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X2 xcore_x xcore_inp xcore_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 xcore_y xcore_inn xcore_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Cw1 VSS xcore_inp 1e-15
Cw2 xcore_inn xcore_inp 0.5e-15
.ends
"""


def test_cox_by_hand():
    # eps_ox / t_ox = 3.9 * 8.854e-12 F/m / 4.148e-9 m = 8.32e-3 F/m^2 = 8.32 fF/um^2
    assert figures.COX_FF_UM2 == pytest.approx(8.32, abs=0.01)


def test_c_in_by_hand_in_ff():
    # gate 2 um * 0.5 um * 8.32 fF/um^2 * 0.134, junction 0.29 * 0.9 + 2.58 * 0.07, wiring 1.5 fF
    assert figures.c_in_ff(NETLIST, "xcore_inp") == pytest.approx(1.115 + 0.442 + 1.5, abs=0.01)


def test_c_in_adds_wiring_gate_and_junction_by_hand():
    gate = 2 * 0.5 * figures.COX_FF_UM2 * figures.GATE_SHARE
    junction = 0.29 * figures.CJ_FF_UM2 + 2.58 * figures.CJSW_FF_UM   # X1's drain only
    assert figures.c_in_ff(NETLIST, "xcore_inp") == pytest.approx(1.5 + gate + junction)


def test_c_in_refuses_a_node_that_nothing_touches_and_a_garbled_capacitor():
    with pytest.raises(ValueError, match="nothing in the netlist touches"):
        figures.c_in_ff(NETLIST, "xcore_nowhere")
    with pytest.raises(ValueError, match="not a number"):
        figures.c_in_ff(NETLIST.replace("1e-15", "1x5"), "xcore_inp")
    with pytest.raises(ValueError, match="no subcircuit"):
        figures.c_in_ff(NETLIST, "xcore_inp", cell="sacol")


def test_keep_by_charge_sharing_by_hand():
    # the plan, section 3: k = 0.76 for C_in = 4 fF on 30 fF; with 10 fF of switch channel 26 / 44
    assert figures.keep_by_charge_sharing(30.0, 4.0) == pytest.approx(26 / 34)
    assert figures.keep_by_charge_sharing(30.0, 4.0, 10.0) == pytest.approx(26 / 44)
    with pytest.raises(ValueError):
        figures.keep_by_charge_sharing(30.0, 30.0)
    with pytest.raises(ValueError):
        figures.keep_by_charge_sharing(30.0, 4.0, -1.0)


def test_switch_channel_by_hand_in_ff():
    # X1, the one device with xcore_inp on its drain: 1 um * 0.35 um * 8.32 fF/um^2 * 0.909
    assert figures.switch_channel_ff(NETLIST, "xcore_inp") == pytest.approx(0.35 * 8.32 * 0.909, abs=0.01)


def test_switch_channel_is_the_mean_of_the_switches_on_the_node():
    two = NETLIST.replace("Cw1 ", "X9 BLB g_swp xcore_inp VDDS sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35\nCw1 ")
    assert figures.switch_channel_ff(two, "xcore_inp") == pytest.approx(2 * 0.35 * 8.32 * 0.909, abs=0.01)


def test_switch_channel_refuses_a_node_without_a_switch_and_a_garbled_size():
    with pytest.raises(ValueError, match="drain or source"):
        figures.switch_channel_ff(NETLIST, "xcore_inn")
    with pytest.raises(ValueError, match="no readable w and l"):
        figures.switch_channel_ff(NETLIST.replace("w=1 l=0.35", "w=1x l=0.35"), "xcore_inp")


def test_dv_clear_from_a_band_that_holds_zero():
    # ERR high from -7.5 to +11.2 mV: the first grid point past both edges is 12 mV
    assert figures.dv_clear_from_band(-7.5, 11.2) == 12.0
    assert figures.dv_clear_from_band(-11.2, 7.5) == 12.0


def test_dv_clear_just_past_and_on_an_edge():
    assert figures.dv_clear_from_band(-3.0, 9.9) == 10.0
    assert figures.dv_clear_from_band(-3.0, 10.0) == 12.0      # ERR high at 10 mV itself


def test_dv_clear_of_a_band_on_one_side_of_zero():
    # ERR high from 4 to 9 mV only: reads at 0 and 2 mV are clean, then flagged, clean from 10 mV
    assert figures.dv_clear_from_band(4.0, 9.0) == 10.0
    assert figures.dv_clear_from_band(-9.0, -4.0) == 10.0


def test_dv_clear_past_the_sweep():
    assert figures.dv_clear_from_band(-20.0, 100.0) == 102.0
    assert figures.dv_clear_from_band(-20.0, 99.9) == 100.0


def test_dv_clear_refuses_a_garbled_band():
    with pytest.raises(ValueError):
        figures.dv_clear_from_band(5.0, -5.0)
    with pytest.raises(ValueError):
        figures.dv_clear_from_band(float("nan"), 5.0)
    with pytest.raises(ValueError):
        figures.dv_clear_from_band("-3", 5.0)


def test_far_edge_on_each_side_of_t1():
    assert figures.far_edge_mv(-3.0, -3.5, 14.0) == 14.0
    assert figures.far_edge_mv(3.0, -14.0, 3.5) == 14.0
    assert figures.far_edge_mv(0.0, -2.0, 9.0) == 9.0


def test_far_edge_of_a_band_that_misses_zero_is_negative():
    assert figures.far_edge_mv(-6.0, -20.0, -1.0) == -1.0
    assert figures.far_edge_mv(6.0, 1.0, 20.0) == -1.0


def test_far_edge_refuses_a_garbled_band():
    with pytest.raises(ValueError):
        figures.far_edge_mv(1.0, 5.0, -5.0)
    with pytest.raises(ValueError):
        figures.far_edge_mv(float("inf"), -1.0, 1.0)
