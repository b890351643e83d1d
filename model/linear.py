import dataclasses
import math

import numpy as np
from scipy import optimize

from model.blocks import BlocksError


class LinearError(ValueError):
    pass


GRID_POINTS = 800
LOWEST_FRACTION = 1e-5     # grid start as a share of the reference


@dataclasses.dataclass
class SampledLoop:
    """Charge pump loop sampled at the reference edges, with the filter's held proportional step.

    A charge packet Q at a pump event raises vctrl by Q x prop_v_per_c for hold_s. Through phi2, which lasts
    phi2_s, the share residual of the held step above the lasting one stays, and after phi2 vctrl sits
    Q x int_v_per_c above where it started. delay_s shifts that response after the pump event. icp_a is the
    pump's charge per unit of phase error near lock, per second of error. Each event also returns the share
    echo of the last event's charge, with the opposite sign, so the charge sequence is the pump's own one
    through 1 / (1 + echo z^-1)."""
    icp_a: float
    kvco_hz_per_v: float
    prop_v_per_c: float
    int_v_per_c: float
    hold_s: float
    period_s: float
    n_div: int
    delay_s: float = 0.0
    residual: float = 0.0
    phi2_s: float = 0.0
    echo: float = 0.0

    def __post_init__(self):
        values = [self.icp_a, self.kvco_hz_per_v, self.prop_v_per_c, self.int_v_per_c, self.hold_s,
                  self.period_s, self.n_div, self.delay_s, self.residual, self.phi2_s, self.echo]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise LinearError(f"loop values must be finite numbers: {values}")
        if min(self.icp_a, self.kvco_hz_per_v, self.prop_v_per_c, self.int_v_per_c, self.hold_s,
               self.period_s, self.n_div) <= 0 or self.delay_s < 0:
            raise LinearError("pump current, gain, filter steps, hold, period and divider must be positive")
        if not 0 <= self.residual < 1 or self.phi2_s < 0:
            raise LinearError("the residual must be from 0 to below 1 and phi2 at least 0 long")
        if not 0 <= self.echo < 1:
            raise LinearError("the echo must be from 0 to below 1")
        if self.prop_v_per_c <= self.int_v_per_c:
            raise LinearError("the held step must exceed the lasting step, or the loop has no zero")

    @property
    def phi2_v_per_c(self):
        return self.int_v_per_c + self.residual * (self.prop_v_per_c - self.int_v_per_c)

    @property
    def r_eq_ohm(self):
        return (self.prop_v_per_c - self.int_v_per_c) * (self.hold_s + self.residual * self.phi2_s)

    @property
    def zero_hz(self):
        return self.int_v_per_c / (2 * math.pi * self.r_eq_ohm)

    @property
    def _scale(self):
        # output phase per radian of reference phase error, per volt-second on vctrl
        return self.icp_a * self.period_s * self.kvco_hz_per_v

    # SAMPLED LOOP GAIN
    def open_loop(self, freq_hz):
        """Loop gain L(z) at z = exp(j 2 pi f T), from the fb phase after each period."""
        w = np.exp(-2j * np.pi * np.asarray(freq_hz, dtype=float) * self.period_s)
        samples, first_tail, a, b = self._samples()
        finite = sum(value * w ** (index + 1) for index, value in enumerate(samples))
        tail = w ** first_tail * (a / (1 - w) + b * (first_tail / (1 - w) + w / (1 - w) ** 2))
        return (finite + tail) / (1 + self.echo * w)

    def _samples(self):
        """fb phase per radian of error at the edges after a pump event: a few samples, then a ramp a + b n."""
        end = self.delay_s + self.hold_s + self.phi2_s
        first_tail = max(2, math.ceil(end / self.period_s) + 1)
        factor = self._scale / self.n_div
        samples = [factor * self._area(index * self.period_s) for index in range(1, first_tail)]
        a = factor * (self.prop_v_per_c * self.hold_s + self.phi2_v_per_c * self.phi2_s - self.int_v_per_c * end)
        b = factor * self.int_v_per_c * self.period_s
        return samples, first_tail, a, b

    def _area(self, t):
        since = t - self.delay_s
        held = min(max(since, 0.0), self.hold_s)
        phi2 = min(max(since - self.hold_s, 0.0), self.phi2_s)
        after = max(since - self.hold_s - self.phi2_s, 0.0)
        return self.prop_v_per_c * held + self.phi2_v_per_c * phi2 + self.int_v_per_c * after

    def stable(self):
        """Every closed-loop pole inside the unit circle: roots in w = 1/z of (1 - w)^2 + P(w) outside it."""
        samples, first_tail, a, b = self._samples()
        one_less = np.polynomial.Polynomial([1.0, -1.0])
        w = np.polynomial.Polynomial([0.0, 1.0])
        finite = sum((value * w ** (index + 1) for index, value in enumerate(samples)), np.polynomial.Polynomial([0.0]))
        numerator = one_less ** 2 * finite + w ** first_tail * (a * one_less + b * (first_tail * one_less + w))
        echo = np.polynomial.Polynomial([1.0, self.echo])
        roots = (one_less ** 2 * echo + numerator).roots()
        return bool(np.all(np.abs(roots) > 1 + 1e-12))

    # CLOSED LOOP
    def output_response(self, freq_hz):
        """Output phase per radian of sampled error, as a continuous spectrum (the held pulse's own shape)."""
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        start = np.exp(-s * self.delay_s)
        phi2 = np.exp(-s * (self.delay_s + self.hold_s))
        end = np.exp(-s * (self.delay_s + self.hold_s + self.phi2_s))
        shape = self.prop_v_per_c * (start - phi2) + self.phi2_v_per_c * (phi2 - end) + self.int_v_per_c * end
        return self._scale * shape / (s ** 2 * (1 + self.echo * np.exp(-s * self.period_s)))

    def closed_loop(self, freq_hz):
        """Output phase over reference phase, N at low frequency."""
        return self.output_response(freq_hz) / (self.period_s * (1 + self.open_loop(freq_hz)))

    # FIGURES
    def figures(self):
        if not self.stable():
            raise LinearError("the sampled loop is unstable at these values")
        nyquist = 0.5 / self.period_s
        grid = np.geomspace(LOWEST_FRACTION / self.period_s, nyquist, GRID_POINTS)
        crossover, margin = self._crossover(grid)
        bandwidth, peaking = self._bandwidth(grid)
        return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "peaking_db": peaking,
                "crossover_hz": crossover, "r_eq_ohm": self.r_eq_ohm, "zero_hz": self.zero_hz}

    def _crossover(self, grid):
        gain = self.open_loop(grid)
        magnitude = np.abs(gain)
        below = np.nonzero(magnitude < 1)[0]
        if magnitude[0] <= 1 or below.size == 0:
            raise LinearError("the loop gain has no unity crossing below half the reference")
        index = below[0]
        crossover = optimize.brentq(lambda f: math.log(abs(self.open_loop(f))), grid[index - 1], grid[index],
                                    xtol=1e-9 * grid[index])
        phase = np.unwrap(np.angle(gain[:index + 1]))
        phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
        nearest = phase[-1]
        exact = float(np.angle(self.open_loop(crossover)))
        exact += 2 * math.pi * round((nearest - exact) / (2 * math.pi))
        return crossover, 180.0 + math.degrees(exact)

    def _bandwidth(self, grid):
        relative = np.abs(self.closed_loop(grid)) / self.n_div
        peak = int(np.argmax(relative))
        after = np.nonzero(relative[peak:] < 1 / math.sqrt(2))[0]
        if after.size == 0:
            raise LinearError("the closed loop does not fall by 3 dB below half the reference")
        index = peak + after[0]
        edge = optimize.brentq(lambda f: abs(self.closed_loop(f)) / self.n_div - 1 / math.sqrt(2),
                               grid[index - 1], grid[index], xtol=1e-9 * grid[index])
        return edge, 20 * math.log10(relative[peak])


