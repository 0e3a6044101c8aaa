"""SPICE-suffix values: parse '30f', '15mV', '1meg', '1.0' and format back.

Suffixes are SPICE's, case-insensitive: f p n u m k meg g t. So 'M' is milli,
as in SPICE, and 'meg' is read before 'm'. Unit letters may follow the
suffix ('30fF', '15mV'); a lone 'F' after a number is femto, as in SPICE.
"""

import math
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Unit letters accepted after the suffix. A short list, so that a typo such
# as '1.0x' is an error rather than a silent 1.0.
UNITS = ("", "v", "a", "f", "s", "hz", "ohm", "w", "j", "c", "h", "m")

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")

# fmt picks the largest suffix whose mantissa is >= 1.
_FMT = [(1e12, "t"), (1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""),
        (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]


def parse(text):
    """Return the value of a SPICE number such as '30f', '15mV' or '1.0'."""
    if not isinstance(text, str):
        raise ValueError(f"not a value: {text!r} (give text such as '30f')")
    s = text.strip().lower()
    if not s:
        raise ValueError("empty value: give a number such as 30f, 15m or 1.0")
    match = _NUMBER.fullmatch(s)
    if match is None:
        raise ValueError(f"not a value: {text!r} (accepted: a number with an "
                         "optional suffix f p n u m k meg g t, e.g. 30f, 15mV)")
    number, letters = match.groups()
    scale, unit = 1.0, letters
    if letters.startswith("meg"):
        scale, unit = SCALE["meg"], letters[3:]
    elif letters[:1] in SCALE:
        scale, unit = SCALE[letters[0]], letters[1:]
    if unit not in UNITS:
        raise ValueError(f"not a value: {text!r} (unknown unit {unit!r}; "
                         f"accepted units: {', '.join(u for u in UNITS if u)})")
    return float(number) * scale


def fmt(value, unit="", digits=3):
    """Short engineering form: fmt(30e-15) -> '30f', fmt(0.015, 'V') -> '15mV'."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot format {value!r}: not a finite number")
    if value == 0.0:
        return "0" + unit
    for scale, suffix in _FMT:
        mantissa = float(f"{value / scale:.{digits}g}")
        if abs(mantissa) >= 1.0 or scale == _FMT[-1][0]:
            break
    if abs(mantissa) >= 1000.0 and scale < _FMT[0][0]:
        # Rounding carried into the next decade (999.96f -> 1p).
        index = [s for s, _ in _FMT].index(scale) - 1
        scale, suffix = _FMT[index]
        mantissa = float(f"{value / scale:.{digits}g}")
    text = f"{mantissa:.{digits}g}"
    if "e" in text:
        text = repr(mantissa)
    return text + suffix + unit
