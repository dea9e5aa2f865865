import pytest

from taiquad import records
from taiquad.measure import MeasureError


def test_amplitude_of_available_power():
    # -40 dBm from 50 ohm a side is 4.472 mV a side, as in the mixer bench
    assert records.amplitude(-40) == pytest.approx(4.472e-3, rel=1e-4)
    assert records.amplitude(-14) == pytest.approx(89.2e-3, rel=2e-3)


def write_log(folder, skip=None, garble=None):
    lines = ["model tt: block simulations"]
    for index, name in enumerate(records.PARAMETERS):
        if name == skip:
            continue
        value = "1.5e-3x" if name == garble else f"{index + 1}e-3"
        lines.append(f"parameter_{name} = {value}")
    lines.append("gain_db = 9.3")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_parameters_are_read(tmp_path):
    write_log(tmp_path)
    parameters = records.read_parameters(tmp_path)
    assert tuple(parameters) == records.PARAMETERS
    assert parameters["gm"] == pytest.approx(3e-3)
    assert parameters["i_supply"] == pytest.approx(12e-3)


def test_missing_parameter_fails(tmp_path):
    write_log(tmp_path, skip="i_limit")
    with pytest.raises(MeasureError, match="no parameter i_limit"):
        records.read_parameters(tmp_path)


def test_garbled_parameter_fails(tmp_path):
    write_log(tmp_path, garble="r_load")
    with pytest.raises(MeasureError, match="not a number"):
        records.read_parameters(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        records.read_parameters(tmp_path)
