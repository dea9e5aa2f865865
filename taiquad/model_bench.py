"""Verilog-A model of the macro, its parameters from block simulations, against the transistors."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from taiquad import decks, measure
from taiquad.decks import DUT, KIT_OSDI
from taiquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "models" / "taiquad.va"
TOP = ROOT / "circuits" / "taiquad.sp"

ARF_M40 = 4.472e-3
ARF_M14 = 89.2e-3
ALO = 0.4472

# The comparison runs a 50 MHz beat: rf 5.3 GHz against a 5.25 GHz lo, so that 20 ns hold whole
# periods of the rf, the lo and the beat. The mixer bench's 5 MHz beat is run on the model alone.
F_RF = 5.3e9
F_LO_SHORT = 5.25e9
F_BEAT_SHORT = 50e6
F_LO_MIXER = 5.295e9
F_BEAT_MIXER = 5e6

SETTLE = 10e-9
INJECTION = 0.2e-3
PRINTED = re.compile(r"^[ \t]*([a-z_][a-z0-9_.]*)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)

PINS = ("lo_enable clamp_p clamp_n swap sample_a sample_b share strobe "
        "code0 code1 code2 code3 code4 code5").split()


class BenchError(Exception):
    pass


def control_levels(state, code, vdd):
    levels = {pin: 0.0 for pin in PINS}
    levels["lo_enable"] = vdd if state == "reception" else 0.0
    levels["clamp_p"] = vdd if state == "a" else 0.0
    levels["clamp_n"] = vdd if state == "b" else 0.0
    for bit in range(6):
        levels[f"code{bit}"] = vdd if code >> bit & 1 else 0.0
    return levels


def control_sources(state, code, vdd):
    return "\n".join(f"vpin_{pin} {pin} 0 {level:g}"
                     for pin, level in control_levels(state, code, vdd).items())


def alter_state(state, code, vdd):
    return "\n".join(f"alter vpin_{pin} dc={level:g}"
                     for pin, level in control_levels(state, code, vdd).items())


# the parameters of the model that the bench derives, in the order it prints them
PARAMETERS = ("g_in", "c_in", "gm", "i_limit", "switch_gain", "r_load", "c_out", "i_out",
              "i_offset", "i_steer", "i_step", "i_supply")

# a deck's control lines before its wrdata
WRDATA = """set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15"""


def rf_sources(amplitude):
    """RF at 5.3 GHz behind 50 ohm a side, the amplitude a side a number or the name of a parameter."""
    high, low = (f"{{{amplitude}}}", f"{{-{amplitude}}}") if isinstance(amplitude, str) else \
        (f"{amplitude:g}", f"{-amplitude:g}")
    return f"""vrf_p src_rf_p 0 sin(0 {high} {F_RF:g})
