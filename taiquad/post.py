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

from taiquad import iq as pair
from taiquad import measure
from taiquad.measure import MeasureError

WAVEFORMS = ["time", "v(rf_p)", "v(rf_n)", "v(out_p)", "v(out_n)"]
HELD = ["va_p", "va_n", "vb_p", "vb_n"]
MIDSCALE = ["ra_p", "ra_n", "rb_p", "rb_n"]
NOISE_STATES = {"balanced": "noise_balanced.txt", "a": "noise_a.txt", "b": "noise_b.txt"}
QUAD = ["copy_ids", "copy_gm", "gm_x", "lo_gate_v"]
SOURCE = ["rs_rf_p", "rs_rf_n"]
FLICKER = ("flicker", "1/f", "1overf")

# classes of noise, and those taken at the rf as current into node x
RF_CLASSES = ("source", "termination", "gm", "bleed", "bias")
BLOCKS = {"xdut.xbias.": "bias", "xdut.xlo.": "lo buffer", "xdut.xdac.": "dac",
          "xdut.xcmp.": "comparator"}
FIXTURES = ("xquad_copy",)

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

  iq --t-start S [--file NAME] [--branch]
      reads iq.txt, the pair with the LO at 5.25 GHz and RF tones at 5.30 and
      5.15 GHz (columns time, the rf pins and sources, both outputs and the
      LO chain's nodes; with --branch also the branch macro's pins, source
      and outputs).
      gain_i_db, gain_q_db   50 MHz beat of each output over the 5.30 GHz tone
                             at the pins, dB; *_source_db over the source's
                             open-circuit voltage, *_lower_db at the 100 MHz beat
      gain_error_db          Q over I, mean of both beats, dB
      quad_error_deg,        LO quadrature error and baseband phase mismatch
      baseband_phase_deg     at 50 MHz, from the Q/I phase of both beats
      image_rejection_db     at a 5 MHz beat; *_upper_db and *_lower_db at the
                             measured beats
      return_loss_db         at 5.30 GHz against 100 ohm differential
      lo_*_v                 differential peak at each step of the LO chain
      gain_offset_*_db       with --branch, each branch's gain less the branch
                             macro's at the 50 MHz beat, dB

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

  noise [--f-noise HZ] [--f-rf HZ] [--f-if HZ] [--t-start S]
      reads noise_rf.txt ('print all' of the .noise plot of the node x
      current at f-rf, node x shorted, reception), noise_balanced.txt,
      noise_a.txt and noise_b.txt (the same of v(out_p,out_n) at f-noise with
      the quad balanced by a still lo and held in state a and b), noise_quad.txt
      (lines 'key value': copy_ids and copy_gm of one quad finger at balance,
      gm_x, node x current per volt at the rf pins, and lo_gate_v, the lo
      amplitude at the quad gates), noise_gain.txt (columns as for mixer,
      reception) and cells.spice (the core subcircuit, whose devices are
      classed by the nets they join).
      gain_db                G, the f_if amplitude of v(out_p) - v(out_n) over
                             the f_rf amplitude of v(rf_p) - v(rf_n), one f_if
                             period from t-start, dB
      balanced_share         w, the share of the lo period in which both devices
                             of a quad pair conduct, from an overdrive of
                             2 copy_ids / copy_gm and lo_gate_v
      nf_dsb_db              10 log10((2 K^2 S_rf + S_bb) / (2 K^2 S_src)), where
                             K = G / gm_x, S_rf is the node x current density
                             of the source, termination, gm, bleed and bias,
                             S_src that of the source, and S_bb the output
                             density of every other device, (1 - w) times the
                             mean of the held states plus w times the balanced
                             state, dB; white noise that the quad folds down
                             from the lo's odd harmonics is left out, so it
                             is low
      Lines starting 'noise:' label the figure an estimate and give the shares
      of each class.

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


