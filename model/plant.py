import bisect
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

# the locked corners and the crossings that make crossings and make crossings-blocks run
CORNERS = ("tt", "slow", "fast", "slow_cold", "fast_hot", "slow_rc_low", "fast_rc_high")
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
NOISE_KEYS = ("offset", "vco_dbc", "pump_a2", "bias_a2", "divider_s2", "buffer_dbc")
PUMP_KEYS = ("up", "down", "leakage", "dc_up", "dc_down")
# the pump's charge into the filter over its dc current: its switch nodes keep some, and a ratio
# over 1 would need charge from nowhere, beyond 5 % of charge injection
CHARGE_RATIOS = (0.6, 1.05)
# the tail path's keys come together, and a section written before them has neither
TAIL_NOISE_KEYS = ("vco_tail_dbc", "pushing")
PUSHING_KEYS = ("supply_hz_per_v", "tail_hz_per_pct", "tail_amps", "hertz", "hz_per_amp")
REFERENCE = {"dbc_10k": -140.0, "dbc_floor": -160.0}
# a fit of the divider's word-dependent delay over at most 64 cycles, each term under 1 ns a pin
WORD_DELAY_HISTORY = 64
WORD_DELAY_BOUND = 1e-9


class PlantError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _vector(value, where, length=None, positive=False):
    if not isinstance(value, (list, tuple)) or not value:
        raise PlantError(f"{where} is not a non-empty list")
    numbers = np.array([_number(item, f"{where}[{k}]") for k, item in enumerate(value)])
    if length is not None and numbers.size != length:
        raise PlantError(f"{where} holds {numbers.size} values, {length} expected")
    if positive and np.any(numbers <= 0):
        raise PlantError(f"{where} holds values that are not positive")
    return numbers


def _grid(value, where):
    grid = _vector(value, where)
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise PlantError(f"{where} is not a rising grid of at least two points")
    return grid


def _section(data, key, where="plant"):
    if not isinstance(data, dict):
        raise PlantError(f"{where} is not an object")
    if key not in data:
        raise PlantError(f"{where} has no {key!r}")
    return data[key]


def _check_pump_keys(pump):
    missing = [key for key in ("vctrl", *PUMP_KEYS, "charge_vctrl", "charge_ratio") if key not in pump]
    if missing:
        raise PlantError(f"pump has no {', '.join(missing)}: a plant takes the pump scaled by its measured "
                         f"charge gain into the filter, never its dc currents alone")


def check_pump(pump):
    """The pump's up and down currents must be its dc curves scaled by the measured charge gain into the
    filter, because the loop sees only the charge that reaches the filter."""
    _check_pump_keys(pump)
    volts = np.asarray(pump["vctrl"], dtype=float)
    points = np.asarray(pump["charge_vctrl"], dtype=float)
    ratios = np.asarray(pump["charge_ratio"], dtype=float)
    if points.size < 1 or points.shape != ratios.shape or np.any(np.diff(points) <= 0):
        raise PlantError("pump.charge_vctrl must rise and pair with pump.charge_ratio")
    if not np.all(np.isfinite(ratios)) or np.any((ratios < CHARGE_RATIOS[0]) | (ratios > CHARGE_RATIOS[1])):
        raise PlantError(f"pump.charge_ratio {ratios.tolist()} lies outside {CHARGE_RATIOS[0]:g} to {CHARGE_RATIOS[1]:g}")
    scale = np.interp(volts, points, ratios)
    for key in ("up", "down"):
        current, dc = (np.asarray(pump[name], dtype=float) for name in (key, f"dc_{key}"))
        if np.any(current < 0) or np.any(dc < 0):
            raise PlantError("pump up and down currents are magnitudes and must not be negative")
        if not np.allclose(current, dc * scale, rtol=1e-6, atol=1e-12):
            raise PlantError(f"pump.{key} is not pump.dc_{key} scaled by the charge ratio")


