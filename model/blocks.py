"""Block figures that the phase-domain model is fitted to, as measured by the block benches at one corner."""
import dataclasses
import json
import math
import pathlib


class BlocksError(ValueError):
    pass


@dataclasses.dataclass
class Band:
    code: int
    vctrl_v: list          # rising, over at least the control window
    freq_hz: list          # ring output frequency (clk0) at each vctrl


@dataclasses.dataclass
class Pump:
    fref_hz: float         # reference at which the switched-capacitor unit was measured
    vctrl_v: list
    up_a: list             # one list a pump_en bit (weights 1, 2 and 4), current into vctrl with UP held
    down_a: list           # one list a pump_en bit, current out of vctrl with DN held, positive
    unit_ratio_75: float   # unit current at 75 MHz over that at fref_hz, settled
    charge_error_s: list = dataclasses.field(default_factory=list)   # phase errors (fb minus ref_d) of the pump events
    charge_ratio: list = dataclasses.field(default_factory=list)     # their net charge over the DC current times the error
    echo: float = 0.0      # share of an event's charge that the next event returns with the opposite sign
    lock_error_s: float = 0.0       # phase error at which the loop's net charge a cycle is zero
    lock_slope_ratio: float = 0.0   # charge per unit of phase error about that point over the DC current; 0 if unmeasured
    # The same at a band's own lock point for one code, at fref_hz: {"band", "code", "vctrl_v", "lock_error_s",
    # "lock_slope_ratio"} each. The lock point moves with vctrl and the code, and the slope with it.
    band_locks: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Settling:
    fref_hz: float
    time_s: list           # from bias_en
    fraction: list         # pump unit current over its settled value


@dataclasses.dataclass
class Filter:
    prop_v_per_c: float    # held vctrl step for a charge packet, during the hold
    int_v_per_c: float     # lasting vint step for the same packet, after the plate exchange
    hold_s: float          # pump event (ref_d) to the end of the proportional step
    cint_f: float
    cp_f: float            # Cp1 + Cp2
    cvctrl_f: float        # what else vctrl carries (pump switches, ring input, wires)
    vmid_v: float          # where hold parks vctrl and vint
    residual: float = 0.0  # share of the held step above the lasting one that stays on vctrl through phi2
    phi2_s: float = 0.0    # phi2 width, from the end of the hold
    hold_duty: float = 0.5 # reference duty at which the hold was measured
    level_v: float = 0.0   # vctrl less vint between pump events, from the end of phi2


@dataclasses.dataclass
class Timing:
    ref_d_s: float         # ref rising to ref_d rising
    reset_s: float         # PFD reset delay: width of the overlapping UP and DN pulses at zero error
    lock_window_s: list    # [early, late] phase error (fb minus ref_d) where lock_ok still reads high, at pump.fref_hz
    offset_charge_c: float # net charge onto vctrl a cycle at zero phase error (switch injection, mismatch)


@dataclasses.dataclass
class Divider:
    max_ring_hz: float     # fastest ring (code 15, vctrl at vdd) that the divider was driven with
    count_ok: bool         # every fb period was exactly 8 ring periods at that speed