vrf_n src_rf_n 0 sin(0 {low} {F_RF:g})
rs_rf_p src_rf_p rf_p 50
rs_rf_n src_rf_n rf_n 50"""


def model_instance(parameters):
    """The verilog-a model on the macro's analog pins, with the given parameters."""
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return ("ntaiquad vdd 0 rf_p rf_n lo_p lo_n out_p out_n lo_enable clamp_p clamp_n "
            "code0 code1 code2 code3 code4 code5 taiquad_model\n"
            f".model taiquad_model taiquad {values}")


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    def transistor_deck(self, title, body):
        return f"""taiquad model: {title}
.include {self.header}
.include {self.netlist}
.include {self.cells}
.include {TOP}

{decks.macro(with_stage=False)}

{body}
.end
"""

    def run(self, name, deck, expected=()):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped on {path.name} with exit code {result.returncode}; see {log}")
        text = result.stdout
        if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice reported an error on {path.name}; see {log}")
        if "unrecognized parameter" in text + result.stderr:
            raise BenchError(f"ngspice ignored a parameter of a model on {path.name}; see {log}")
        printed = {key: measure.parse_value(f"{log}", value) for key, value in PRINTED.findall(text)}
        missing = [key for key in expected if key not in printed]
        if missing:
            raise BenchError(f"{path.name} printed no {', '.join(missing)}; see {log}")
        return printed

    # block simulations

    def held_state(self, x_running):
        body = f"""* rf sources still behind 50 ohm, lo pins at dc
vrf_p src_rf_p 0 dc 0 ac 0.5
vrf_n src_rf_n 0 dc 0 ac 0.5 180
rs_rf_p src_rf_p rf_p 50
rs_rf_n src_rf_n rf_n 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

* node x fixture at node x's level with the lo running, open until the gm run closes it
rfx_p xdut.xcore.x_p sx_p 1e12
rfx_n xdut.xcore.x_n sx_n 1e12
vsx_p sx_p 0 {x_running:.6g}
vsx_n sx_n 0 {x_running:.6g}

* differential output probe
iprobe out_n out_p dc 0 ac 0

{control_sources("reception", 32, self.vdd)}
{DUT}

.control
set num_threads=1

* gm into node x at the rf, with node x held at its running level, and the rf port admittance
alter rfx_p = 1m
alter rfx_n = 1m
ac lin 1 {F_RF:g} {F_RF:g}
let i_x = mag(i(vsx_p) - i(vsx_n))
let v_in = mag(v(rf_p) - v(rf_n))
let gm = i_x / v_in
let y_in = (v(src_rf_p) - v(rf_p)) / 50 / v(rf_p)
let g_in = real(y_in)
let c_in = imag(y_in) / (2 * pi * {F_RF:g})
echo "gm = $&gm"
echo "g_in = $&g_in"
echo "c_in = $&c_in"
alter rfx_p = 1e12
alter rfx_n = 1e12

{alter_state("a", 32, self.vdd)}
op
let held_a = v(out_p) - v(out_n)
let held_cm = (v(out_p) + v(out_n)) / 2
echo "held_a = $&held_a"
echo "held_cm = $&held_cm"

* output impedance of one side, state a
alter vrf_p acmag=0
alter vrf_n acmag=0
alter iprobe acmag=1
ac lin 1 1meg 1meg
let r_load = 1 / real(2 / (v(out_p) - v(out_n)))
echo "r_load = $&r_load"
ac lin 1 1g 1g
let c_out = imag(2 / (v(out_p) - v(out_n))) / (2 * pi * 1e9)
echo "c_out = $&c_out"
alter iprobe acmag=0

{alter_state("b", 32, self.vdd)}
op
let held_b = v(out_p) - v(out_n)
echo "held_b = $&held_b"

{alter_state("a", 31, self.vdd)}
op
let held_a31 = v(out_p) - v(out_n)
echo "held_a31 = $&held_a31"

{alter_state("a", 33, self.vdd)}
op
let held_a33 = v(out_p) - v(out_n)
echo "held_a33 = $&held_a33"
.endc
"""
        expected = ["held_a", "held_cm", "gm", "g_in", "c_in", "r_load", "c_out", "held_b", "held_a31", "held_a33"]
        return self.run("held_state", self.transistor_deck("held states, gm, rf port and outputs", body), expected)

    def large_signal(self):
        body = f"""* rf at 5.3 GHz behind 50 ohm, lo pins still, state a held
.param arf={ARF_M40}
{rf_sources("arf")}
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

{control_sources("a", 32, self.vdd)}
{DUT}

.option method=gear reltol=1e-4
.save v(rf_p) v(rf_n) v(out_p) v(out_n)

.control
{WRDATA}
tran 1p 3.2n 0 4p
wrdata large_m40.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
alterparam arf={ARF_M14}
reset
tran 1p 3.2n 0 4p
wrdata large_m14.txt v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
"""
        self.run("large_signal", self.transistor_deck("large-signal current, state a held", body))
        ratios = []
        for name in ("large_m40.txt", "large_m14.txt"):
            table = measure.read_table(self.folder / name, ["v(rf_p)", "v(rf_n)", "v(out_p)", "v(out_n)"], scale="time")
            start = 3.2e-9 - 10 / F_RF
            v_rf = measure.fourier_amplitude(table["time"], table["v(rf_p)"] - table["v(rf_n)"], F_RF, start, 10, 4 * F_RF)
            v_out = measure.fourier_amplitude(table["time"], table["v(out_p)"] - table["v(out_n)"], F_RF, start, 10, 4 * F_RF)
            ratios.append((v_rf, v_out / v_rf))
        (_, small), (v_large, large) = ratios
        return {"compression": large / small, "v_rf_m14": v_large}

    def switching(self):
        body = f"""* lo at 5.25 GHz, 0 dBm available behind 50 ohm a side; rf pins still
vlo_p src_lo_p 0 sin(0 {ALO} {F_LO_SHORT:g})
vlo_n src_lo_n 0 sin(0 {-ALO} {F_LO_SHORT:g})
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50

* differential current into node x at 5.3 GHz, in place of the gm's
iinj_p 0 xdut.xcore.x_p sin(0 {INJECTION:g} {F_RF:g})
iinj_n 0 xdut.xcore.x_n sin(0 {-INJECTION:g} {F_RF:g})

{control_sources("reception", 32, self.vdd)}
{DUT}

.option method=gear reltol=1e-3
.save v(out_p) v(out_n) i(vdd) v(xdut.xcore.x_p)

.control
{WRDATA}
tran 2p {SETTLE + 1 / F_BEAT_SHORT:g} 0 6p
meas tran idd_a avg i(vdd) from={SETTLE:g} to={SETTLE + 1 / F_BEAT_SHORT:g}
meas tran x_a avg v(xdut.xcore.x_p) from={SETTLE:g} to={SETTLE + 1 / F_BEAT_SHORT:g}
let idd = -idd_a
let x_running = x_a
echo "idd = $&idd"
echo "x_running = $&x_running"
wrdata switching.txt v(out_p) v(out_n)
.endc
"""
        return self.run("switching", self.transistor_deck("quad switching gain, current into node x", body),
                        ["idd", "x_running"])

    def switch_gain(self, r_load, c_out):
        table = measure.read_table(self.folder / "switching.txt", ["v(out_p)", "v(out_n)"], scale="time")
        v_beat = measure.fourier_amplitude(table["time"], table["v(out_p)"] - table["v(out_n)"], F_BEAT_SHORT,
                                           SETTLE, 1, 2 * F_RF)

        # each side is r_load against c_out, so the differential current is the voltage over one side's impedance
        beat = v_beat * abs(1 / r_load + 2j * math.pi * F_BEAT_SHORT * c_out)
        return beat / (2 / math.pi * 2 * INJECTION)

    # comparison

    def mixer_body(self, instance, f_lo, duration, arf, wave):
        return f"""* rf and lo behind 50 ohm a side
{rf_sources(arf)}
vlo_p src_lo_p 0 sin(0 {ALO} {f_lo:g})
vlo_n src_lo_n 0 sin(0 {-ALO} {f_lo:g})
rs_lo_p src_lo_p lo_p 50
rs_lo_n src_lo_n lo_n 50

{decks.stage()}

{control_sources("reception", 32, self.vdd)}
{instance}

.option method=gear reltol=1e-3
.save v(rf_p) v(rf_n) v(out_p) v(out_n)

.control
{WRDATA}
tran 2p {duration:g} 0 6p
wrdata {wave} v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
"""

    def gain_db(self, wave, f_lo):
        table = measure.read_table(self.folder / wave, ["v(rf_p)", "v(rf_n)", "v(out_p)", "v(out_n)"], scale="time")
        try:
            return measure.conversion_gain_db(table["time"], table["v(rf_p)"] - table["v(rf_n)"],
                                              table["v(out_p)"] - table["v(out_n)"], F_RF, F_RF - f_lo, SETTLE)
        except MeasureError as error:
            raise MeasureError(f"{wave}: {error}") from None

    def transistor_gain(self):
        body = self.mixer_body(DUT, F_LO_SHORT, SETTLE + 1 / F_BEAT_SHORT, ARF_M40, "transistor_m40.txt")
        self.run("transistor", self.transistor_deck("conversion gain at a 50 MHz beat", body))
        return self.gain_db("transistor_m40.txt", F_LO_SHORT)

    def model_gain(self, parameters, f_lo, arf, name):
        instance = model_instance(parameters)
        duration = SETTLE + 1 / (F_RF - f_lo)
        body = self.mixer_body(instance, f_lo, duration, arf, f"{name}.txt")
        deck = f"""taiquad model: the verilog-a model, {name}
.include {self.header}

vdd vdd 0 {{vdd}}

{body}
.end
"""
        self.run(name, deck)
        return self.gain_db(f"{name}.txt", f_lo)


