"""Block figures that the link model takes from the block benches at one corner."""

import json
import math
import numbers
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

BOOST_CODES = 16
PI_CODES = 64
TRIM_CODES = 16
RATIO_CODES = range(34, 101)
RESET_RATIO_CODE = 68        # the logic's RATIO register after reset, the only code its loops use


class ParameterError(ValueError):
    """A block figure that is missing, not a number or of the wrong size."""


@dataclass
class Calibration:
    """One calibration per code: the comparator's input (positive asks for a higher code) and its offset, both mV,
    and the trimmed quantity against its target, both in the quantity's unit."""

    margin_mv: list
    offset_mv: float
    quantity: list
    target: float

    def __post_init__(self):
        for name in ("margin_mv", "quantity"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (TRIM_CODES,) or not np.all(np.isfinite(values)):
                raise ParameterError(f"calibration {name} needs {TRIM_CODES} finite values, got {getattr(self, name)!r}")
            setattr(self, name, [float(value) for value in values])
        for name in ("offset_mv", "target"):
            if not _finite(getattr(self, name)):
                raise ParameterError(f"calibration {name} is {getattr(self, name)!r}")

    def wants_higher(self, code):
        """rcal_up or taucal_up at a trim code."""
        if not 0 <= code < TRIM_CODES:
            raise ParameterError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
        return int(self.margin_mv[code] > self.offset_mv)

    def settled_code(self):
        """Code that a 4-bit successive approximation on these decisions ends at."""
        code = 0
        for bit in reversed(range(4)):
            trial = code | (1 << bit)
            if self.wants_higher(trial):
                code = trial
        return code


@dataclass
class BlockParameters:
    corner: str

    # front end, pad to xp/xn, per boost code at term_trim
    term_trim: int
    frontend_frequency_hz: list
    frontend_gain: list              # per code: complex v(xp,xn) / v(padp,padn)
    frontend_impedance_ohm: list     # per code: complex differential input impedance at the pads
    frontend_full_swing_v: list      # per code: pad level at the transmitter's full DC swing
    frontend_compression: list       # per code: static gain at full swing over the small-signal gain

    # balancing filters at lpf_trim, and the comparator
    lpf_trim: int
    filter_gain1: float
    filter_gain2: float
    filter_corner1_hz: float
    filter_corner2_hz: float
    ratio_errors: dict               # ratio code: fractional error of the flip ratio

    # slicers
    slicer_offset_mean_mv: float
    slicer_offset_sigma_mv: float
    slicer_noise_mv: float
    slicer_aperture_ps: float
    slicer_sampling_ps: float        # centre of the sampling window after the clock's midpoint
    slicer_delay_ps: float

    # interpolator and clock
    pi_phase_ps: list                # ck0 at the slicer pin per I code
    clock_jitter_ps: float

    # calibrations
    rcal: Calibration
    taucal: Calibration

    def __post_init__(self):
        for field in fields(self):
            if getattr(self, field.name) is None:
                raise ParameterError(f"block figure {field.name} is missing")
        for name in ("filter_gain1", "filter_gain2", "filter_corner1_hz", "filter_corner2_hz", "slicer_offset_sigma_mv",
                     "slicer_noise_mv", "slicer_aperture_ps", "slicer_delay_ps", "clock_jitter_ps"):
            value = getattr(self, name)
            if not _finite(value) or value < 0:
                raise ParameterError(f"block figure {name} is {value!r}")
        for name in ("slicer_offset_mean_mv", "slicer_sampling_ps"):
            if not _finite(getattr(self, name)):
                raise ParameterError(f"block figure {name} is {getattr(self, name)!r}")
        for name in ("filter_gain1", "filter_gain2", "filter_corner1_hz", "filter_corner2_hz"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"block figure {name} must be positive")
        for name in ("term_trim", "lpf_trim"):
            if not 0 <= int(getattr(self, name)) < TRIM_CODES:
                raise ParameterError(f"{name} {getattr(self, name)} is outside 0 to {TRIM_CODES - 1}")

        frequency = np.asarray(self.frontend_frequency_hz, dtype=float)
        if frequency.ndim != 1 or len(frequency) < 8 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ParameterError("the front end's frequencies must rise from above 0, 8 points or more")
        for name in ("frontend_gain", "frontend_impedance_ohm"):
            table = _complex_table(getattr(self, name), name)
            if table.shape != (BOOST_CODES, len(frequency)):
                raise ParameterError(f"{name} is {table.shape}, not {BOOST_CODES} codes of {len(frequency)} points")
            setattr(self, name, table)
        self.frontend_frequency_hz = frequency

        for name in ("frontend_full_swing_v", "frontend_compression"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (BOOST_CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ParameterError(f"{name} needs {BOOST_CODES} positive values")
            setattr(self, name, values)
        if np.any(self.frontend_compression > 1.05):
            raise ParameterError("the front end's gain at full swing is above its small-signal gain by over 5 %")

        phases = np.asarray(self.pi_phase_ps, dtype=float)
        if phases.shape != (PI_CODES,) or not np.all(np.isfinite(phases)):
            raise ParameterError(f"pi_phase_ps needs {PI_CODES} finite phases")
        self.pi_phase_ps = phases

        errors = {int(code): float(error) for code, error in dict(self.ratio_errors).items()}
        if RESET_RATIO_CODE not in errors:
            raise ParameterError(f"ratio_errors lacks code {RESET_RATIO_CODE}")
        wrong = [code for code, error in errors.items() if code not in RATIO_CODES or not _finite(error)]
        if wrong:
            raise ParameterError(f"ratio_errors holds code {wrong[0]} outside {RATIO_CODES[0]} to {RATIO_CODES[-1]} "
                                 "or an error that is not a number")
        self.ratio_errors = errors

        for name in ("rcal", "taucal"):
            value = getattr(self, name)
            if isinstance(value, dict):
                try:
                    setattr(self, name, Calibration(**value))
                except TypeError as problem:
                    raise ParameterError(f"{name}: {problem}")
            elif not isinstance(value, Calibration):
                raise ParameterError(f"{name} is not a calibration table")

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(data))
        if missing:
            raise ParameterError(f"block figures missing: {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParameterError(f"unknown block figures: {', '.join(unknown)}")
        return cls(**data)

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise ParameterError(f"{path}: {problem}")
        for name in ("frontend_gain", "frontend_impedance_ohm"):
            if name in data and data[name] is not None:
                data[name] = [[complex(*pair) for pair in row] for row in data[name]]
        return cls.from_dict(data)

    def to_dict(self):
        data = asdict(self)
        data["frontend_frequency_hz"] = self.frontend_frequency_hz.tolist()
        data["pi_phase_ps"] = self.pi_phase_ps.tolist()
        data["frontend_full_swing_v"] = self.frontend_full_swing_v.tolist()
        data["frontend_compression"] = self.frontend_compression.tolist()
        for name in ("frontend_gain", "frontend_impedance_ohm"):
            data[name] = [[[value.real, value.imag] for value in row] for row in getattr(self, name)]
        data["ratio_errors"] = {str(code): error for code, error in self.ratio_errors.items()}
        return data

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict()))


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _complex_table(rows, name):
    try:
        table = np.asarray(rows, dtype=complex)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a table of complex numbers")
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"{name} holds NaN or infinity")
    return table