def _word_delay(section):
    where = "divider_word_delay"
    bits = _section(section, "bits", where)
    if (not isinstance(bits, list) or not bits or len(set(bits)) != len(bits)
            or any(isinstance(bit, bool) or bit not in range(4) for bit in bits)):
        raise PlantError(f"{where}.bits must list distinct pins from 0 to 3")
    reference = _vector(_section(section, "reference", where), f"{where}.reference", len(bits))
    if np.any((reference < 0) | (reference > 1)):
        raise PlantError(f"{where}.reference holds means of pins, which lie from 0 to 1")
    rows = _section(section, "coefficients", where)
    if not isinstance(rows, list) or not 1 <= len(rows) <= WORD_DELAY_HISTORY:
        raise PlantError(f"{where}.coefficients must hold 1 to {WORD_DELAY_HISTORY} cycles")
    coefficients = np.array([_vector(row, f"{where}.coefficients[{k}]", len(bits)) for k, row in enumerate(rows)])
    if np.any(np.abs(coefficients) > WORD_DELAY_BOUND):
        raise PlantError(f"{where}.coefficients are seconds a pin and must stay under 1 ns")
    return {"bits": [int(bit) for bit in bits], "reference": reference, "coefficients": coefficients}


@dataclass
class Plant:
    corner: str
    vdd: float
    temp: float
    filter: dict
    pump: dict
    pulse: dict
    mismatch: dict
    vco: dict
    vhold: float
    window: tuple
    divider_delay: float
    noise: dict
    reference: dict = field(default_factory=lambda: dict(REFERENCE))
    word_delay: dict = None

    def __post_init__(self):
        self._splines = {}
        self._pieces = {}
        self._pump_table = None
        check_pump(self.pump)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise PlantError(f"cannot read plant file {path}: {error}") from error
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise PlantError(f"plant file {path} is not JSON: {error}") from error
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        corner = _section(data, "corner")
        if corner not in CORNERS:
            raise PlantError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")

        section = _section(data, "filter")
        filter_values = {key: _number(_section(section, key, "filter"), f"filter.{key}") for key in FILTER_KEYS}
        if min(filter_values.values()) <= 0:
            raise PlantError("filter values must be positive")

        section = _section(data, "pump")
        if isinstance(section, dict):
            _check_pump_keys(section)
        vctrl = _grid(_section(section, "vctrl", "pump"), "pump.vctrl")
        pump = {"vctrl": vctrl}
        for key in PUMP_KEYS:
            pump[key] = _vector(_section(section, key, "pump"), f"pump.{key}", vctrl.size)
        pump["charge_vctrl"] = _vector(_section(section, "charge_vctrl", "pump"), "pump.charge_vctrl")
        pump["charge_ratio"] = _vector(_section(section, "charge_ratio", "pump"), "pump.charge_ratio",
                                       pump["charge_vctrl"].size)

        section = _section(data, "pulse")
        pulse = {"reset": _number(_section(section, "reset", "pulse"), "pulse.reset"),
                 "skew": _number(_section(section, "skew", "pulse"), "pulse.skew")}
        if not 0 < pulse["reset"] < 5e-9:
            raise PlantError(f"reset pulse {pulse['reset']:g} s is outside 0 to 5 ns")

        section = _section(data, "mismatch")
        mismatch = {"benched": _number(_section(section, "benched", "mismatch"), "mismatch.benched"),
                    "worst_sample": _number(_section(section, "worst_sample", "mismatch"), "mismatch.worst_sample"),
                    "samples": _vector(_section(section, "samples", "mismatch"), "mismatch.samples")}

        section = _section(data, "vco")
        vco_grid = _grid(_section(section, "vctrl", "vco"), "vco.vctrl")
        bands = _section(section, "frequency", "vco")
        if not isinstance(bands, list) or len(bands) != 32:
            raise PlantError("vco.frequency must hold 32 bands")
        frequency = np.array([_vector(band, f"vco.frequency[{code}]", vco_grid.size, positive=True)
                              for code, band in enumerate(bands)])
        vco = {"vctrl": vco_grid, "frequency": frequency,
               "load": _vector(_section(section, "load", "vco"), "vco.load", vco_grid.size, positive=True)}

        window = _vector(_section(data, "window"), "window", 2)
        if window[0] >= window[1]:
            raise PlantError("window is not rising")

        section = _section(data, "noise")
        offset = _grid(_section(section, "offset", "noise"), "noise.offset")
        if offset[0] > 1e3 or offset[-1] < 1e8:
            raise PlantError("noise.offset must span 1 kHz to 100 MHz")
        noise = {"offset": offset}
        for key in NOISE_KEYS[1:]:
            noise[key] = _vector(_section(section, key, "noise"), f"noise.{key}", offset.size)
        for key in ("pump_a2", "bias_a2", "divider_s2"):
            if np.any(noise[key] < 0):
                raise PlantError(f"noise.{key} holds negative densities")
        if any(key in section for key in TAIL_NOISE_KEYS):
            noise["vco_tail_dbc"] = _vector(_section(section, "vco_tail_dbc", "noise"), "noise.vco_tail_dbc",
                                            offset.size)
            if np.any(noise["vco_tail_dbc"] > noise["vco_dbc"] + 1e-9):
                raise PlantError("noise.vco_tail_dbc exceeds noise.vco_dbc, of which it is a part")
            pushing = _section(section, "pushing", "noise")
            noise["pushing"] = {key: _number(_section(pushing, key, "noise.pushing"), f"noise.pushing.{key}")
                                for key in PUSHING_KEYS}
            if noise["pushing"]["tail_amps"] <= 0 or noise["pushing"]["hz_per_amp"] == 0:
                raise PlantError("noise.pushing needs a positive tail current and a pushing other than zero")

        reference = dict(REFERENCE)
        if "reference" in data:
            section = data["reference"]
            reference = {key: _number(_section(section, key, "reference"), f"reference.{key}") for key in REFERENCE}

        word_delay = None
        if "divider_word_delay" in data:
            word_delay = _word_delay(data["divider_word_delay"])

        return cls(
            corner=corner,
            vdd=_number(_section(data, "vdd"), "vdd"),
            temp=_number(_section(data, "temp"), "temp"),
            filter=filter_values, pump=pump, pulse=pulse, mismatch=mismatch, vco=vco,
            vhold=_number(_section(data, "vhold"), "vhold"),
            window=(float(window[0]), float(window[1])),
            divider_delay=_number(_section(data, "divider_delay"), "divider_delay"),
            noise=noise, reference=reference, word_delay=word_delay,
        )

    def to_dict(self):
        def plain(value):
            if isinstance(value, np.ndarray):
                return value.tolist()
            if isinstance(value, dict):
                return {key: plain(item) for key, item in value.items()}
            if isinstance(value, tuple):
                return list(value)
            return value

        data = {
            "corner": self.corner, "vdd": self.vdd, "temp": self.temp, "filter": plain(self.filter),
            "pump": plain(self.pump), "pulse": plain(self.pulse), "mismatch": plain(self.mismatch),
            "vco": plain(self.vco), "vhold": self.vhold, "window": list(self.window),
            "divider_delay": self.divider_delay, "noise": plain(self.noise), "reference": plain(self.reference),
        }
        if self.word_delay is not None:
            data["divider_word_delay"] = plain(self.word_delay)
        return data

    def copy(self):
        return Plant.from_dict(self.to_dict())

    # oscillator
    def _spline(self, band):
        if not 0 <= band < 32:
            raise PlantError(f"band {band} is outside 0 to 31")
        if band not in self._splines:
            self._splines[band] = CubicSpline(self.vco["vctrl"], self.vco["frequency"][band])
        return self._splines[band]

    def frequency(self, band, vctrl):
        """Tank frequency in Hz; straight lines at the end slopes beyond the benched grid."""
        spline = self._spline(band)
        grid = self.vco["vctrl"]
        volts = np.asarray(vctrl, dtype=float)
        inside = np.clip(volts, grid[0], grid[-1])
        value = spline(inside) + spline(inside, 1) * (volts - inside)
        return float(value) if value.ndim == 0 else value

    def tuning(self, band, vctrl):
        """Frequency (Hz) and slope (Hz/V) of a band at one control voltage, for the loop's inner step."""
        pieces = self._pieces.get(band)
        if pieces is None:
            spline = self._spline(band)
            pieces = self._pieces[band] = (spline.x.tolist(), spline.c.T.tolist())
        grid, coefficients = pieces
        volts = min(max(vctrl, grid[0]), grid[-1])
        k = min(max(bisect.bisect_right(grid, volts) - 1, 0), len(coefficients) - 1)
        a, b, c, d = coefficients[k]
        x = volts - grid[k]
        frequency = ((a * x + b) * x + c) * x + d
        slope = (3 * a * x + 2 * b) * x + c
        return frequency + slope * (vctrl - volts), slope

    def gain(self, band, vctrl):
        """Local tuning slope in Hz/V."""
        grid = self.vco["vctrl"]
        volts = np.clip(np.asarray(vctrl, dtype=float), grid[0], grid[-1])
        value = self._spline(band)(volts, 1)
        return float(value) if value.ndim == 0 else value

    def lock_vctrl(self, band, target):
        """Control voltage at which a band reaches the target, by Newton on the band curve."""
        volts = self.vhold
        for _ in range(50):
            step = (self.frequency(band, volts) - target) / self.gain(band, volts)
            volts -= step
            if abs(step) < 1e-12:
                return volts
        raise PlantError(f"band {band} does not reach {target / 1e6:.3f} MHz")

    def load_at(self, vctrl):
        return float(np.interp(vctrl, self.vco["vctrl"], self.vco["load"]))

    # pump
    def pump_currents(self, vctrl):
        if self._pump_table is None:
            self._pump_table = (self.pump["vctrl"].tolist(),
                                [self.pump[key].tolist() for key in ("up", "down", "leakage")])
        grid, table = self._pump_table
        if vctrl <= grid[0]:
            return tuple(row[0] for row in table)
        if vctrl >= grid[-1]:
            return tuple(row[-1] for row in table)
        k = bisect.bisect_right(grid, vctrl) - 1
        share = (vctrl - grid[k]) / (grid[k + 1] - grid[k])
        return tuple(row[k] + (row[k + 1] - row[k]) * share for row in table)

    def pump_current(self, vctrl):
        up, down, _ = self.pump_currents(vctrl)
        return 0.5 * (up + down)

    def benched_mismatch(self):
        up, down, _ = self.pump_currents(self.vhold)
        return (up - down) / (0.5 * (up + down))

    def with_mismatch(self, mismatch):
        """Copy whose up and down currents are scaled so that their mismatch at vhold is the given fraction."""
        plant = self.copy()
        change = mismatch - self.benched_mismatch()
        for key, factor in (("up", 1 + change / 2), ("down", 1 - change / 2)):
            plant.pump[key] = self.pump[key] * factor
            plant.pump[f"dc_{key}"] = self.pump[f"dc_{key}"] * factor
        return plant

    def scaled_pump(self, factor):
        plant = self.copy()
        for key in PUMP_KEYS:
            plant.pump[key] = self.pump[key] * factor
        return plant

    def with_load(self, extra):
        plant = self.copy()
        plant.vco["load"] = self.vco["load"] + extra
        return plant

    def shifted_bands(self, offset):
        plant = self.copy()
        plant.vco["frequency"] = self.vco["frequency"] + offset
        return plant

    # bank
    def band_near(self, target, vctrl=None):
        """Band whose frequency at vctrl (vhold by default) is nearest the target."""
        volts = self.vhold if vctrl is None else vctrl
        centres = np.array([self.frequency(band, volts) for band in range(32)])
        return int(np.argmin(np.abs(centres - target)))

    def band_step(self, band, vctrl=None):
        """Largest frequency step to a neighbouring band at vctrl (vhold by default)."""
        volts = self.vhold if vctrl is None else vctrl
        here = self.frequency(band, volts)
        return max(abs(self.frequency(other, volts) - here) for other in (band - 1, band + 1) if 0 <= other < 32)


