import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

# one blas thread: sign-off runs many of these at once, and the thread pool's
# start-up costs more cpu than the measurement
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from taiquad import measure
from taiquad.measure import MeasureError

WAVEFORMS = ["time", "v(rf_p)", "v(rf_n)", "v(out_p)", "v(out_n)"]
HELD = ["va_p", "va_n", "vb_p", "vb_n"]
MIDSCALE = ["ra_p", "ra_n", "rb_p", "rb_n"]
NOISE_STATES = ["noise_a.txt", "noise_b.txt"]
PORTS = ["r_source", "r_termination"]
TERMINATION = ["xdut.xcore.xrt_p", "xdut.xcore.xrt_n"]
FLICKER = ("flicker", "1/f", "1overf")
CONTRIBUTORS = 5

# the kit's poly resistors are subcircuits around one r3_cmc device named nr1
POLY_RESISTOR = "nr1"

DESCRIPTION = """\
Figures of a Taiquad bench from the files its deck wrote into the run folder
($SIGNOFF_DIR, or --dir). Each figure is printed as a line 'name = number'.
Any failure prints an error on stderr, prints no figure and exits non-zero.

  mixer --t-start S [--f-rf HZ] [--f-if HZ] [--f-compression HZ]
      reads mixer_m40.txt, the run at -40 dBm available RF with the beat at
      f_if, and mixer_c40.txt and mixer_c14.txt, the runs at -40 and -14 dBm
      with the beat at f-compression (columns time v(rf_p) v(rf_n) v(out_p)
      v(out_n) in each).
      gain_db                f_if amplitude of v(out_p) - v(out_n) over the f_rf
                             amplitude of v(rf_p) - v(rf_n), one f_if period
                             from t-start, dB
      gain_c40_db,           the same at f-compression, one period from
      gain_m14_db            t-start, at -40 and -14 dBm, dB
      gain_change_db         magnitude of gain_m14_db - gain_c40_db, dB

  core --t-start S [--f-rf HZ] [--f-if HZ]
      reads core.txt (columns time v(rf_p) v(rf_n) v(out_p) v(out_n)), the core
      alone with its bias block and baseband stage.
      gain_db                f_if amplitude of v(out_p) - v(out_n) over the f_rf
                             amplitude of v(rf_p) - v(rf_n), one f_if period
                             from t-start, dB

  feedthrough --lo-amplitude V --t-start S [--periods N] [--f-lo HZ] [--r-source OHM]
      reads feedthrough.txt (columns time v(rf_p) v(rf_n)), RF source at 0 V.
      lo_rf_db               (A_p^2 + A_n^2) / (2 R) over V^2 / (4 R), dB, where
                             A is the f_lo amplitude at each pin over N periods,
                             R the source resistance a side and V the LO
                             open-circuit amplitude a side

  dac
      reads dac.txt (columns code va_p va_n vb_p vb_n), one row per code 0 to 63.
      lsb_mv                 magnitude of (H(63) - H(0)) / 63, mV
      range_mv               H(63) - H(0), signed, mV
      dnl_max_lsb            largest |(H(k + 1) - H(k)) / LSB - 1|, LSB signed

  trim
      reads trim.txt, lines 'key value' with va_p va_n vb_p vb_n at the picked
      code and ra_p ra_n rb_p rb_n at mid-scale (code 32).
      offset_mv              magnitude of H at the picked code, mV
      offset_raw_mv          H at mid-scale, signed, mV
      held_cm_mv             mean of va_p, va_n, vb_p and vb_n, the held output
                             common mode at the picked code, mV

  search
      reads search.txt, lines 'key value' with va_p va_n vb_p vb_n at the
      picked code, the lo source running.
      offset_mv              magnitude of H at the picked code, mV

  noise [--termination NAME ...] [--f-noise HZ] [--f-rf HZ] [--f-if HZ] [--t-start S]
      reads noise_a.txt and noise_b.txt ('print all' of the .noise plot of
      v(out_p,out_n) at f-noise, LO held in state a and in state b),
      noise_ports.txt (lines 'key value' with r_source and r_termination,
      differential, ohm) and noise_gain.txt (columns as for mixer, reception).
      gain_db                G, the f_if amplitude of v(out_p) - v(out_n) over
                             the f_rf amplitude of v(rf_p) - v(rf_n), one f_if
                             period from t-start, dB
      nf_dsb_db              10 log10((S_s + S_t (R_s / (R_s + R_t))^2 + S_o) / S_s),
                             where S_t and S_o are the output densities of the
                             termination and of every other device, each the
                             mean of the two states, and
                             S_s = 2 G^2 4 k 290 K R_s (R_t / (R_s + R_t))^2, dB
      Lines starting 'noise:' label the figure an estimate and give the
      largest contributors.

H is the held-state average ((va_p - va_n) + (vb_p - vb_n)) / 2. Values in the
files are in volts and seconds.

example: SIGNOFF_DIR=run python3 -m taiquad.post mixer --t-start 40e-9
"""