def gain_error_db(model_db, transistor_db):
    """Magnitude of the model's gain against the transistors', dB."""
    return abs(model_db - transistor_db)


def tanh_fundamental(x):
    """Fundamental of tanh(x sin) over x, 1 for small x."""
    if x < 1e-6:
        return 1.0
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    wave = np.tanh(x * np.sin(phase))
    return 2 * np.mean(wave * np.sin(phase)) / x


def fit_limit(compression, drive):
    """Limit current of the tanh that compresses the fundamental by the same ratio at the same drive."""
    if not 0 < compression:
        raise BenchError(f"large-signal ratio {compression:g} is not positive")
    if compression >= tanh_fundamental(1e-3):
        return 1e3 * drive
    low, high = 1e-3, 1e3
    if tanh_fundamental(high) > compression:
        raise BenchError(f"large-signal ratio {compression:g} is beyond the tanh's reach")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if tanh_fundamental(middle) > compression:
            low = middle
        else:
            high = middle
    return drive / math.sqrt(low * high)


def derive(held, large, switching, vdd):
    r_load = held["r_load"]
    offset = (held["held_a"] + held["held_b"]) / 2
    steer = (held["held_a"] - held["held_b"]) / 2
    step = (held["held_a33"] - held["held_a31"]) / 2

    # out_p - out_n = -r_load i_diff, with the baseband stage left off
    i_out = (vdd - held["held_cm"]) / r_load
    drive = held["gm"] * large["v_rf_m14"]
    return {
        "g_in": held["g_in"],
        "c_in": max(held["c_in"], 0.0),
        "gm": held["gm"],
        "i_limit": fit_limit(large["compression"], drive),
        "switch_gain": switching["switch_gain"],
        "r_load": r_load,
        "c_out": max(held["c_out"], 0.0),
        "i_out": i_out,
        "i_offset": -offset / r_load,
        "i_steer": -steer / r_load,
        "i_step": -step / r_load,
        "i_supply": max(switching["idd"] - 2 * i_out, 0.0),
    }


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise BenchError("openvaf is not on PATH")
    target = folder / "taiquad.osdi"
    result = subprocess.run([openvaf, str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}: {result.stdout}{result.stderr}")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI] + [f"osdi {target}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        compile_model(folder)
        bench = Bench(folder, header, netlist, vdd)
        running = bench.switching()
        held = bench.held_state(running["x_running"])
        large = bench.large_signal()
        switching = {"switch_gain": bench.switch_gain(held["r_load"], held["c_out"]), "idd": running["idd"]}
        parameters = derive(held, large, switching, vdd)
        for key, value in parameters.items():
            print(f"parameter_{key} = {value:.6g}")
        print(f"held_compression = {large['compression']:.6g}")
        print(f"node_x_running_v = {running['x_running']:.6g}")

        transistor = bench.transistor_gain()
        short = bench.model_gain(parameters, F_LO_SHORT, ARF_M40, "model_short_m40")
        small = bench.model_gain(parameters, F_LO_MIXER, ARF_M40, "model_m40")
        large_gain = bench.model_gain(parameters, F_LO_MIXER, ARF_M14, "model_m14")
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"transistor_gain_db = {transistor:.4f}")
    print(f"model_short_gain_db = {short:.4f}")
    print(f"gain_error_db = {gain_error_db(short, transistor):.4f}")
    print(f"gain_db = {small:.4f}")
    print(f"gain_m14_db = {large_gain:.4f}")
    print(f"gain_change_db = {measure.gain_change_db(small, large_gain):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