class LockBand(Plant):
    """A plant with one band's curve, for the loop's response at that band.

    centres holds frequencies at vhold of that band and of any neighbour measured with it, which
    is all that the band search's reach needs (band_near and band_step); the other bands have no
    curve, and asking for one fails.
    """

    def __init__(self, *args, lock_band, centres=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.lock_band = int(lock_band)
        self.centres = {int(band): float(hertz) for band, hertz in (centres or {}).items()}

    def _spline(self, band):
        if band != self.lock_band:
            raise PlantError(f"the plant holds band {self.lock_band} alone, not band {band}")
        return super()._spline(band)

    def _centres(self, vctrl):
        if vctrl is not None and vctrl != self.vhold:
            raise PlantError("the plant holds its neighbours' frequencies at vhold alone")
        if self.lock_band not in self.centres:
            raise PlantError(f"the plant has no frequency at vhold for band {self.lock_band}")
        return self.centres

    def band_near(self, target, vctrl=None):
        centres = self._centres(vctrl)
        return min(centres, key=lambda band: abs(centres[band] - target))

    def band_step(self, band, vctrl=None):
        centres = self._centres(vctrl)
        steps = [abs(centres[other] - centres[band]) for other in (band - 1, band + 1) if other in centres]
        if band not in centres or not steps:
            raise PlantError(f"the plant has no neighbour of band {band} at vhold")
        return max(steps)
