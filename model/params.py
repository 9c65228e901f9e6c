# ==============================================================================
# params.py   corner parameters of the loop model
# ==============================================================================
import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

SOURCES      = ("schematic", "extracted")
BANDS        = 16
DAC_CODES    = 512
FINE_CODES   = 128
COARSE_TAPS  = 16


@dataclass
class Ring:
    tuning_band_dac_hz:     list    # [[band, dac, f_hz], ...], free-running, loop loads
    injected_offset_lsb:    float   # code under injection minus free-running code
    rise_fall_ps:           float   # rising minus falling stage delay
    noise_carrier_hz:       float   # carrier of the phase noise below
    phase_noise_dbc_hz:     dict    # {source: [[offset_hz, dbc_hz], ...]}, free-running


@dataclass
class Dtc:
    fine_ps:                list    # 128 fine codes, delay relative to code 0
    coarse_ps:              list    # 16 taps, delay relative to tap 0
    swap_offset_ps:         float   # inverted minus non-inverted edge, same code
    ref_jitter_rms_ps:      float   # white jitter of the injected edge (DTC, pulser, mux)


@dataclass
class Tdc:
    offset_rise_ps:         float   # balance point on a rising ring edge
    offset_fall_ps:         float   # balance point on a falling ring edge
    noise_rms_ps:           float   # input-referred, per decision
    # Decision at trim code 0 less the point where injection leaves the
    # output grid unmoved, positive late, less offset_rise_ps, which the
    # plant adds to it. A file without it takes the transistor loops'
    # offsets (82, 50 and 116 ps at tt, ss and ff) as the delay the trim
    # must add from code 0, so DETECTION_OFFSET_PS below.
    detection_offset_ps:    float = None
    # ref_clk delay a trim code; a file without it takes TRIM_STEP_PS below,
    # the trim's design figures
    trim_step_ps:           float = None
    # ring edge after a skipped period beyond twice the drift of an injected
    # one, from a disturbance that only the skipped period has, positive
    # late; 0 until measured
    skip_disturbance_ps:    float = 0.0


@dataclass
class Params:
    corner:                 str
    source:                 str     # schematic or extracted
    measured:               bool    # False for a typed-in example
    f_ref_hz:               float
    crystal_floor_dbc_hz:   float   # at the reference frequency
    power_mw:               float
    regulator_settle_us:    float   # supply ramp to vreg and vdtc within 1 %
    ring:                   Ring
    dtc:                    Dtc
    tdc:                    Tdc
    notes:                  list = field(default_factory=list)


# Defaults for parameter files measured before the trim, by corner
DETECTION_OFFSET_PS = {"tt": -82.0, "ss": -50.0, "ff": -116.0}
TRIM_STEP_PS        = {"tt": 4.5,   "ss": 6.0,   "ff": 3.3}


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{where}: not finite")
    return float(value)


def _table(rows, width, where):
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{where}: empty or not a list")
    table = []
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != width:
            raise ValueError(f"{where}[{index}]: not a row of {width}")
        table.append([_number(value, f"{where}[{index}]") for value in row])
    return table


def _curve(rows, where):
    points = _table(rows, 2, where)
    offsets = [offset for offset, _ in points]
    if offsets[0] <= 0 or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError(f"{where}: offsets must be positive and increasing")
    return points


def _sources(sources, where):
    if not isinstance(sources, dict) or not sources:
        raise ValueError(f"{where}: needs one or more sources")
    return {str(name): _curve(curve, f"{where}.{name}") for name, curve in sources.items()}


