import pytest

from mesial_strobe.units import fmt, parse


@pytest.mark.parametrize("text, value", [
    ("1f", 1e-15), ("1p", 1e-12), ("1n", 1e-9), ("1u", 1e-6), ("1m", 1e-3),
    ("1k", 1e3), ("1meg", 1e6), ("1g", 1e9), ("1t", 1e12),
    ("1.0", 1.0), ("-40", -40.0), (".5", 0.5), ("2e-3", 2e-3),
    ("30fF", 30e-15), ("15mV", 15e-3), ("1.0V", 1.0), ("40P", 40e-12),
    ("1MEG", 1e6), ("1M", 1e-3), (" 30f ", 30e-15), ("2.5megHz", 2.5e6),
])
def test_parse(text, value):
    assert parse(text) == pytest.approx(value, rel=1e-12)


def test_meg_is_not_milli():
    assert parse("1meg") == 1e6
    assert parse("1m") == 1e-3
    assert parse("1mV") == 1e-3


@pytest.mark.parametrize("text", ["", "  ", "abc", "1.0.0", "--1", "1e",
                                  "30 f", "1.0x", "f30", "nan", "1mil"])
def test_parse_rejects(text):
    with pytest.raises(ValueError, match="value"):
        parse(text)


def test_parse_message_names_input():
    with pytest.raises(ValueError, match="'3x0f'"):
        parse("3x0f")


@pytest.mark.parametrize("value, unit, text", [
    (30e-15, "", "30f"), (15e-3, "", "15m"), (0.015, "V", "15mV"),
    (1.0, "", "1"), (1e6, "", "1meg"), (-40.0, "", "-40"), (0.0, "", "0"),
    (1.5e-9, "s", "1.5ns"), (999.96e-15, "", "1p"), (32.46e-3, "", "32.5m"),
])
def test_fmt(value, unit, text):
    assert fmt(value, unit) == text


@pytest.mark.parametrize("value", [30e-15, 15e-3, 1.0, 2.2e6, -4.7e-12])
def test_fmt_parses_back(value):
    assert parse(fmt(value)) == pytest.approx(value, rel=1e-3)
