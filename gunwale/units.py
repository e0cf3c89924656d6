"""Values with SI suffixes, as the library's calls take them ('20u', '36k', '10p')."""
import re

_SUFFIX = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3,
           '': 1.0, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
_SI = re.compile(r'^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?\s*(meg|[fpnumkg]?)\s*$', re.I)
SI_ACCEPTS = "a positive number with an optional SI suffix (f p n u m k meg g), such as '20u' or '36k'"


def si(value, arg, lo=None, hi=None, unit=''):
    """Parse value (str with an SI suffix, or a number) for argument `arg`.

    Raises ValueError naming `arg` and what it accepts, also when the value
    lies outside [lo, hi] (bounds in base units, inclusive)."""
    if isinstance(value, bool):
        raise ValueError(f"{arg}: got {value!r}; accepts {SI_ACCEPTS}")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str):
        m = _SI.match(value)
        if not m:
            raise ValueError(f"{arg}: got {value!r}; accepts {SI_ACCEPTS}")
        number = float(m.group(1)) * 10 ** int(m.group(2) or 0) * _SUFFIX[m.group(3).lower()]
    else:
        raise ValueError(f"{arg}: got {value!r}; accepts {SI_ACCEPTS}")
    if not number > 0 or number != number or number == float('inf'):
        raise ValueError(f"{arg}: got {value!r}; accepts {SI_ACCEPTS}")
    if (lo is not None and number < lo * (1 - 1e-9)) or (hi is not None and number > hi * (1 + 1e-9)):
        span = f"{fmt(lo, unit)} to {fmt(hi, unit)}" if hi is not None else f"at least {fmt(lo, unit)}"
        raise ValueError(f"{arg}: got {value!r}; accepts {span}")
    return number


def fmt(number, unit=''):
    """Shortest SI string for a number: 5e-05 -> '50u'."""
    if number is None:
        return 'any'
    for suffix, scale in (('g', 1e9), ('meg', 1e6), ('k', 1e3), ('', 1.0), ('m', 1e-3),
                          ('u', 1e-6), ('n', 1e-9), ('p', 1e-12), ('f', 1e-15)):
        if abs(number) >= scale * 0.9999999:
            text = f"{number / scale:.6g}"
            return text + suffix + unit
    return f"{number:.6g}{unit}"


_CAP = re.compile(r'^\s*cmim\s*:\s*([0-9]+(?:\.[0-9]+)?)\s*x\s*([0-9]+(?:\.[0-9]+)?)\s*$')
CAP_ACCEPTS = ("'cmim:WxL', a cap_cmim plate W by L in um, each side 1.14 to 75 and at most "
               "5625 um2, such as 'cmim:26x26'")


def mim_size(value, arg='boot_cap'):
    """Parse 'cmim:WxL' (um) into (w, l) in um, bounded by the kit's MIM rules."""
    if not isinstance(value, str):
        raise ValueError(f"{arg}: got {value!r}; accepts {CAP_ACCEPTS}")
    m = _CAP.match(value)
    if not m:
        raise ValueError(f"{arg}: got {value!r}; accepts {CAP_ACCEPTS}")
    w, l = float(m.group(1)), float(m.group(2))
    for side in (w, l):
        if side < 1.14 or side > 75.0:
            raise ValueError(f"{arg}: got {value!r}; accepts {CAP_ACCEPTS}")
    if w * l > 5625.0:
        raise ValueError(f"{arg}: got {value!r}; one cap_cmim is at most 5625 um2 (MIM.g)")
    return w, l
