"""The datasheet's plots, from one sign-off run's folders and the model's records."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from taiquad import measure  # noqa: E402
from taiquad.measure import MeasureError  # noqa: E402
from taiquad.model_bench import PRINTED  # noqa: E402
from taiquad.post import WAVEFORMS  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
F_RF = 5.3e9
F_COMPRESSION = 50e6
T_START = 10e-9
SIZE = (6.0, 3.6)
DPI = 90


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def read_csv(path, columns):
    text = measure.read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: expected numeric columns {', '.join(columns)}") from None


def gain_db(path, f_if):
    table = measure.read_table(path, WAVEFORMS[1:], scale="time")
    try:
        return measure.conversion_gain_db(table["time"], table["v(rf_p)"] - table["v(rf_n)"],
                                          table["v(out_p)"] - table["v(out_n)"], F_RF, f_if, T_START)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def gain_against_level(spec, records, out):
    model = read_csv(records / "compression.csv", ["level_dbm", "gain_db"])
    fig, axes = figure()
    axes.plot(model["level_dbm"], model["gain_db"], color="black", label="model, tt")
    for corner, marker in zip(CORNERS, "osd"):
        folder = spec / "mixer" / corner
        points = [gain_db(folder / name, F_COMPRESSION) for name in ("mixer_c40.txt", "mixer_c14.txt")]
        axes.plot([-40, -14], points, marker=marker, linestyle="none", label=f"extracted core, {corner}")
    axes.set_xlabel("available RF power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Gain against input level, 50 MHz beat")
    axes.legend(fontsize=8)
    save(fig, out / "gain_level.png")


def output_beat(spec, out):
    path = spec / "mixer" / "tt" / "mixer_m40.txt"
    table = measure.read_table(path, WAVEFORMS[1:], scale="time")
    fig, axes = figure()
    axes.plot(1e9 * table["time"], 1e3 * (table["v(out_p)"] - table["v(out_n)"]), linewidth=0.6, color="black")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(out_p) - v(out_n) (mV)")
    axes.set_title("Output beat at -40 dBm, 5 MHz, extracted core, tt")
    save(fig, out / "output_beat.png")


def trim_samples(spec, corner):
    """Offset before and after the search of each trim sample, from its post.log."""
    samples = {}
    for folder in sorted((spec / "trim").glob(f"{corner}_sample_*")):
        path = folder / "post.log"
        printed = dict(PRINTED.findall(measure.read_text(path)))
        missing = [key for key in ("offset_mv", "offset_raw_mv") if key not in printed]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)}")
        samples[int(folder.name.rpartition("_")[2])] = {
            key: measure.parse_value(path, printed[key]) for key in ("offset_mv", "offset_raw_mv")}
    if not samples:
        raise MeasureError(f"{spec / 'trim'}: no samples at {corner}")
    return samples


def offset_before_after(spec, out):
    fig, axes = figure()
    for corner, marker in zip(CORNERS, "osd"):
        samples = trim_samples(spec, corner)
        axes.plot([value["offset_raw_mv"] for value in samples.values()],
                  [value["offset_mv"] for value in samples.values()], marker=marker,
                  linestyle="none", markersize=4, label=f"{corner}, {len(samples)} samples")
    axes.axhline(3, color="red", linewidth=0.8, label="limit after trim")
    axes.set_xlabel("offset before trim, mid-scale (mV)")
    axes.set_ylabel("|offset| after the search (mV)")
    axes.set_title("Held-state offset over the mismatch samples, extracted core")
    axes.legend(fontsize=8)
    save(fig, out / "offset_trim.png")


def trim_transfer(spec, records, out):
    model = read_csv(records / "trim.csv", ["code", "held_mv"])
    path = spec / "dac" / "tt" / "dac.txt"
    table = measure.read_table(path, ["code", "va_p", "va_n", "vb_p", "vb_n"])
    held = 1e3 * ((table["va_p"] - table["va_n"]) + (table["vb_p"] - table["vb_n"])) / 2
    held -= held[32]
    fig, axes = figure()
    axes.plot(table["code"], held, marker="o", markersize=3, linestyle="none", label="extracted core, tt")
    axes.plot(model["code"], model["held_mv"], color="black", linewidth=0.8, label="model, tt")
    axes.set_xlabel("trim code")
    axes.set_ylabel("held-state output, from code 32 (mV)")
    axes.set_title("Trim transfer")
    axes.legend(fontsize=8)
    save(fig, out / "trim_transfer.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--records", type=Path, required=True, help="folder of the model's records")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)
    try:
        gain_against_level(options.spec, options.records, options.out)
        output_beat(options.spec, options.out)
        offset_before_after(options.spec, options.out)
        trim_transfer(options.spec, options.records, options.out)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