@contextmanager
def _source(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _gain_db(path, options, f_if=None):
    table = measure.read_table(path, WAVEFORMS, scale="time")
    with _source(path):
        return measure.conversion_gain_db(
            table["time"],
            table["v(rf_p)"] - table["v(rf_n)"],
            table["v(out_p)"] - table["v(out_n)"],
            options.f_rf, options.f_if if f_if is None else f_if, options.t_start)


def mixer(folder, options):
    gain = _gain_db(folder / "mixer_m40.txt", options)
    small, large = (_gain_db(folder / name, options, options.f_compression)
                    for name in ("mixer_c40.txt", "mixer_c14.txt"))
    return {
        "gain_db": gain,
        "gain_c40_db": small,
        "gain_m14_db": large,
        "gain_change_db": measure.gain_change_db(small, large),
    }


def core(folder, options):
    return {"gain_db": _gain_db(folder / "core.txt", options)}


def feedthrough(folder, options):
    path = folder / "feedthrough.txt"
    table = measure.read_table(path, ["time", "v(rf_p)", "v(rf_n)"], scale="time")
    with _source(path):
        lo_rf = measure.feedthrough_db(
            table["time"], table["v(rf_p)"], table["v(rf_n)"], options.r_source,
            options.f_lo, options.lo_amplitude, options.t_start, options.periods)
    return {"lo_rf_db": lo_rf}


def dac(folder, options):
    path = folder / "dac.txt"
    table = measure.read_table(path, ["code"] + HELD)

    order = np.argsort(table["code"])
    if not np.array_equal(table["code"][order], np.arange(64)):
        raise MeasureError(f"{path}: codes are not exactly 0 to 63, once each")
    levels = measure.held_offset_mv(*(table[name][order] for name in HELD))

    with _source(path):
        return {
            "lsb_mv": measure.dac_lsb_mv(1e-3 * levels[0], 1e-3 * levels[63]),
            "range_mv": levels[63] - levels[0],
            "dnl_max_lsb": measure.dnl_max_lsb(levels),
        }


def trim(folder, options):
    values = measure.read_keys(folder / "trim.txt", HELD + MIDSCALE)
    return {
        "offset_mv": abs(measure.held_offset_mv(*(values[key] for key in HELD))),
        "offset_raw_mv": measure.held_offset_mv(*(values[key] for key in MIDSCALE)),
        "held_cm_mv": 1000 * sum(values[key] for key in HELD) / len(HELD),
    }


def search(folder, options):
    values = measure.read_keys(folder / "search.txt", HELD)
    return {"offset_mv": abs(measure.held_offset_mv(*(values[key] for key in HELD)))}


def _instance(device):
    fields = device.split(".")
    return ".".join(fields[1:-1]) if len(fields) > 2 else device


def read_noise(path):
    """Frequency and per-device output noise of a .noise plot written by 'print all'.

    Returns the densities and their flicker parts in V^2/Hz. A device's
    sub-contributions carry its name followed by '_' or a space, and only the
    device totals are counted, which must add up to onoise_spectrum.
    """
    text = measure.read_text(path)

    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, separator, field = line.strip().rpartition(" = ")
        if not separator or not name:
            raise MeasureError(f"{path}:{number}: expected 'name = value', got '{line.strip()}'")
        entries.setdefault(name, []).append(measure.parse_number(path, number, field))

    for name in ("frequency", "onoise_spectrum"):
        if name not in entries:
            raise MeasureError(f"{path}: no {name}")
        if len(entries[name]) > 1:
            raise MeasureError(f"{path}: repeated {name}")
    frequency = entries["frequency"][0]
    spectrum = entries["onoise_spectrum"][0]

    sources = {name[len("onoise_"):]: values for name, values in entries.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    densities = {}
    flicker = {}
    for name, values in sources.items():
        owner = next((name[:end] for end, letter in enumerate(name)
                      if letter in "_ " and name[:end] in sources), None)
        if owner is not None:
            if any(word in name[len(owner):] for word in FLICKER):
                flicker[owner] = flicker.get(owner, 0.0) + sum(value**2 for value in values)
            continue
        if len(values) > 1:
            raise MeasureError(f"{path}: repeated device {name}")
        densities[name] = values[0] ** 2
    if not densities:
        raise MeasureError(f"{path}: no device noise")

    total = sum(densities.values())
    if not math.isclose(total, spectrum**2, rel_tol=1e-4):
        raise MeasureError(f"{path}: the devices add up to {math.sqrt(total):.6g} V/sqrt(Hz), "
                           f"onoise_spectrum is {spectrum:.6g} V/sqrt(Hz)")

    for device, density in densities.items():
        fields = device.split(".")
        if len(fields) > 2 and fields[-1] == POLY_RESISTOR and density == 0:
            raise MeasureError(f"{path}: poly resistor {_instance(device)} makes no noise")
    return frequency, densities, flicker


def noise(folder, options):
    termination = options.termination or TERMINATION
    states = []
    for name in NOISE_STATES:
        path = folder / name
        frequency, devices, parts = read_noise(path)
        if not math.isclose(frequency, options.f_noise, rel_tol=1e-9):
            raise MeasureError(f"{path}: noise at {frequency:g} Hz, expected {options.f_noise:g} Hz")
        states.append((devices, parts))

    (devices_a, _), (devices_b, _) = states
    if devices_a.keys() != devices_b.keys():
        odd = sorted(devices_a.keys() ^ devices_b.keys())
        raise MeasureError(f"{' and '.join(NOISE_STATES)} list different devices ({', '.join(odd[:3])})")

    # the running lo spends half its time in each state
    densities = {}
    flicker = {}
    for devices, parts in states:
        for device, density in devices.items():
            instance = _instance(device)
            densities[instance] = densities.get(instance, 0.0) + density / 2
            flicker[instance] = flicker.get(instance, 0.0) + parts.get(device, 0.0) / 2

    path = folder / "noise_ports.txt"
    ports = measure.read_keys(path, PORTS)
    for key, value in ports.items():
        if not value > 0:
            raise MeasureError(f"{path}: {key} is {value:g} ohm")
    r_source, r_termination = ports["r_source"], ports["r_termination"]

    path = folder / "noise_gain.txt"
    table = measure.read_table(path, WAVEFORMS, scale="time")
    with _source(path):
        gain_db = measure.conversion_gain_db(
            table["time"],
            table["v(rf_p)"] - table["v(rf_n)"],
            table["v(out_p)"] - table["v(out_n)"],
            options.f_rf, options.f_if, options.t_start)

    nf_db = measure.nf_dsb_db(densities, termination, 10 ** (gain_db / 20), r_source, r_termination)

    # shares of the output noise, the source's being 1 / F
    weight = {name: (r_source / (r_source + r_termination)) ** 2 if name in termination else 1.0
              for name in densities}
    noisy = sum(weight[name] * density for name, density in densities.items())
    factor = 10 ** (nf_db / 10)
    total = noisy * factor / (factor - 1) if noisy > 0 else 1.0
    ranked = sorted(densities, key=lambda name: weight[name] * densities[name], reverse=True)

    print(f"noise: estimate from .noise with the lo frozen in each state, at {options.f_noise / 1e6:g} MHz")
    print(f"noise: conversion gain taken at a {options.f_if / 1e6:g} MHz beat")
    print(f"noise: source {r_source:.4g} ohm, termination {r_termination:.4g} ohm, differential")
    print(f"noise: source {100 / factor:.1f} % of the output noise")
    for name in ranked[:CONTRIBUTORS]:
        share = 100 * weight[name] * densities[name] / total
        part = 100 * weight[name] * flicker[name] / total
        print(f"noise: {name} {share:.1f} % of the output noise, 1/f {part:.1f} %")

    return {"gain_db": gain_db, "nf_dsb_db": nf_db}


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m taiquad.post", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR)")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    for name, measure_, summary, f_if in (
            ("mixer", mixer, "conversion gain and gain change", "5e6"),
            ("core", core, "conversion gain of the core alone", "50e6")):
        bench = benches.add_parser(name, parents=[common], help=summary)
        bench.add_argument("--f-rf", type=float, default=5.3e9, metavar="HZ",
                           help="RF frequency, Hz (default 5.3e9)")
        bench.add_argument("--f-if", type=float, default=float(f_if), metavar="HZ",
                           help=f"beat frequency, Hz (default {f_if})")
        bench.add_argument("--t-start", type=float, required=True, metavar="S",
                           help="start of the beat period, s")
        if name == "mixer":
            bench.add_argument("--f-compression", type=float, default=50e6, metavar="HZ",
                               help="beat frequency of the gain change runs, Hz (default 50e6)")
        bench.set_defaults(measure=measure_)

    bench = benches.add_parser("feedthrough", parents=[common], help="LO power at the RF pins")
    bench.add_argument("--f-lo", type=float, default=5.295e9, metavar="HZ",
                       help="LO frequency, Hz (default 5.295e9)")
    bench.add_argument("--r-source", type=float, default=50.0, metavar="OHM",
                       help="RF source resistance a side, ohm (default 50)")
    bench.add_argument("--lo-amplitude", type=float, required=True, metavar="V",
                       help="LO open-circuit amplitude a side, V peak")
    bench.add_argument("--t-start", type=float, required=True, metavar="S",
                       help="start of the window, s")
    bench.add_argument("--periods", type=int, default=100, metavar="N",
                       help="LO periods in the window (default 100)")
    bench.set_defaults(measure=feedthrough)

    bench = benches.add_parser("dac", parents=[common], help="trim step, range and nonlinearity")
    bench.set_defaults(measure=dac)

    bench = benches.add_parser("trim", parents=[common],
                               help="held-state offset after the search and at mid-scale")
    bench.set_defaults(measure=trim)

    bench = benches.add_parser("search", parents=[common],
                               help="held-state offset after the transient search")
    bench.set_defaults(measure=search)

    bench = benches.add_parser("noise", parents=[common],
                               help="double-sideband noise figure estimate, LO frozen")
    bench.add_argument("--termination", action="append", metavar="NAME",
                       help="termination instance, once for each (default "
                            + " and ".join(TERMINATION) + ")")
    bench.add_argument("--f-noise", type=float, default=5e6, metavar="HZ",
                       help="frequency of the .noise run, Hz (default 5e6)")
    bench.add_argument("--f-rf", type=float, default=5.3e9, metavar="HZ",
                       help="RF frequency of the gain run, Hz (default 5.3e9)")
    bench.add_argument("--f-if", type=float, default=50e6, metavar="HZ",
                       help="beat frequency of the gain run, Hz (default 50e6)")
    bench.add_argument("--t-start", type=float, default=10e-9, metavar="S",
                       help="start of the beat period, s (default 10e-9)")
    bench.set_defaults(measure=noise)
    return top


def main(arguments=None):
    options = parser().parse_args(arguments)
    prefix = f"taiquad.post {options.bench}: error:"

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{prefix} SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 1

    try:
        figures = options.measure(Path(folder), options)
    except MeasureError as error:
        print(f"{prefix} {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