LO_CHAIN = {
    "lo_pin": ("v(lo_p)", "v(lo_n)"),
    "lo_net_i": ("v(xdut.lo_i_p)", "v(xdut.lo_i_n)"),
    "lo_net_q": ("v(xdut.lo_q_p)", "v(xdut.lo_q_n)"),
    "lo_limiter_i": ("v(xdut.xi.lim_p)", "v(xdut.xi.lim_n)"),
    "lo_limiter_q": ("v(xdut.xq.lim_p)", "v(xdut.xq.lim_n)"),
    "lo_buffer_i": ("v(xdut.xi.xlo.in_p)", "v(xdut.xi.xlo.in_n)"),
    "lo_buffer_q": ("v(xdut.xq.xlo.in_p)", "v(xdut.xq.xlo.in_n)"),
    "lo_gate_i": ("v(xdut.xi.gate_p)", "v(xdut.xi.gate_n)"),
    "lo_gate_q": ("v(xdut.xq.gate_p)", "v(xdut.xq.gate_n)"),
}
PAIR_WAVEFORMS = ["time", "v(rf_p)", "v(rf_n)", "v(src_rf_p)", "v(src_rf_n)",
                  "v(outi_p)", "v(outi_n)", "v(outq_p)", "v(outq_n)"]
BRANCH_WAVEFORMS = ["v(rfb_p)", "v(rfb_n)", "v(srcb_rf_p)", "v(srcb_rf_n)", "v(outb_p)", "v(outb_n)"]


def iq(folder, options):
    names = PAIR_WAVEFORMS + [column for level in LO_CHAIN.values() for column in level]
    if options.branch:
        names += BRANCH_WAVEFORMS
    path = folder / options.file
    table = measure.read_table(path, names, scale="time")
    with _source(path):
        figures = pair.analyse(table, options.t_start, LO_CHAIN)
        for level, i_level, q_level in (("net", "lo_net_i", "lo_net_q"), ("gate", "lo_gate_i", "lo_gate_q")):
            error, ratio = pair.lo_quadrature(table, options.t_start, LO_CHAIN[i_level], LO_CHAIN[q_level])
            figures[f"lo_{level}_quad_error_deg"] = error
            figures[f"lo_{level}_ratio_db"] = ratio
        if options.branch:
            pair.branch_offsets(figures, pair.branch_gains(table, options.t_start))
    return figures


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

    Returns the densities and their flicker parts (squared units per Hz). A
    device's sub-contributions carry its name followed by '_' or a space, and
    only the device totals are counted, which must add up to onoise_spectrum.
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
        raise MeasureError(f"{path}: the devices add up to {math.sqrt(total):.6g}, "
                           f"onoise_spectrum is {spectrum:.6g}")
    return frequency, densities, flicker


def _netlist_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def _role(model, nets):
    if model.endswith("nmos") and len(nets) == 4:
        gate = nets[1]
        if gate in ("g_p", "g_n"):
            return "gm"
        if gate in ("gate_p", "gate_n"):
            return "quad"
    elif model.endswith("pmos") and len(nets) == 4:
        if nets[1] == "vb_bleed":
            return "bleed"
    elif model == "rppd" and len(nets) == 3:
        ends = set(nets[:2])
        if ends & {"g_p", "g_n"}:
            return "termination"
        if ends & {"out_p", "out_n"}:
            return "load"
    return "other"


def core_roles(path):
    """Role of each device of the core subcircuit, from the nets that it joins."""
    roles = {}
    inside = False
    for line in _netlist_lines(measure.read_text(path)):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core"
            continue
        if fields[0] == ".ends":
            if inside:
                break
            continue
        if inside and fields[0].startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            if len(nets) < 2:
                raise MeasureError(f"{path}: device {fields[0]} of the core has no model")
            roles[fields[0]] = _role(nets[-1], nets[:-1])
    if not roles:
        raise MeasureError(f"{path}: no core subcircuit with devices")
    return roles


def noise_class(instance, roles):
    if instance in SOURCE:
        return "source"
    if instance.startswith("xdut.xcore."):
        name = instance[len("xdut.xcore."):]
        if name not in roles:
            raise MeasureError(f"device {instance} is not in the core netlist")
        return roles[name]
    for prefix, name in BLOCKS.items():
        if instance.startswith(prefix):
            return name
    if instance.startswith("xdut."):
        return "logic cells"
    if instance in FIXTURES:
        return "fixture"
    return "baseband stage"


def _instances(path, expected_frequency):
    frequency, devices, _ = read_noise(path)
    if not math.isclose(frequency, expected_frequency, rel_tol=1e-9):
        raise MeasureError(f"{path}: noise at {frequency:g} Hz, expected {expected_frequency:g} Hz")
    densities = {}
    for device, density in devices.items():
        instance = _instance(device)
        densities[instance] = densities.get(instance, 0.0) + density
    return densities


def _must_make_noise(densities, classes, role, path):
    if not any(density > 0 for name, density in densities.items() if classes[name] == role):
        raise MeasureError(f"{path}: no {role} makes noise")


