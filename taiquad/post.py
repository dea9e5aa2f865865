import argparse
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

DESCRIPTION = """\
Figures of a Taiquad bench from the files its deck wrote into the run folder
($SIGNOFF_DIR, or --dir). Each figure is printed as a line 'name = number'.
Any failure prints an error on stderr, prints no figure and exits non-zero.

  mixer --t-start S [--f-rf HZ] [--f-if HZ]
      reads mixer_m40.txt and mixer_m14.txt (columns time v(rf_p) v(rf_n)
      v(out_p) v(out_n)), the runs at -40 and -14 dBm available RF.
      gain_db, gain_m14_db   f_if amplitude of v(out_p) - v(out_n) over the f_rf
                             amplitude of v(rf_p) - v(rf_n), one f_if period
                             from t-start, dB
      gain_change_db         magnitude of gain_m14_db - gain_db, dB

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


def mixer(folder, options):
    gains = []
    for name in ("mixer_m40.txt", "mixer_m14.txt"):
        path = folder / name
        table = measure.read_table(path, WAVEFORMS, scale="time")
        with _source(path):
            gains.append(measure.conversion_gain_db(
                table["time"],
                table["v(rf_p)"] - table["v(rf_n)"],
                table["v(out_p)"] - table["v(out_n)"],
                options.f_rf, options.f_if, options.t_start))

    small, large = gains
    return {
        "gain_db": small,
        "gain_m14_db": large,
        "gain_change_db": measure.gain_change_db(small, large),
    }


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
    }


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m taiquad.post", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, metavar="DIR",
                        help="run folder (default $SIGNOFF_DIR)")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    bench = benches.add_parser("mixer", parents=[common], help="conversion gain and gain change")
    bench.add_argument("--f-rf", type=float, default=5.3e9, metavar="HZ",
                       help="RF frequency, Hz (default 5.3e9)")
    bench.add_argument("--f-if", type=float, default=5e6, metavar="HZ",
                       help="beat frequency, Hz (default 5e6)")
    bench.add_argument("--t-start", type=float, required=True, metavar="S",
                       help="start of the beat period, s")
    bench.set_defaults(measure=mixer)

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
