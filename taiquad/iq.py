"""Gain, phase and image rejection of the I/Q pair from its two-tone run.

The LO runs at 5.25 GHz and the RF carries two tones, the upper one at the LO
plus 50 MHz and the lower one at the LO minus 100 MHz, so a 20 ns window holds
whole periods of every tone. For each beat the ratio Q/I of the two outputs is
read. An LO quadrature error phi turns the upper beat's ratio by -phi and the
lower one's by +phi, while the branches' baseband phase mismatch beta(f) turns
both the same way and grows with the beat frequency, beta(100 MHz) = 2 beta(50 MHz)
well below the 474 MHz output pole. The two readings give phi and beta apart.
"""

import cmath
import math

import numpy as np

from taiquad import measure
from taiquad.measure import MeasureError

F_LO = 5.25e9
F_UPPER = 5.30e9
F_LOWER = 5.15e9
BEAT_UPPER = F_UPPER - F_LO
BEAT_LOWER = F_LO - F_LOWER
BEAT_NARROW = 5e6
WINDOW = 20e-9
Z_DIFFERENTIAL = 100.0


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def image_rejection_db(ratio, error_deg):
    """Image rejection of an I/Q pair with amplitude ratio Q/I and phase error in degrees."""
    error = math.radians(error_deg)
    upper = 1 + 2 * ratio * math.cos(error) + ratio ** 2
    lower = 1 - 2 * ratio * math.cos(error) + ratio ** 2
    if lower <= 0:
        raise MeasureError("the pair has no image rejection to read (equal and exact outputs)")
    return 10 * math.log10(upper / lower)


def separate(ratio_upper, ratio_lower):
    """LO quadrature error and baseband phase mismatch, degrees, from the Q/I ratios of both beats.

    The sense is set by the upper beat: Q leads I there by about 90 degrees in
    either sense, and must trail it by about as much at the lower beat. The
    quadrature error is the LO phase difference less 90 degrees, in magnitude,
    as lo_quadrature reads it at the quad gates.
    """
    angle_upper = math.degrees(cmath.phase(ratio_upper))
    angle_lower = math.degrees(cmath.phase(ratio_lower))
    sense = 1.0 if angle_upper > 0 else -1.0
    error_upper = wrap_deg(angle_upper - sense * 90.0)
    error_lower = wrap_deg(angle_lower + sense * 90.0)
    if abs(error_upper) > 45 or abs(error_lower) > 45:
        raise MeasureError(f"the outputs are not in quadrature: Q/I turns {angle_upper:.1f} degrees "
                           f"at the upper beat and {angle_lower:.1f} at the lower")
    scale = BEAT_LOWER / BEAT_UPPER
    baseband = (error_upper + error_lower) / (1 + scale)
    quadrature = sense * (error_upper - baseband)
    return {"sense": sense, "error_upper": error_upper, "error_lower": error_lower,
            "quadrature": quadrature, "baseband": baseband}


def narrow_beat(ratio_upper, ratio_lower, parts):
    """Amplitude ratio and phase error that a 5 MHz upper beat would read.

    The baseband amplitude mismatch grows with the square of the beat and its
    phase mismatch in proportion, both from the two readings.
    """
    upper, lower = abs(ratio_upper), abs(ratio_lower)
    curvature = (lower - upper) / (BEAT_LOWER ** 2 - BEAT_UPPER ** 2)
    ratio = upper + curvature * (BEAT_NARROW ** 2 - BEAT_UPPER ** 2)
    error = parts["error_upper"] + parts["baseband"] * (BEAT_NARROW / BEAT_UPPER - 1)
    return ratio, error


def differential_peak(t, v_p, v_n, t_start, t_stop):
    mask = (t >= t_start) & (t <= t_stop)
    if mask.sum() < 2:
        raise MeasureError(f"no points between {t_start:g} and {t_stop:g} s")
    diff = (v_p - v_n)[mask]
    return (diff.max() - diff.min()) / 2


