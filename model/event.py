import dataclasses
import math
import random

from model.blocks import BlocksError, _interp


@dataclasses.dataclass
class Cycle:
    div16_edges: list      # (time from the period's start, level) of each div16 transition
    lock_ok: bool
    error_s: float | None  # fb minus ref_d, unwrapped
    vctrl_v: float         # time average over the period
    fvco_hz: float         # ring cycles over the period length
    vint_v: float          # at the end of the period
    charge_c: float        # net charge onto vctrl in the period
    up_s: float            # UP time in the period
    down_s: float          # DN time in the period
    fb_edges: list         # fb rising edges, from the period's start


CONTROLS = ("bias_en", "band", "pump_code", "hold", "loop_en", "div_rstb")


class Loop:
    def __init__(self, blocks, fref_hz, *, ring_dead=False, ring_ratio=None, band_scale=1.0,
                 extra_offset_c=0.0, pump_mismatch=0.0, vctrl_v=None, vint_v=None, error_s=None,
                 substep_s=0.5e-9, duty=0.5, div16_phase=0.0, ring_phase=0.0):
        self.blocks = blocks
        self.fref_hz = fref_hz
        self.duty = duty
        self.div16_phase = div16_phase
        self.ring_dead = ring_dead
        self.ring_ratio = ring_ratio
        self.band_scale = band_scale
        self.offset_c = blocks.timing.offset_charge_c + extra_offset_c
        self.pump_mismatch = pump_mismatch
        self.echo = blocks.pump.echo
        self.substep_s = substep_s
        if band_scale <= 0 or substep_s <= 0:
            raise BlocksError("band_scale and substep_s must be positive")
        if not 0 < duty < 1 or not 0 <= div16_phase < 1 or not 0 <= ring_phase < 1:
            raise BlocksError("duty must lie between 0 and 1, div16_phase and ring_phase from 0 to below 1")

        # Fail now rather than mid-run when the reference has no measured pump unit or settling.
        self.unit_scale = blocks.unit_scale(fref_hz)
        self.settling = blocks.settling_at(fref_hz)

        loop_filter = blocks.filter
        self.prop = loop_filter.prop_v_per_c
        self.integral = loop_filter.int_v_per_c
        self.residual = loop_filter.residual
        self.phi2_s = loop_filter.phi2_s
        self.level = loop_filter.level_v
        self.vmid = loop_filter.vmid_v

        # STATE
        self.time = 0.0
        self.phase = ring_phase        # ring cycles
        self.vint = 0.0
        self.prop_v = 0.0              # vctrl minus vint: the held step, or the level between events
        self.bias_since = None
        self.hold = False
        self.divider_on = False
        self.released = False          # the divider has been released once
        self.divider_base = 0.0        # ring phase of edge 0 after the divider's release
        self.fb_count = 0
        self.div16 = 0
        self.fb_times = {}
        self.ref_times = {}
        self.pfd_on = False
        self.ref_count = 0
        self.pairing = 0               # fb index minus ref_d index at the first comparison
        self.paired = False
        self.up = self.down = False
        self.up_since = self.down_since = 0.0
        self.up_ref = 0
        self.down_fb = 0
        self.reset_at = None
        self.first_edge_s = None       # pending first fb edge of a start state
        self.event_charge = 0.0        # pump charge since the last reset
        self.last_event = 0.0          # charge of the last event, less the offset

        # START STATE
        if vctrl_v is not None or vint_v is not None or error_s is not None:
            self._start_running(vctrl_v, vint_v, 0.0 if error_s is None else error_s)

    # RING AND PUMP
    def ring_hz(self, band, vctrl):
        if self.ring_dead or self.bias_since is None:
            return 0.0
        if self.ring_ratio is not None:
            return self.ring_ratio * self.blocks.n_div * self.fref_hz
        curve = self.blocks.band(band)
        return self.band_scale * _interp(vctrl, curve.vctrl_v, curve.freq_hz)

    def settled_fraction(self, time):
        if self.bias_since is None:
            return 0.0
        if self.bias_since == -math.inf:
            return 1.0
        return _interp(time - self.bias_since, self.settling.time_s, self.settling.fraction)

    def exclusive_charge(self, amps, since, start, end):
        """Charge of UP or DN alone from start to end, the pulse's first edge at since. The current at a time
        tau after that edge is the DC current times the slope of the measured charge against phase error, so
        a whole pulse of width e gives the DC current times blocks.effective_error(e)."""
        sign = 1.0 if amps >= 0 else -1.0
        effective = self.blocks.effective_error
        return abs(amps) * (effective(sign * (end - since)) - effective(sign * (start - since)))

    def pump_amps(self, code, vctrl, time):
        scale = self.unit_scale * self.settled_fraction(time)
        up = self.blocks.pump_current(code, vctrl, self.blocks.pump.fref_hz, up=True)
        down = self.blocks.pump_current(code, vctrl, self.blocks.pump.fref_hz, up=False)
        return (up * scale * (1 + self.pump_mismatch / 2), down * scale * (1 - self.pump_mismatch / 2))

    @property
    def vctrl(self):
        return min(max(self.vint + self.prop_v, 0.0), self.blocks.vdd)

    def _start_running(self, vctrl_v, vint_v, error_s):
        vint = self.vmid if vint_v is None else vint_v
        self.vint = vint
        self.prop_v = (vint if vctrl_v is None else vctrl_v) - vint
        self.bias_since = -math.inf
        self.divider_on = True
        self.pfd_on = True

        # First fb edge at ref_d + error_s, at the ring speed that the first period's band gives.
        self.first_edge_s = self.blocks.timing.ref_d_s + error_s

    def _place_first_edge(self, band):
        frequency = self.ring_hz(band, self.vctrl)
        if frequency <= 0:
            raise BlocksError("a start state needs a running ring")
        self.divider_base = self.phase + frequency * self.first_edge_s - 1
        if self.first_edge_s <= 0:
            self.fb_count = 1
            self.fb_times[1] = self.time + self.first_edge_s
            self.div16 = 1
            if self.pfd_on:
                self.down = True
                self.down_since = self.time + self.first_edge_s
                self.down_fb = 1
        self.first_edge_s = None

    # ONE REFERENCE PERIOD
    def step(self, controls, period_s):
        missing = [name for name in CONTROLS if name not in controls]
        if missing:
            raise BlocksError(f"controls: missing {', '.join(missing)}")
        if period_s <= 0:
            raise BlocksError("period_s must be positive")
        band = int(controls["band"])
        code = int(controls["pump_code"])
        if not 0 <= band <= 15 or not 0 <= code <= 7:
            raise BlocksError(f"band {band} or pump code {code} out of range")

        start = self.time
        end = start + period_s
        edges = []
        fb_edges = []
        comparisons = []
        charge = up_time = down_time = 0.0
        vctrl_area = 0.0
        phase_start = self.phase

        # CONTROLS AT THE REFERENCE EDGE
        if controls["bias_en"] and self.bias_since is None:
            self.bias_since = start
        elif not controls["bias_en"]:
            self.bias_since = None

        self.hold = bool(controls["hold"]) and self.bias_since is not None
        if self.hold:
            self.vint, self.prop_v = self.vmid, 0.0
            self.event_charge = self.last_event = 0.0

        if not controls["div_rstb"]:
            if self.div16:
                edges.append((0.0, 0))
            self.divider_on = False
            self.div16 = 0
            self.fb_count = 0
            self.fb_times.clear()
        elif not self.divider_on:
            # The first release starts div16 late by div16_phase of its period, which stands for the phase
            # that the ring's start and the bias wait leave and that the model does not follow.
            self.divider_on = True
            self.divider_base = math.floor(self.phase)
            if not self.released:
                self.divider_base += 2 * self.blocks.n_div * self.div16_phase
            self.released = True
            self.fb_count = 0
            self.fb_times.clear()

        if not controls["loop_en"] or not self.divider_on:
            self.pfd_on = False
            self.up = self.down = False
            self.reset_at = None
        elif not self.pfd_on:
            self.pfd_on = True
            self.ref_count = 0
            self.pairing = 0
            self.paired = False

        if self.first_edge_s is not None:
            self._place_first_edge(band)

        # The held step ends at phi2, which follows the reference's falling edge, so the hold measured
        # at the pump's reference moves with the high time. The residual share stays until phi2 ends,
        # and vctrl then sits at the measured level from vint.
        timing = self.blocks.timing
        loop_filter = self.blocks.filter
        ref_d_at = start + timing.ref_d_s if self.pfd_on else None
        phi2_at = (start + timing.ref_d_s + loop_filter.hold_s + self.duty * period_s
                   - loop_filter.hold_duty / self.blocks.pump.fref_hz)
        phi2_end_at = min(phi2_at + self.phi2_s, end) if self.residual and self.phi2_s else None
        now = start

        # EVENTS WITHIN THE PERIOD
        while True:
            vctrl = self.vctrl
            frequency = self.ring_hz(band, vctrl)
            candidates = [end]
            next_fb = None
            if self.divider_on and frequency > 0:
                target = self.divider_base + self.blocks.n_div * self.fb_count + 1
                next_fb = now + max(target - self.phase, 0.0) / frequency
                candidates.append(next_fb)
            for moment in (ref_d_at, self.reset_at, phi2_at, phi2_end_at):
                if moment is not None:
                    candidates.append(moment)
            if self.up or self.down:
                candidates.append(now + self.substep_s)
            moment = min(candidates)

            # Pump charge and ring phase over the piece, with vctrl constant in it
            span = moment - now
            if span > 0:
                up_amps, down_amps = self.pump_amps(code, vctrl, now) if (self.up or self.down) else (0.0, 0.0)
                if self.up and self.down:
                    packet = (up_amps - down_amps) * span
                elif self.up:
                    packet = self.exclusive_charge(up_amps, self.up_since, now, moment)
                elif self.down:
                    packet = self.exclusive_charge(-down_amps, self.down_since, now, moment)
                else:
                    packet = 0.0
                up_time += span if self.up else 0.0
                down_time += span if self.down else 0.0
                self.phase += frequency * span
                vctrl_area += vctrl * span
                charge += packet
                self.event_charge += packet
                self._inject(packet)
            now = moment

            if now >= end:
                break

            if next_fb is not None and now >= next_fb:
                self.phase = max(self.phase, self.divider_base + self.blocks.n_div * self.fb_count + 1)
                self.fb_count += 1
                self.fb_times[self.fb_count] = now
                self.fb_times.pop(self.fb_count - 64, None)
                self.div16 ^= 1
                edges.append((now - start, self.div16))
                fb_edges.append(now - start)
                if self.pfd_on and not self.down:
                    self.down = True
                    self.down_since = now
                    self.down_fb = self.fb_count
                    if self.up and self.reset_at is None:
                        self.reset_at = now + self.blocks.timing.reset_s

            if ref_d_at is not None and now >= ref_d_at:
                ref_d_at = None
                self.ref_count += 1
                self.ref_times[self.ref_count] = now
                self.ref_times.pop(self.ref_count - 64, None)
                if not self.up:
                    self.up = True
                    self.up_since = now
                    self.up_ref = self.ref_count
                    if self.down and self.reset_at is None:
                        self.reset_at = now + self.blocks.timing.reset_s

            if self.reset_at is not None and now >= self.reset_at:
                self.reset_at = None
                wrapped = self.down_since - self.up_since
                if not self.paired:
                    self.pairing = self.down_fb - self.up_ref
                    self.paired = True
                comparisons.append((self.up_ref, wrapped))
                self.up = self.down = False
                returned = -self.echo * self.last_event
                self.last_event = self.event_charge + returned
                self.event_charge = 0.0
                charge += self.offset_c + returned
                self._inject(self.offset_c + returned)

            if phi2_at is not None and now >= phi2_at:
                phi2_at = None
                share = self.residual if phi2_end_at is not None else 0.0
                self.prop_v = self.level + (self.prop_v - self.level) * share

            if phi2_end_at is not None and phi2_at is None and now >= phi2_end_at:
                phi2_end_at = None
                self.prop_v = self.level

        self.time = end

        # LOCK_OK AND ERROR OF THIS PERIOD'S COMPARISON
        # The window is a ramp charged by pump units, so it scales with the reference period.
        scale = self.blocks.pump.fref_hz / self.fref_hz
        low, high = (edge * scale for edge in self.blocks.timing.lock_window_s)
        own = [wrapped for ref, wrapped in comparisons if ref == self.ref_count]
        lock_ok = bool(self.pfd_on and own and low <= own[0] <= high)
        error = self._unwrapped_error(band) if self.pfd_on and self.ref_count else None

        return Cycle(div16_edges=edges, lock_ok=lock_ok, error_s=error, vctrl_v=vctrl_area / period_s,
                     fvco_hz=(self.phase - phase_start) / period_s, vint_v=self.vint, charge_c=charge,
                     up_s=up_time, down_s=down_time, fb_edges=fb_edges)

    def _inject(self, packet):
        if self.hold or packet == 0:
            return
        self.vint = min(max(self.vint + packet * self.integral, 0.0), self.blocks.vdd)
        self.prop_v += packet * (self.prop - self.integral)

    def _unwrapped_error(self, band):
        index = self.ref_count + self.pairing
        ref_d = self.ref_times[self.ref_count]
        if index in self.fb_times:
            return self.fb_times[index] - ref_d
        frequency = self.ring_hz(band, self.vctrl)
        if index <= self.fb_count or frequency <= 0:
            return None
        target = self.divider_base + self.blocks.n_div * (index - 1) + 1
        return self.time + (target - self.phase) / frequency - ref_d


