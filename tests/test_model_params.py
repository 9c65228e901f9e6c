# ==============================================================================
# test_model_params.py   loader of the model's corner parameters
# ==============================================================================
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402

# model_params_tt.json is a test input typed from README.md and the design
# notes; no figure in it is a measurement.
EXAMPLE = ROOT / "tests" / "cases" / "model_params_tt.json"


def raw():
    return json.loads(EXAMPLE.read_text())


def test_example_is_marked_as_example():
    corner = params.load(EXAMPLE)
    assert corner.measured is False
    assert any("not a measurement" in note for note in corner.notes)
    assert corner.corner == "tt" and corner.source == "schematic"
    assert len(corner.dtc.fine_ps) == 128 and len(corner.dtc.coarse_ps) == 16
    assert corner.dtc.fine_ps[-1] / 127 == pytest.approx(1.9, abs=0.05)


def test_round_trip(tmp_path):
    corner = params.load(EXAMPLE)
    params.save(corner, tmp_path / "copy.json")
    assert params.load(tmp_path / "copy.json") == corner


# ------------------------------------------------------------------------------
# Missing and garbled fields
# ------------------------------------------------------------------------------
def drop(data, path):
    *parents, name = path
    for parent in parents:
        data = data[parent]
    del data[name]


def put(data, path, value):
    *parents, name = path
    for parent in parents:
        data = data[parent]
    data[name] = value


@pytest.mark.parametrize("path", [("f_ref_hz",), ("ring", "rise_fall_ps"), ("dtc", "fine_ps"),
                                  ("tdc", "offset_fall_ps"), ("ring", "injected_offset_lsb")])
def test_missing_field_fails(path):
    data = raw()
    drop(data, path)
    with pytest.raises(ValueError, match="missing"):
        params.from_dict(data)


FINE_NAN = [0.0] + [math.nan] * 127
FINE_BACK = [0.0] + [-1.9 * i for i in range(1, 128)]


@pytest.mark.parametrize("path, value", [
    (("f_ref_hz",), "40 MHz"),
    (("f_ref_hz",), -40e6),
    (("power_mw",), True),
    (("source",), "measured"),
    (("measured",), "no"),
    (("dtc", "fine_ps"), FINE_NAN),
    (("dtc", "fine_ps"), FINE_BACK),
    (("dtc", "coarse_ps"), [0.0, 180.0]),
    (("ring", "tuning_band_dac_hz"), [[7, 256, 450e6]]),
    (("ring", "tuning_band_dac_hz"), [[16, 0, 4e8], [16, 511, 5e8]]),
    (("ring", "tuning_band_dac_hz"), [[7, 0, 5e8], [7, 511, 4e8]]),
    (("ring", "phase_noise_dbc_hz"), {"white": [[1e6, -100], [1e5, -90]]}),
    (("ring", "phase_noise_dbc_hz"), {}),
    (("tdc", "extra_ps"), 1.0),
])
def test_garbled_field_fails(path, value):
    data = copy.deepcopy(raw())
    put(data, path, value)
    with pytest.raises(ValueError):
        params.from_dict(data)


def test_not_json_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(EXAMPLE.read_text()[:-40])
    with pytest.raises(ValueError, match="not JSON"):
        params.load(broken)


def test_nan_token_fails(tmp_path):
    text = EXAMPLE.read_text().replace('"rise_fall_ps": 3.0', '"rise_fall_ps": NaN')
    assert "NaN" in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="finite"):
        params.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        params.load(tmp_path / "none.json")


def test_main_refuses_garbled_file(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(EXAMPLE.read_text().replace('"f_ref_hz"', '"f_ref"'))
    run = subprocess.run([sys.executable, "-m", "model", str(broken)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing ['f_ref_hz']" in run.stderr
    assert " = " not in run.stdout


# ------------------------------------------------------------------------------
# Trim defaults
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner, offset, step", [
    ("tt", -82.0, 4.5), ("ss", -50.0, 6.0), ("ff", -116.0, 3.3), ("tt sample 3", -82.0, 4.5)])
def test_trim_defaults_by_corner(corner, offset, step):
    data = copy.deepcopy(raw())
    data["corner"] = corner
    tdc = params.from_dict(data).tdc
    assert (tdc.detection_offset_ps, tdc.trim_step_ps, tdc.skip_disturbance_ps) == (offset, step, 0.0)


def test_trim_fields_from_the_file(tmp_path):
    data = copy.deepcopy(raw())
    data["corner"] = "xx"
    with pytest.raises(ValueError, match="trim defaults"):
        params.from_dict(data)
    data["tdc"].update(detection_offset_ps=-60.0, trim_step_ps=5.0, skip_disturbance_ps=4.0)
    corner = params.from_dict(data)
    assert (corner.tdc.detection_offset_ps, corner.tdc.trim_step_ps,
            corner.tdc.skip_disturbance_ps) == (-60.0, 5.0, 4.0)
    params.save(corner, tmp_path / "copy.json")
    assert params.load(tmp_path / "copy.json") == corner


@pytest.mark.parametrize("field, value", [("trim_step_ps", 0.0), ("trim_step_ps", "4.5"),
                                          ("detection_offset_ps", None),
                                          ("skip_disturbance_ps", math.inf)])
def test_garbled_trim_field_fails(field, value):
    data = copy.deepcopy(raw())
    data["tdc"][field] = value
    with pytest.raises(ValueError):
        params.from_dict(data)
