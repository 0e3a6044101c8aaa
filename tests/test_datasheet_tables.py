"""docs/datasheet_tables.py on a made-up run folder: known figures give known table cells, and a
missing run or line stops it."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "docs" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def make_run(tmp_path, t1_values, lo=-8.0, hi=12.0):
    for n, t1 in enumerate(t1_values, start=1):
        d = tmp_path / "spec" / "offset" / f"tt_temp_27_sample_{n}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"vos_mv = {t1}\nt2_mv = 9\nkeep = 0.5\nhys_mv = 10\nerr_lo_mv = {lo}\nerr_hi_mv = {hi}\n")
        d = tmp_path / "spec" / "cs" / f"tt_temp_27_sample_{n}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"wrong_without_err = 0\nerr_at_100mv = 0\npoints = 102\ndv_clear_mv = {20 + n % 3 * 2}\n")


def test_offset_row_statistics(tmp_path):
    make_run(tmp_path, [-2.0, 2.0] * 15)
    cells = [c.strip() for c in tables.offset_row(tmp_path / "spec", "tt", 27).split("|")[1:-1]]
    # mean 0, sigma of +-2 over 30 values = 2 * sqrt(30 / 29)
    assert cells[1] == "0.00" and cells[2] == "2.03" and cells[3] == "6.1"
    assert cells[4] == "4.1"       # T2 + T1/keep - lift/keep: 9 +- 4 - 20, sigma 4 * sqrt(30 / 29)
    assert cells[5] == "0.500" and cells[6] == "10.0"
    assert cells[7] == "8.0"       # far edge: err_hi for T1 <= 0, -err_lo for T1 > 0; least is 8
    assert cells[8] == "0"


def test_a_band_that_misses_zero_is_counted(tmp_path):
    make_run(tmp_path, [-2.0] * 30, lo=1.0, hi=12.0)
    assert tables.offset_row(tmp_path / "spec", "tt", 27).rstrip(" |").endswith("30")


def test_cs_row_takes_worst_and_median(tmp_path):
    make_run(tmp_path, [0.0] * 30)
    cells = [c.strip() for c in tables.cs_row(tmp_path / "spec", "tt", 27).split("|")[1:-1]]
    assert cells[1:] == ["0", "0", "102", "24", "22"]


def test_a_missing_run_stops_it(tmp_path):
    make_run(tmp_path, [0.0] * 29)
    assert tables.main([str(tmp_path)]) == 2


def test_a_garbled_line_stops_it(tmp_path):
    make_run(tmp_path, [0.0] * 30)
    (tmp_path / "spec" / "offset" / "tt_temp_27_sample_3" / "run.log").write_text("vos_mv = x\n")
    with pytest.raises(ValueError):
        tables.offset_row(tmp_path / "spec", "tt", 27)


FLIP_LOG = ("wrong_without_err = {w}\nerr_at_100mv = 0\npoints = 102\ndv_clear_mv = {d}\nmidrail_reads = {w}\n"
            "rail_margin_min_v = {m}\n")


def make_flip_runs(tmp_path, flip="1", temp="-40"):
    d = tmp_path / "spec" / "cs" / f"sf_flip_{flip}_temp_{temp}"
    d.mkdir(parents=True)
    (d / "run.log").write_text(FLIP_LOG.format(w=0, d=30, m=0.4991))


@pytest.mark.parametrize("flip, temp", [("1", "-40"), ("1.0", "-40.0")])
def test_flip_row_finds_a_run_or_a_sim_folder(tmp_path, flip, temp):
    make_flip_runs(tmp_path, flip=flip, temp=temp)
    cells = [c.strip() for c in tables.flip_row(tmp_path / "spec", "sf", -40).split("|")[1:-1]]
    assert cells[1:] == ["0", "0", "102", "30", "0", "499"]


def test_a_missing_flip_run_stops_it(tmp_path):
    make_flip_runs(tmp_path)
    with pytest.raises(ValueError):
        tables.flip_row(tmp_path / "spec", "ss", -40)


def test_flip_points_all_or_a_list():
    assert tables.parse_points("all") == tables.POINTS
    assert tables.parse_points("ss_-40,sf_-40") == [("ss", -40), ("sf", -40)]


@pytest.mark.parametrize("text", ["ss-40", "xx_-40", "ss_", "ss_-40,", ""])
def test_a_garbled_point_list_fails(text):
    with pytest.raises(ValueError):
        tables.parse_points(text)


def make_bitcell_run(tmp_path, flips, folder_temp="27", reads=None):
    for n, flip in enumerate(flips, start=1):
        read = reads[n - 1] if reads else 200 + n
        d = tmp_path / "spec" / "snm" / f"tt_temp_{folder_temp}_sample_{n}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"read_snm_mv = {read}\nhold_snm_mv = 400\n")
        d = tmp_path / "spec" / "write" / f"tt_temp_{folder_temp}_sample_{n}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"flip_ns = {flip}\nflip_w0_ns = {flip}\nflip_w1_ns = 0.1\n")


@pytest.mark.parametrize("slow_at", [2, 29])
def test_write_row_names_the_slowest_sample_wherever_it_is(tmp_path, slow_at):
    flips = [0.5] * 30
    flips[slow_at - 1] = 2.01
    make_bitcell_run(tmp_path, flips)
    cells = [c.strip() for c in tables.write_row(tmp_path / "spec", "tt", 27).split("|")[1:-1]]
    assert cells[1:] == ["0.500", "2.010", str(slow_at), "1"]


def test_a_write_just_under_2_ns_is_not_counted_over(tmp_path):
    make_bitcell_run(tmp_path, [1.999] * 30)
    assert tables.write_row(tmp_path / "spec", "tt", 27).rstrip(" |").endswith("0")


def test_snm_row_statistics_and_the_sim_folder_names(tmp_path):
    make_bitcell_run(tmp_path, [0.5] * 30, folder_temp="27.0", reads=[190.0, 210.0] * 15)
    cells = [c.strip() for c in tables.snm_row(tmp_path / "spec", "tt", 27).split("|")[1:-1]]
    # mean 200, sigma 10 * sqrt(30 / 29) = 10.17, mean - 3 sigma = 169.5, least 190
    assert cells[1:5] == ["200.0", "10.2", "169.5", "190.0"]


def test_a_missing_bitcell_sample_or_garbled_figure_stops_it(tmp_path):
    make_bitcell_run(tmp_path, [0.5] * 29)
    with pytest.raises(ValueError, match="29 samples"):
        tables.write_row(tmp_path / "spec", "tt", 27)
    (tmp_path / "spec" / "snm" / "tt_temp_27_sample_4" / "run.log").write_text("read_snm_mv = x\n")
    with pytest.raises(ValueError):
        tables.snm_row(tmp_path / "spec", "tt", 27)
    assert tables.main(["--bitcell", str(tmp_path)]) == 2


def test_a_garbled_flip_line_stops_it(tmp_path):
    make_flip_runs(tmp_path)
    (tmp_path / "spec" / "cs" / "sf_flip_1_temp_-40" / "run.log").write_text(FLIP_LOG.format(w=0, d=30, m="x"))
    with pytest.raises(ValueError):
        tables.flip_row(tmp_path / "spec", "sf", -40)