# OPERATING POINT
DUTY = 0.5                 # reference high time over its period


def hold_at(blocks, fref_hz, duty=DUTY):
    """The hold ends at phi2, which the reference's falling edge launches, so it follows the high time."""
    loop_filter = blocks.filter
    hold = loop_filter.hold_s + duty / fref_hz - loop_filter.hold_duty / blocks.pump.fref_hz
    if not 0 < hold < 1 / fref_hz:
        raise LinearError(f"hold of {hold * 1e9:.2f} ns does not fit a {1e9 / fref_hz:.2f} ns period")
    return hold


def lock_vctrl(blocks, band, fref_hz):
    """Where the band's measured curve gives N x fref, on its first rising segment that reaches it."""
    curve = blocks.band(band)
    volts, freqs = np.asarray(curve.vctrl_v, float), np.asarray(curve.freq_hz, float)
    target = blocks.n_div * fref_hz
    for index in range(len(volts) - 1):
        low, high = freqs[index], freqs[index + 1]
        if high > low and low <= target <= high:
            return float(volts[index] + (target - low) * (volts[index + 1] - volts[index]) / (high - low))
    raise LinearError(f"band {band} does not reach {target / 1e6:.1f} MHz on its measured curve "
                      f"({freqs.min() / 1e6:.1f} to {freqs.max() / 1e6:.1f} MHz)")


