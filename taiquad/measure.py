import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def _lines(path):
    text = read_text(path)
    numbered = enumerate(text.splitlines(), 1)
    return [(number, line.split()) for number, line in numbered if line.strip()]


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def parse_number(path, number, field):
    return parse_value(f"{path}:{number}", field)


def parse_value(where, field):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{where}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: non-finite value '{field}'")
    return value


def read_table(path, columns, scale=None):
    """Named columns of a wrdata table (wr_singlescale, wr_vecnames).

    If scale names a column (for example "time"), it must rise strictly.
    """
    if scale is not None and scale not in columns:
        columns = [scale] + list(columns)

    lines = _lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_number, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}:{header_number}: no header line of column names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: repeated column {', '.join(duplicates)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    values = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        values[row] = [parse_number(path, number, field) for field in fields]

    table = {name: values[:, names.index(name)] for name in columns}

    if scale is not None:
        steps = np.diff(table[scale])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasureError(f"{path}:{rows[row][0]}: {scale} does not increase")
    return table


def read_keys(path, keys):
    """Values of a table of lines 'key value'; other keys are ignored."""
    values = {}
    for number, fields in _lines(path):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'key value', got '{' '.join(fields)}'")
        key, field = fields
        if key in values:
            raise MeasureError(f"{path}:{number}: repeated key {key}")
        values[key] = parse_number(path, number, field)

    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: no key {', '.join(missing)}")
    return {key: values[key] for key in keys}


def _window(t, v, t_start, t_stop):
    if t.shape != v.shape:
        raise MeasureError(f"{t.size} time points against {v.size} values")
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:g} s to {t_stop:g} s is empty")
    tolerance = 1e-9 * (t_stop - t_start)
    if t_start < t[0] - tolerance or t_stop > t[-1] + tolerance:
        raise MeasureError(
            f"window {t_start:g} s to {t_stop:g} s is outside the data ({t[0]:g} s to {t[-1]:g} s)")


def fourier_phasor(t, v, freq, t_start, periods=1, highest=None, points=64):
    """Peak phasor of the freq component over whole periods from t_start.

    The phase is that of a cosine at t_start. The waveform is resampled
    piecewise-linearly onto a uniform grid of at least points samples per period
    of highest (default freq), the fastest content that must not alias. The grid
    spans whole periods, so every harmonic of freq / periods falls on its own bin.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not freq > 0:
        raise MeasureError(f"frequency {freq:g} Hz is not positive")
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"periods {periods} is not a whole positive number")
    highest = freq if highest is None else highest
    if highest < freq:
        raise MeasureError(f"highest frequency {highest:g} Hz is below {freq:g} Hz")

    window = int(periods) / freq
    _window(t, v, t_start, t_start + window)

    count = max(math.ceil(points * highest * window), 2 * int(periods) + 1)
    offset = np.arange(count) * (window / count)
    samples = np.interp(t_start + offset, t, v)
    phasor = np.exp(-2j * np.pi * freq * offset)
    return 2 * np.sum(samples * phasor) / count


def fourier_amplitude(t, v, freq, t_start, periods=1, highest=None, points=64):
    """Peak amplitude of the freq component over whole periods from t_start."""
    return abs(fourier_phasor(t, v, freq, t_start, periods, highest, points))


def conversion_gain_db(t, rf_diff, out_diff, f_rf, f_if, t_start):
    rf_periods = round(f_rf / f_if)
    if abs(f_rf / f_if - rf_periods) > 1e-6:
        raise MeasureError(f"f_rf {f_rf:g} Hz is not a whole multiple of f_if {f_if:g} Hz")

    # one grid for both, fine enough for the lo + rf sum at the output
    highest = 2 * f_rf
    rf = fourier_amplitude(t, rf_diff, f_rf, t_start, rf_periods, highest)
    out = fourier_amplitude(t, out_diff, f_if, t_start, 1, highest)
    if rf == 0:
        raise MeasureError(f"no {f_rf:g} Hz component at the rf pins")
    if out == 0:
        raise MeasureError(f"no {f_if:g} Hz component at the output")
    return 20 * math.log10(out / rf)


def gain_change_db(gain_small_db, gain_large_db):
    return abs(gain_large_db - gain_small_db)


def feedthrough_db(t, v_rf_p, v_rf_n, r_source, f_lo, lo_amplitude, t_start, periods):
    a_p = fourier_amplitude(t, v_rf_p, f_lo, t_start, periods)
    a_n = fourier_amplitude(t, v_rf_n, f_lo, t_start, periods)

    delivered = (a_p**2 + a_n**2) / (2 * r_source)
    available = lo_amplitude**2 / (4 * r_source)
    if delivered == 0:
        raise MeasureError(f"no {f_lo:g} Hz component at the rf pins")
    return 10 * math.log10(delivered / available)


def held_offset_mv(va_p, va_n, vb_p, vb_n):
    return 1e3 * ((va_p - va_n) + (vb_p - vb_n)) / 2


def dac_lsb_mv(v_code0, v_code63):
    return 1e3 * abs(v_code63 - v_code0) / 63


def dnl_max_lsb(levels):
    """Largest step error, in LSB, of the output levels of codes 0 to N - 1."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise MeasureError("the dac output does not move from the first code to the last")
    return float(np.max(np.abs(np.diff(levels) / lsb - 1)))


def average_current_ma(t, i, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    _window(t, i, t_start, t_stop)

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    currents = np.interp(times, t, i)
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    return 1e3 * abs(charge / (t_stop - t_start))


def nf_dsb_db(rf_densities, source, baseband_densities, conversion):
    """Double-sideband noise figure estimate, each noise taken where it reaches the baseband.

    rf_densities maps each element of the rf side to its noise current density
    into node x at the rf (A^2/Hz), source names the source's elements among
    them, baseband_densities maps the other elements to their output density at
    the baseband (V^2/Hz), and conversion is the output beat voltage per unit of
    node x current at the rf (V/A). The rf side reaches the output from both
    sidebands.
    """
    for table in (rf_densities, baseband_densities):
        for name, density in table.items():
            if not (math.isfinite(density) and density >= 0):
                raise MeasureError(f"noise density of {name} is {density:g}")
    missing = [name for name in source if name not in rf_densities]
    if missing:
        raise MeasureError(f"no noise density for source {', '.join(missing)}")
    if not (math.isfinite(conversion) and conversion > 0):
        raise MeasureError(f"conversion {conversion:g} V/A is not positive")

    s_source = 2 * conversion**2 * sum(rf_densities[name] for name in source)
    if not s_source > 0:
        raise MeasureError("the source makes no noise")
    s_rf = 2 * conversion**2 * sum(rf_densities.values())
    s_baseband = sum(baseband_densities.values())
    return 10 * math.log10((s_rf + s_baseband) / s_source)


def balanced_share(overdrive, lo_amplitude):
    """Share of the lo period in which both devices of a quad pair conduct.

    A square-law pair is fully steered once its differential gate voltage passes
    sqrt(2) times the overdrive at balance, and the lo crosses that window twice a
    period as a sine of the given amplitude.
    """
    if not (math.isfinite(overdrive) and overdrive > 0):
        raise MeasureError(f"quad overdrive {overdrive:g} V is not positive")
    if not (math.isfinite(lo_amplitude) and lo_amplitude > 0):
        raise MeasureError(f"lo amplitude {lo_amplitude:g} V at the quad gates is not positive")
    window = math.sqrt(2) * overdrive
    return 2 / math.pi * math.asin(min(1.0, window / lo_amplitude))