def analyse(table, t_start, chain=None):
    """Figures of the pair from its waveforms; chain maps a level's name to its two columns."""
    t = table["time"]
    highest = 2 * F_UPPER
    rf = table["v(rf_p)"] - table["v(rf_n)"]
    rf_upper = measure.fourier_phasor(t, rf, F_UPPER, t_start, round(F_UPPER * WINDOW), highest)
    rf_lower = measure.fourier_phasor(t, rf, F_LOWER, t_start, round(F_LOWER * WINDOW), highest)
    if rf_upper == 0 or rf_lower == 0:
        raise MeasureError("no rf tone at the pins")

    beats = {}
    for name, column_p, column_n in (("i", "v(outi_p)", "v(outi_n)"), ("q", "v(outq_p)", "v(outq_n)")):
        out = table[column_p] - table[column_n]
        beats[name] = (measure.fourier_phasor(t, out, BEAT_UPPER, t_start, 1, highest),
                       measure.fourier_phasor(t, out, BEAT_LOWER, t_start, 2, highest))
        if beats[name][0] == 0 or beats[name][1] == 0:
            raise MeasureError(f"no beat at the {name} output")

    source = table["v(src_rf_p)"] - table["v(src_rf_n)"]
    source_upper = measure.fourier_phasor(t, source, F_UPPER, t_start, round(F_UPPER * WINDOW), highest)
    if source_upper == 0:
        raise MeasureError("no rf tone at the source")

    figures = {}
    for name in ("i", "q"):
        figures[f"gain_{name}_db"] = 20 * math.log10(abs(beats[name][0] / rf_upper))
        figures[f"gain_{name}_source_db"] = 20 * math.log10(abs(beats[name][0] / source_upper))
        figures[f"gain_{name}_lower_db"] = 20 * math.log10(abs(beats[name][1] / rf_lower))

    ratio_upper = beats["q"][0] / beats["i"][0]
    ratio_lower = beats["q"][1] / beats["i"][1]
    parts = separate(ratio_upper, ratio_lower)
    figures["gain_error_db"] = 10 * math.log10(abs(ratio_upper) * abs(ratio_lower))
    figures["quadrature_sense"] = parts["sense"]
    figures["quad_error_deg"] = parts["quadrature"]
    figures["baseband_phase_deg"] = parts["baseband"]
    figures["image_rejection_upper_db"] = image_rejection_db(abs(ratio_upper), parts["error_upper"])
    figures["image_rejection_lower_db"] = image_rejection_db(abs(ratio_lower), parts["error_lower"])
    ratio, error = narrow_beat(ratio_upper, ratio_lower, parts)
    figures["narrow_gain_error_db"] = 20 * math.log10(ratio)
    figures["narrow_phase_error_deg"] = error
    figures["image_rejection_db"] = image_rejection_db(ratio, error)

    current = ((table["v(src_rf_p)"] - table["v(rf_p)"]) - (table["v(src_rf_n)"] - table["v(rf_n)"])) / 100.0
    i_upper = measure.fourier_phasor(t, current, F_UPPER, t_start, round(F_UPPER * WINDOW), highest)
    if i_upper == 0:
        raise MeasureError("no rf current into the pins")
    impedance = rf_upper / i_upper
    reflection = abs((impedance - Z_DIFFERENTIAL) / (impedance + Z_DIFFERENTIAL))
    figures["return_loss_db"] = -20 * math.log10(reflection)

    t_stop = t_start + WINDOW
    for level, (column_p, column_n) in (chain or {}).items():
        figures[f"{level}_v"] = differential_peak(t, table[column_p], table[column_n], t_start, t_stop)
    return figures


def lo_quadrature(table, t_start, i_columns, q_columns, frequency=F_LO, periods=100):
    """Quadrature error of two differential LO nodes at the fundamental, degrees, and Q/I in dB."""
    t = table["time"]
    phasors = []
    for column_p, column_n in (i_columns, q_columns):
        phasor = measure.fourier_phasor(t, table[column_p] - table[column_n], frequency, t_start, periods,
                                        4 * frequency)
        if phasor == 0:
            raise MeasureError(f"no lo at {column_p}")
        phasors.append(phasor)
    ratio = phasors[1] / phasors[0]
    angle = math.degrees(cmath.phase(ratio))
    sense = 1.0 if angle > 0 else -1.0
    return sense * wrap_deg(angle - sense * 90.0), 20 * math.log10(abs(ratio))


def columns(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    return {name: np.asarray(table[name]) for name in names}


def branch_gains(table, t_start):
    """Gain of the branch macro run beside the pair, from its pins and from its source, dB."""
    t = table["time"]
    highest = 2 * F_UPPER
    out = measure.fourier_phasor(t, table["v(outb_p)"] - table["v(outb_n)"], BEAT_UPPER, t_start, 1, highest)
    gains = {}
    for name, column_p, column_n in (("db", "v(rfb_p)", "v(rfb_n)"), ("source_db", "v(srcb_rf_p)", "v(srcb_rf_n)")):
        rf = measure.fourier_phasor(t, table[column_p] - table[column_n], F_UPPER, t_start,
                                    round(F_UPPER * WINDOW), highest)
        if rf == 0 or out == 0:
            raise MeasureError("no tone or beat in the branch macro's run")
        gains[f"gain_branch_{name}"] = 20 * math.log10(abs(out / rf))
    return gains


def branch_offsets(figures, gains):
    figures.update(gains)
    for name in ("i", "q"):
        figures[f"gain_offset_{name}_db"] = figures[f"gain_{name}_db"] - gains["gain_branch_db"]
        figures[f"source_offset_{name}_db"] = figures[f"gain_{name}_source_db"] - gains["gain_branch_source_db"]
    return figures