def noise(folder, options):
    roles = core_roles(folder / "cells.spice")

    path = folder / "noise_rf.txt"
    rf_all = _instances(path, options.f_rf)
    classes = {name: noise_class(name, roles) for name in rf_all}
    missing = [name for name in SOURCE if name not in rf_all]
    if missing:
        raise MeasureError(f"{path}: no noise of the source {', '.join(missing)}")
    for role in ("source", "termination"):
        _must_make_noise(rf_all, classes, role, path)
    rf = {name: density for name, density in rf_all.items() if classes[name] in RF_CLASSES}

    states = {}
    for state, name in NOISE_STATES.items():
        path = folder / name
        states[state] = _instances(path, options.f_noise)
        classes.update({device: noise_class(device, roles) for device in states[state]})
        _must_make_noise(states[state], classes, "load", path)
    names = set(states["balanced"])
    for state, densities in states.items():
        if set(densities) != names:
            odd = sorted(set(densities) ^ names)
            raise MeasureError(f"{NOISE_STATES[state]} and {NOISE_STATES['balanced']} list different "
                               f"devices ({', '.join(odd[:3])})")

    path = folder / "noise_quad.txt"
    quad = measure.read_keys(path, QUAD)
    for key, value in quad.items():
        if not value > 0:
            raise MeasureError(f"{path}: {key} is {value:g}")
    overdrive = 2 * quad["copy_ids"] / quad["copy_gm"]
    with _source(path):
        share = measure.balanced_share(overdrive, quad["lo_gate_v"])

    baseband = {}
    for name in names:
        if classes[name] in RF_CLASSES or classes[name] == "fixture":
            continue
        held = (states["a"][name] + states["b"][name]) / 2
        baseband[name] = (1 - share) * held + share * states["balanced"][name]

    path = folder / "noise_gain.txt"
    table = measure.read_table(path, WAVEFORMS, scale="time")
    with _source(path):
        gain_db = measure.conversion_gain_db(
            table["time"],
            table["v(rf_p)"] - table["v(rf_n)"],
            table["v(out_p)"] - table["v(out_n)"],
            options.f_rf, options.f_if, options.t_start)
    conversion = 10 ** (gain_db / 20) / quad["gm_x"]
    nf_db = measure.nf_dsb_db(rf, SOURCE, baseband, conversion)

    # output density of each class, both sidebands for the rf side
    output = {}
    for name, density in rf.items():
        output[classes[name]] = output.get(classes[name], 0.0) + 2 * conversion**2 * density
    for name, density in baseband.items():
        output[classes[name]] = output.get(classes[name], 0.0) + density
    total = sum(output.values())

    print("noise: an estimate from .noise, not a periodic noise analysis")
    print(f"noise: source, termination, gm, bleed and bias at {options.f_rf / 1e9:g} GHz into node x, "
          f"both sidebands of the lo fundamental only (folding from its odd harmonics left out, "
          f"so the figure is low); every other device at {options.f_noise / 1e6:g} MHz")
    print(f"noise: quad balanced {100 * share:.1f} % of the lo period "
          f"(overdrive {1e3 * overdrive:.0f} mV, lo {1e3 * quad['lo_gate_v']:.0f} mV at the gates)")
    print(f"noise: conversion gain taken at a {options.f_if / 1e6:g} MHz beat")
    for name in sorted(output, key=output.get, reverse=True):
        print(f"noise: {name} {100 * output[name] / total:.1f} % of the output noise")

    return {"gain_db": gain_db, "balanced_share": share, "nf_dsb_db": nf_db}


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

    bench = benches.add_parser("iq", parents=[common], help="gain, quadrature and image rejection of the pair")
    bench.add_argument("--t-start", type=float, required=True, metavar="S",
                       help="start of the 20 ns window, s")
    bench.add_argument("--file", default="iq.txt", metavar="NAME",
                       help="waveform file in the run folder (default iq.txt)")
    bench.add_argument("--branch", action="store_true",
                       help="the file also holds the branch macro's run beside the pair")
    bench.set_defaults(measure=iq)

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
                               help="double-sideband noise figure estimate")
    bench.add_argument("--f-noise", type=float, default=5e6, metavar="HZ",
                       help="baseband frequency of the .noise runs, Hz (default 5e6)")
    bench.add_argument("--f-rf", type=float, default=5.3e9, metavar="HZ",
                       help="RF frequency of the rf .noise run and the gain run, Hz (default 5.3e9)")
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