def local_kvco(blocks, band, vctrl):
    """Slope of the measured curve at vctrl, from second-order differences at its own points."""
    curve = blocks.band(band)
    volts, freqs = np.asarray(curve.vctrl_v, float), np.asarray(curve.freq_hz, float)
    slope = float(np.interp(vctrl, volts, np.gradient(freqs, volts)))
    if slope <= 0:
        raise LinearError(f"band {band} does not rise at {vctrl:.3f} V")
    return slope


def _check_codes(band, pump_code, fref_hz, duty=DUTY):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 15:
        raise LinearError(f"band must be an integer 0 to 15, not {band!r}")
    if isinstance(pump_code, bool) or not isinstance(pump_code, int) or not 1 <= pump_code <= 7:
        raise LinearError(f"pump code must be an integer 1 to 7, not {pump_code!r}")
    if not isinstance(fref_hz, (int, float)) or not math.isfinite(fref_hz) or fref_hz <= 0:
        raise LinearError(f"reference must be a positive frequency, not {fref_hz!r}")
    if not isinstance(duty, (int, float)) or not 0 < duty < 1:
        raise LinearError(f"reference duty must lie between 0 and 1, not {duty!r}")


def loop_at(blocks, band, pump_code, fref_hz=100e6, vctrl_v=None, duty=DUTY):
    """The sampled loop at one operating point, and the vctrl it sits at. The pump's DC currents are scaled by
    the measured charge per unit of small phase error, at the band's own lock point where that was measured."""
    _check_codes(band, pump_code, fref_hz, duty)
    vctrl = lock_vctrl(blocks, band, fref_hz) if vctrl_v is None else float(vctrl_v)
    try:
        up = blocks.pump_current(pump_code, vctrl, fref_hz, up=True)
        down = blocks.pump_current(pump_code, vctrl, fref_hz, up=False)
    except BlocksError as error:
        raise LinearError(str(error)) from error
    loop_filter = blocks.filter
    slope = blocks.pump_slope(band, pump_code, fref_hz)
    loop = SampledLoop(icp_a=0.5 * (up + down) * slope, kvco_hz_per_v=local_kvco(blocks, band, vctrl),
                       prop_v_per_c=loop_filter.prop_v_per_c, int_v_per_c=loop_filter.int_v_per_c,
                       hold_s=hold_at(blocks, fref_hz, duty), period_s=1 / fref_hz, n_div=blocks.n_div,
                       residual=loop_filter.residual, phi2_s=loop_filter.phi2_s, echo=blocks.pump.echo)
    return loop, vctrl


def figures(blocks, band, pump_code, fref_hz=100e6, vctrl_v=None, duty=DUTY):
    """Bandwidth, phase margin and the loop's parts at the band's lock point (or at vctrl_v when given)."""
    loop, vctrl = loop_at(blocks, band, pump_code, fref_hz, vctrl_v, duty)
    result = loop.figures()
    result.update(kvco_hz_per_v=loop.kvco_hz_per_v, icp_a=loop.icp_a, vctrl_v=vctrl, hold_s=loop.hold_s)
    return result


# CONTINUOUS-TIME ESTIMATE
def textbook(icp_a, kvco_hz_per_v, r_ohm, c_f, n_div):
    """Type-II loop with R + 1/sC and no sampling, in closed form."""
    omega_n = math.sqrt(icp_a * kvco_hz_per_v / (n_div * c_f))
    zeta = 0.5 * r_ohm * c_f * omega_n
    a = 1 + 2 * zeta ** 2
    bandwidth = omega_n * math.sqrt(a + math.sqrt(a * a + 1))
    crossover = omega_n * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(2 * zeta * crossover / omega_n))
    return {"bandwidth_hz": bandwidth / (2 * math.pi), "phase_margin_deg": margin,
            "crossover_hz": crossover / (2 * math.pi), "natural_hz": omega_n / (2 * math.pi), "damping": zeta,
            "r_eq_ohm": r_ohm, "zero_hz": 1 / (2 * math.pi * r_ohm * c_f)}


def continuous_figures(blocks, band, pump_code, fref_hz=100e6, vctrl_v=None, duty=DUTY):
    """The textbook loop from the capacitor values, R_eq = hold / (Cp1 + Cp2), for comparison only."""
    loop, vctrl = loop_at(blocks, band, pump_code, fref_hz, vctrl_v, duty)
    result = textbook(loop.icp_a, loop.kvco_hz_per_v, loop.hold_s / blocks.filter.cp_f, blocks.filter.cint_f,
                      blocks.n_div)
    result.update(kvco_hz_per_v=loop.kvco_hz_per_v, icp_a=loop.icp_a, vctrl_v=vctrl)
    return result
