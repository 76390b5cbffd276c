import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

NOMINAL = Path(__file__).resolve().parent / "nominal_tt.json"
BANDS = 8
CODES = 32
TERM_CODES = 32


class CornerError(ValueError):
    pass


@dataclass
class CornerModel:
    name: str
    ui: float                      # s
    clock_delay_ps: float
    freq_fe: list                  # Hz, front end and summer grid
    frontend: list                 # complex, driver open circuit to allpass input
    freq_ap: list                  # Hz, allpass grid
    allpass: dict                  # (band, code) -> complex, allpass input to summer input
    summer_gain: float
    summer_tau_ps: float
    tap_lsb_mv: list               # tap1, tap2, tap3 at the slicer input
    dlev_lsb_mv: float
    dlev_zero_mv: float
    offset_lsb_mv: float
    slicer_offset_mv: float
    noise_mv: float                # front end, allpass and summer at the slicer input, rms
    term_ohm: list                 # per side, per termination code
    ap_offset_mv: float = 0.0      # referred to the allpass input
    slicer_noise_mv: float = 1.0   # assumed, input-referred, rms
    summer_limit_mv: float = 0.0   # tanh limit of the summer output, zero for a linear summer
    ap_limit_mv: float = 0.0       # tanh limit of the allpass, referred to its input, zero for a linear allpass
    data_delay_ps: float = 0.0
    driver: dict = field(default_factory=lambda: {"swing_open_ppd": 1.8, "edge_2080_ps": 60.0, "t0_s": 1e-9})
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    # VALIDATION
    def check(self):
        for name in ("ui", "clock_delay_ps", "summer_gain", "summer_tau_ps", "dlev_lsb_mv", "offset_lsb_mv",
                     "noise_mv", "slicer_noise_mv", "slicer_offset_mv", "dlev_zero_mv", "ap_offset_mv", "data_delay_ps",
                     "summer_limit_mv", "ap_limit_mv"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{name} must be a finite number, got {value!r}")
        if not self.ui > 0 or not self.summer_gain > 0 or self.summer_tau_ps < 0 or self.noise_mv < 0 \
                or self.slicer_noise_mv < 0 or self.summer_limit_mv < 0 or self.ap_limit_mv < 0:
            raise CornerError("ui and summer gain must be positive, tau and noise not negative")
        self.freq_fe = _grid(self.freq_fe, "freq_fe")
        self.freq_ap = _grid(self.freq_ap, "freq_ap")
        self.frontend = _response(self.frontend, self.freq_fe, "frontend")
        if not isinstance(self.allpass, dict):
            raise CornerError("allpass must map (band, code) to a response")
        table = {}
        for key, value in self.allpass.items():
            band, code = _key(key)
            table[(band, code)] = _response(value, self.freq_ap, f"allpass {band},{code}")
        missing = [(b, c) for b in range(BANDS) for c in range(CODES) if (b, c) not in table]
        if missing:
            raise CornerError(f"allpass responses missing for {len(missing)} (band, code) pairs, first {missing[0]}")
        self.allpass = table
        if len(self.tap_lsb_mv) != 3 or not all(math.isfinite(x) and x > 0 for x in self.tap_lsb_mv):
            raise CornerError("tap_lsb_mv must hold three positive numbers")
        self.tap_lsb_mv = [float(x) for x in self.tap_lsb_mv]
        if len(self.term_ohm) != TERM_CODES or not all(math.isfinite(x) and x > 0 for x in self.term_ohm):
            raise CornerError(f"term_ohm must hold {TERM_CODES} positive resistances")
        self.term_ohm = [float(x) for x in self.term_ohm]
        for key in ("swing_open_ppd", "edge_2080_ps", "t0_s"):
            if not isinstance(self.driver.get(key), (int, float)) or not self.driver[key] > 0:
                raise CornerError(f"driver.{key} must be positive")

    # DERIVED
    def dlev_mv(self, code):
        return self.dlev_zero_mv + code * self.dlev_lsb_mv

    def compress(self, volts):
        """Slicer input for its linear value, volts: the allpass limit, taken at the summer input, then the
        summer's own."""
        volts = np.asarray(volts, dtype=float)
        if self.ap_limit_mv:
            limit = self.ap_limit_mv * 1e-3 * self.summer_gain
            volts = limit * np.tanh(volts / limit)
        if self.summer_limit_mv:
            limit = self.summer_limit_mv * 1e-3
            volts = limit * np.tanh(volts / limit)
        return volts

    def total_noise_mv(self):
        return math.hypot(self.noise_mv, self.slicer_noise_mv)

    def offset_mv(self, ofs_code):
        return self.slicer_offset_mv + (ofs_code - 32) * self.offset_lsb_mv


def _grid(values, name):
    grid = np.asarray(values, dtype=float)
    if grid.ndim != 1 or grid.size < 10 or not np.isfinite(grid).all() or not (np.diff(grid) > 0).all() \
            or grid[0] <= 0:
        raise CornerError(f"{name}: need at least 10 positive, rising frequencies")
    return grid


def _response(values, grid, name):
    if isinstance(values, np.ndarray) and np.iscomplexobj(values):
        data = values
    else:
        pair = np.asarray(values, dtype=float)
        if pair.ndim != 2 or pair.shape[0] != 2:
            raise CornerError(f"{name}: expected [real part, imaginary part]")
        data = pair[0] + 1j * pair[1]
    if data.shape != grid.shape or not np.isfinite(data).all():
        raise CornerError(f"{name}: {data.shape[0]} points against a grid of {grid.size}, or not finite")
    return data


def _key(key):
    if isinstance(key, str):
        parts = key.split(",")
    else:
        parts = list(key)
    try:
        band, code = (int(x) for x in parts)
    except (TypeError, ValueError) as exc:
        raise CornerError(f"allpass key {key!r} is not band,code") from exc
    if not (0 <= band < BANDS and 0 <= code < CODES):
        raise CornerError(f"allpass key {key!r} out of range")
    return band, code


# FILES
def _pair(data, digits=6):
    return [[float(f"{x:.{digits}g}") for x in data.real], [float(f"{x:.{digits}g}") for x in data.imag]]


def to_dict(corner):
    data = asdict(corner)
    data["freq_fe"] = [float(f"{x:.8g}") for x in corner.freq_fe]
    data["freq_ap"] = [float(f"{x:.8g}") for x in corner.freq_ap]
    data["frontend"] = _pair(corner.frontend)
    data["allpass"] = {f"{b},{c}": _pair(h, 5) for (b, c), h in sorted(corner.allpass.items())}
    return data


def save(corner, path, generator=None):
    """Write one corner as JSON; generator, when given, goes first so the file names its writer."""
    data = to_dict(corner)
    if generator:
        data = {"generated_by": generator, **data}
    Path(path).write_text(json.dumps(data, separators=(",", ":")) + "\n")


def from_dict(data):
    if not isinstance(data, dict):
        raise CornerError("corner file does not hold an object")
    data = {key: value for key, value in data.items() if key != "generated_by"}
    names = set(CornerModel.__dataclass_fields__)
    unknown = sorted(set(data) - names)
    if unknown:
        raise CornerError(f"unknown corner fields {unknown}")
    try:
        return CornerModel(**data)
    except TypeError as exc:
        raise CornerError(f"corner file incomplete: {exc}") from exc


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no corner file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CornerError(f"{path}: not JSON ({exc})") from exc
    return from_dict(data)


_nominal = None


def nominal():
    global _nominal
    if _nominal is None:
        _nominal = load(NOMINAL)
    return _nominal