def _delays(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{where}: needs {count} values")
    delays = [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]
    if delays[0] != 0 or delays[-1] <= 0:
        raise ValueError(f"{where}: must start at 0 and rise over the codes")
    return delays


def _tuning(rows, where):
    table = _table(rows, 3, where)
    curves = {}
    for band, dac, f_hz in table:
        if band != int(band) or not 0 <= band < BANDS or dac != int(dac) or not 0 <= dac < DAC_CODES:
            raise ValueError(f"{where}: band {band} or DAC code {dac} out of range")
        curves.setdefault(band, []).append((dac, f_hz))
    for band, curve in curves.items():
        curve.sort()
        codes, f_hz = zip(*curve)
        if len(curve) < 2 or len(set(codes)) != len(codes) or min(f_hz) <= 0:
            raise ValueError(f"{where}: band {band} needs two or more distinct DAC codes")
        if any(b <= a for a, b in zip(f_hz, f_hz[1:])):
            raise ValueError(f"{where}: band {band} does not rise with the DAC code")
    return table


CHECKS = {
    "tuning_band_dac_hz": _tuning,
    "phase_noise_dbc_hz": _sources,
    "fine_ps":            lambda values, where: _delays(values, FINE_CODES, where),
    "coarse_ps":          lambda values, where: _delays(values, COARSE_TAPS, where),
}
POSITIVE = ("f_ref_hz", "power_mw", "noise_carrier_hz", "trim_step_ps")
NOT_NEGATIVE = ("regulator_settle_us", "ref_jitter_rms_ps", "noise_rms_ps")


# ------------------------------------------------------------------------------
# Build from JSON data
# ------------------------------------------------------------------------------
def _build(kind, data, where):
    if not isinstance(data, dict):
        raise ValueError(f"{where}: not an object")
    fields = {item.name: item for item in dataclasses.fields(kind)}
    required = {name for name, item in fields.items()
                if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING}
    missing, unknown = required - data.keys(), data.keys() - fields.keys()
    if missing or unknown:
        raise ValueError(f"{where}: missing {sorted(missing)}, unknown {sorted(unknown)}")

    values = {}
    for name, value in data.items():
        kind_of = fields[name].type
        here = f"{where}.{name}"
        if kind_of is float:
            values[name] = _number(value, here)
        elif name in CHECKS:
            values[name] = CHECKS[name](value, here)
        elif dataclasses.is_dataclass(kind_of):
            values[name] = _build(kind_of, value, here)
        elif not isinstance(value, kind_of) or (kind_of is list and
                                                not all(isinstance(v, str) for v in value)):
            raise ValueError(f"{here}: not a {kind_of.__name__}")
        else:
            values[name] = value
        if name in POSITIVE and values[name] <= 0:
            raise ValueError(f"{here} must be positive")
        if name in NOT_NEGATIVE and values[name] < 0:
            raise ValueError(f"{here} must not be negative")
    return kind(**values)


def _trim_defaults(params):
    """Fills the trim's fields that the file leaves out from the corner's defaults."""
    tdc = params.tdc
    if tdc.detection_offset_ps is not None and tdc.trim_step_ps is not None:
        return params
    corner = params.corner.split()[0].lower()
    if corner not in TRIM_STEP_PS:
        raise ValueError(f"corner {params.corner!r} has no trim defaults, so the file must give "
                         "detection_offset_ps and trim_step_ps")
    if tdc.detection_offset_ps is None:
        tdc = dataclasses.replace(tdc, detection_offset_ps=DETECTION_OFFSET_PS[corner])
    if tdc.trim_step_ps is None:
        tdc = dataclasses.replace(tdc, trim_step_ps=TRIM_STEP_PS[corner])
    return dataclasses.replace(params, tdc=tdc)


def from_dict(data):
    params = _build(Params, data, "params")
    if params.source not in SOURCES:
        raise ValueError(f"source must be one of {SOURCES}")
    if not params.corner:
        raise ValueError("corner must be a name")
    return _trim_defaults(params)


# ------------------------------------------------------------------------------
# File access
# ------------------------------------------------------------------------------
def load(path):
    text = Path(path).read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from error
    return from_dict(data)


def save(params, path):
    data = dataclasses.asdict(params)
    from_dict(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