@dataclasses.dataclass
class Blocks:
    corner: str
    vdd: float
    temp: float
    n_div: int
    window_v: list         # [low, high] control window from the pump's compliance
    bands: list            # 16 Band, code 0 to 15
    pump: Pump
    settling: list         # Settling at each reference measured (75 and 100 MHz)
    filter: Filter
    timing: Timing
    divider: Divider
    noise: dict = dataclasses.field(default_factory=dict)   # spectra by source, see model.noise
    source: str = ""       # the run that measured these figures

    def band(self, code):
        for band in self.bands:
            if band.code == code:
                return band
        raise BlocksError(f"band {code} was not measured")

    def pump_current(self, code, vctrl, fref_hz, up=True):
        """Pump current of a 3-bit code at one vctrl, scaled to a reference by the measured unit ratio."""
        table = self.pump.up_a if up else self.pump.down_a
        current = sum(_interp(vctrl, self.pump.vctrl_v, table[bit]) for bit in range(3) if code >> bit & 1)
        return current * self.unit_scale(fref_hz)

    def unit_scale(self, fref_hz):
        """Pump unit at fref_hz over the unit at which the pump was measured."""
        if math.isclose(fref_hz, self.pump.fref_hz, rel_tol=1e-3):
            return 1.0
        if math.isclose(fref_hz, 75e6, rel_tol=0.03):
            return self.pump.unit_ratio_75 * fref_hz / 75e6
        raise BlocksError(f"no pump unit measured near {fref_hz / 1e6:.1f} MHz")

    def effective_error(self, error_s):
        """Phase error at which the DC currents would give the measured charge of a pump event with this error.

        The charge is linear between the measured errors, through zero, and beyond the last one on each side it
        follows that side's last segment. Without measured events the DC currents stand."""
        points = zip(self.pump.charge_error_s, self.pump.charge_ratio)
        side = sorted((abs(error), abs(error) * ratio) for error, ratio in points if (error > 0) == (error_s > 0))
        if not side:
            return float(error_s)
        errors, charges = [0.0] + [error for error, _ in side], [0.0] + [charge for _, charge in side]
        size = abs(error_s)
        if size <= errors[-1]:
            charge = _interp(size, errors, charges)
        else:
            slope = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
            charge = charges[-1] + slope * (size - errors[-1])
        return math.copysign(charge, error_s)

    def pump_slope(self, band=None, code=None, fref_hz=None):
        """Charge per unit of small phase error over the DC current: the slope about the band's own lock point for
        the code where that was measured (at the pump's reference), else about the corner's one lock point, else
        the chord between the measured events nearest zero on either side, which a misplaced zero of the charge
        does not move."""
        if fref_hz is not None and math.isclose(fref_hz, self.pump.fref_hz, rel_tol=1e-3):
            for item in self.pump.band_locks:
                if item["band"] == band and item["code"] == code:
                    return item["lock_slope_ratio"]
        if self.pump.lock_slope_ratio > 0:
            return self.pump.lock_slope_ratio
        if not self.pump.charge_error_s:
            return 1.0
        events = list(zip(self.pump.charge_error_s, self.pump.charge_ratio))
        late = min((event for event in events if event[0] > 0), key=lambda event: event[0])
        early = max((event for event in events if event[0] < 0), key=lambda event: event[0])
        return (late[0] * late[1] - early[0] * early[1]) / (late[0] - early[0])

    def settling_at(self, fref_hz):
        best = min(self.settling, key=lambda item: abs(item.fref_hz - fref_hz))
        if abs(best.fref_hz - fref_hz) > 0.03 * fref_hz:
            raise BlocksError(f"no pump settling measured near {fref_hz / 1e6:.1f} MHz")
        return best


BAND_LOCK_KEYS = {"band", "code", "vctrl_v", "lock_error_s", "lock_slope_ratio"}


def _interp(x, xs, ys):
    if not xs[0] <= x <= xs[-1]:
        x = min(max(x, xs[0]), xs[-1])
    for index in range(1, len(xs)):
        if x <= xs[index]:
            span = xs[index] - xs[index - 1]
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - xs[index - 1]) / span
    return ys[-1]