class DutyMonitor:
    """Comparator decisions of the duty-cycle monitor, one a reference period for each pair.

    A pair's error is the share of the period by which its first phase is high for more than half
    (0.01 is 51%), and the offset is the comparator's, referred to the same share. Both averages
    start from ground when the monitor is enabled, so their difference rises from zero.
    """

    def __init__(self, errors=(0.0, 0.0), offset=0.0, noise=0.0, settling_s=0.4e-6, seed=1):
        if len(errors) != 2 or noise < 0 or settling_s <= 0:
            raise BlocksError("the monitor needs two pair errors, a noise of at least 0 and a positive settling")
        self.errors = tuple(float(error) for error in errors)
        self.offset = float(offset)
        self.noise = float(noise)
        self.settling_s = float(settling_s)
        self.random = random.Random(seed)
        self.enabled_s = 0.0

    def step(self, enable, running, period_s):
        """Outputs (high0, high90) launched at this reference edge and held for the period."""
        if not enable:
            self.enabled_s = 0.0
            return (0, 0)
        settled = 1.0 - math.exp(-self.enabled_s / self.settling_s)
        self.enabled_s += period_s
        outputs = []
        for error in self.errors:
            sample = self.random.gauss(0.0, self.noise) if self.noise else 0.0
            outputs.append(int(running and error * settled + sample > self.offset))
        return tuple(outputs)