def _finite(name, values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlocksError(f"{name}: {value!r} is not a finite number")


def _rising(name, values):
    _finite(name, values)
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise BlocksError(f"{name}: needs two or more rising values")


def _build(kind, data, name):
    if not isinstance(data, dict):
        raise BlocksError(f"{name}: expected a table")
    fields = {field.name for field in dataclasses.fields(kind)}
    required = {field.name for field in dataclasses.fields(kind)
                if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
    missing = required - data.keys()
    if missing:
        raise BlocksError(f"{name}: missing {', '.join(sorted(missing))}")
    unknown = data.keys() - fields
    if unknown:
        raise BlocksError(f"{name}: unknown {', '.join(sorted(unknown))}")
    return kind(**data)


def from_dict(data):
    """Blocks from a parsed file; every field is checked, so a garbled or partial file fails here."""
    blocks = _build(Blocks, data, "blocks")
    blocks.bands = [_build(Band, item, f"bands[{index}]") for index, item in enumerate(blocks.bands)]
    blocks.pump = _build(Pump, blocks.pump, "pump")
    blocks.settling = [_build(Settling, item, f"settling[{index}]") for index, item in enumerate(blocks.settling)]
    blocks.filter = _build(Filter, blocks.filter, "filter")
    blocks.timing = _build(Timing, blocks.timing, "timing")
    blocks.divider = _build(Divider, blocks.divider, "divider")

    if [band.code for band in blocks.bands] != list(range(16)):
        raise BlocksError("bands: expected codes 0 to 15 in order")
    for band in blocks.bands:
        _rising(f"bands[{band.code}].vctrl_v", band.vctrl_v)
        _finite(f"bands[{band.code}].freq_hz", band.freq_hz)
        if len(band.freq_hz) != len(band.vctrl_v) or min(band.freq_hz) <= 0:
            raise BlocksError(f"bands[{band.code}]: frequencies must be positive, one a vctrl")
    _rising("window_v", blocks.window_v)
    if len(blocks.window_v) != 2:
        raise BlocksError("window_v: expected [low, high]")
    _rising("pump.vctrl_v", blocks.pump.vctrl_v)
    for name in ("up_a", "down_a"):
        table = getattr(blocks.pump, name)
        if len(table) != 3 or any(len(row) != len(blocks.pump.vctrl_v) for row in table):
            raise BlocksError(f"pump.{name}: expected three rows, one value a vctrl")
        for row in table:
            _finite(f"pump.{name}", row)
    _finite("pump", [blocks.pump.fref_hz, blocks.pump.unit_ratio_75, blocks.pump.echo, blocks.pump.lock_error_s,
                     blocks.pump.lock_slope_ratio])
    if blocks.pump.lock_slope_ratio < 0:
        raise BlocksError("pump.lock_slope_ratio: 0 where unmeasured, else positive")
    keys = set()
    for item in blocks.pump.band_locks:
        if not isinstance(item, dict) or set(item) != BAND_LOCK_KEYS:
            raise BlocksError(f"pump.band_locks: each entry holds {', '.join(sorted(BAND_LOCK_KEYS))}")
        _finite("pump.band_locks", list(item.values()))
        if (item["band"], item["code"]) in keys or item["lock_slope_ratio"] <= 0:
            raise BlocksError("pump.band_locks: one positive slope a band and code")
        keys.add((item["band"], item["code"]))
    if not 0 <= blocks.pump.echo < 1:
        raise BlocksError("pump.echo: from 0 to below 1")
    _finite("pump.charge_error_s", blocks.pump.charge_error_s)
    _finite("pump.charge_ratio", blocks.pump.charge_ratio)
    errors = blocks.pump.charge_error_s
    if len(blocks.pump.charge_ratio) != len(errors) or 0 in errors or len(set(errors)) != len(errors) \
            or errors and not (min(errors) < 0 < max(errors)) or any(ratio <= 0 for ratio in blocks.pump.charge_ratio):
        raise BlocksError("pump.charge_error_s: distinct non-zero errors of both signs, one positive ratio each")
    for item in blocks.settling:
        _rising("settling.time_s", item.time_s)
        _finite("settling.fraction", item.fraction + [item.fref_hz])
        if len(item.fraction) != len(item.time_s):
            raise BlocksError("settling: one fraction a time")
    _finite("filter", [getattr(blocks.filter, field.name) for field in dataclasses.fields(Filter)])
    _finite("timing", [blocks.timing.ref_d_s, blocks.timing.reset_s, blocks.timing.offset_charge_c]
            + list(blocks.timing.lock_window_s))
    if len(blocks.timing.lock_window_s) != 2 or blocks.timing.lock_window_s[0] >= blocks.timing.lock_window_s[1]:
        raise BlocksError("timing.lock_window_s: expected [early, late] with early below late")
    if blocks.filter.hold_s <= 0 or blocks.filter.prop_v_per_c <= 0 or blocks.filter.int_v_per_c <= 0:
        raise BlocksError("filter: hold and steps must be positive")
    if not 0 <= blocks.filter.residual < 1 or blocks.filter.phi2_s < 0 or not 0 < blocks.filter.hold_duty < 1:
        raise BlocksError("filter: residual from 0 to below 1, phi2 width of at least 0, hold duty between 0 and 1")
    _finite("vdd, temp, n_div", [blocks.vdd, blocks.temp, blocks.n_div])
    return blocks


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlocksError(f"no block figures at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlocksError(f"{path}: {error}") from error
    return from_dict(data)


def save(blocks, path):
    pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(blocks), indent=1) + "\n")
