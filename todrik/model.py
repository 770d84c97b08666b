# ----------------------------------------------------------------------------
# model.py                       behavioural model of the Todrik channel
# ----------------------------------------------------------------------------
"""Charge-transfer model of the two-bin counter, with its trim and readout.

One transfer lowers the bin by

    dV = c(u) * (Cp/Cint * (Vend - Vs - dVs) + dVg)

    Vs   = Vtap(code) - Vshift(code) + Vos(code)   trim DAC, replica, buffer
    Vend                                           Cp's level as the select falls
    dVg                                            gate coupling of M1's select edges
    dVs  = sum of h(t - tj) * qj / qref            Vs recovering from earlier transfers
    c(u) = 1 + c1 * u + c2 * u**2                  compression, u = bin below reset

A calibration inject moves the bin by r times a SPAD event's step, because
its pulse enters the front end at another node.

The parameters come from block runs at one corner (benches/model.py).
"""

import json
import math
import random
from dataclasses import asdict, dataclass, field

CODES = 64
MID_CODE = 32
NOMINAL_STEP = 6.0e-3          # V
TARGET_DROP = 0.192            # V, calibration target below vdd33
TRIAL_INJECTS = 32
INJECT_PERIOD = 20e-9          # s
FULL_WELL = 128                # counts, for the INL
HOLD_TIME = 20e-6              # s, longest hold before a read

# seeded Poisson arrivals: one firing in each early half on average, with
# the front end's dead time
POISSON_SEED = 20261220
POISSON_EVENTS = 64
DEAD_TIME = 20e-9              # s
PERIOD = 20e-9                 # s

RATIO_COUNTS = (2, 4, 8, 16, 32, 64, 128)
RATIO_TRUE = 0.5               # late counts over early counts


class ModelError(Exception):
    pass


def error_pct(value, reference):
    """Signed error of value against reference, in per cent."""
    if not reference:
        raise ModelError("reference of zero")
    return (value / reference - 1.0) * 100.0


def worst(values):
    """The value farthest from zero, whatever its sign."""
    values = list(values)
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ModelError(f"{name}: not finite")
    return number


def _series(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name}: not a list")
    numbers = [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ModelError(f"{name}: {len(numbers)} values, expected {length}")
    return numbers


def quadratic_through(points):
    """c1, c2 of 1 + c1*u + c2*u**2 through (u, ratio) at two nonzero u."""
    (u1, r1), (u2, r2) = points
    if u1 <= 0 or u2 <= 0 or abs(u1 - u2) < 1e-6:
        raise ModelError("compression levels must be distinct and below the reset level")
    # (r - 1)/u = c1 + c2*u, a line through both points
    s1, s2 = (r1 - 1.0) / u1, (r2 - 1.0) / u2
    c2 = (s2 - s1) / (u2 - u1)
    return s1 - c2 * u1, c2


@dataclass
class Parameters:
    vs: list                       # V, Vs at each code (DC sweep)
    tap: list                      # V, string tap at each code
    vsref: list                    # V, replica output at each code
    gain: float                    # Cp/Cint
    end_level: float               # V, Vend
    coupling: float                # V, dVg
    compression: tuple             # c1 (1/V), c2 (1/V^2)
    late_ratio: float              # late step over early step
    inject_ratio: float            # inject step over SPAD step
    kick: list                     # (s, V) Vs after one transfer at MID_CODE
    kick_swing: float              # V, Vend - Vs of the transfer that made it
    reset_noise: float = 0.0       # V rms, .noise estimate
    follower_noise: float = 0.0    # V rms, .noise estimate
    leakage: float = 0.0           # A out of the bin in hold
    bin_capacitance: float = 0.0   # F
    notes: list = field(default_factory=list)

    def __post_init__(self):
        self.vs = _series(self.vs, "vs", CODES)
        self.tap = _series(self.tap, "tap", CODES)
        self.vsref = _series(self.vsref, "vsref", CODES)
        for name in ("gain", "end_level", "coupling", "late_ratio", "inject_ratio", "kick_swing",
                     "reset_noise", "follower_noise", "leakage", "bin_capacitance"):
            setattr(self, name, _number(getattr(self, name), name))
        self.compression = tuple(_series(list(self.compression), "compression", 2))
        self.kick = [tuple(_series(list(point), "kick")) for point in self.kick]
        if self.gain <= 0 or self.gain > 1:
            raise ModelError(f"gain Cp/Cint of {self.gain:.4g} is outside 0 to 1")
        if self.kick_swing <= 0:
            raise ModelError("the kick was made by a transfer of no swing")
        if any(len(point) != 2 or point[0] <= 0 for point in self.kick) or len(self.kick) < 2:
            raise ModelError("kick needs two or more (delay, volts) points after the event")

    # ------------------------------------------------------------ from block runs
    @classmethod
    def from_runs(cls, sweep, counter, second_code, bin_lower, noise=None):
        """Parameters from the figures of the block runs (benches/model.py)."""
        try:
            nominal, second = counter["nominal"], counter["second"]
            lower = [counter["bin_%g" % below] for below in bin_lower]
            kick = nominal["kick"]
        except KeyError as error:
            raise ModelError(f"block run {error} is missing") from error
        vs = _series(sweep["vs"], "vs", CODES)
        step = _number(nominal["early_step_mv"], "early_step_mv") * 1e-3
        step_second = _number(second["early_step_mv"], "early_step_mv") * 1e-3
        if step <= 0:
            raise ModelError("the nominal block run made no step")
        if vs[second_code] == vs[MID_CODE]:
            raise ModelError("the second code has the Vs of the first")
        gain = (step_second - step) / (vs[MID_CODE] - vs[second_code])
        end_level = _number(nominal["end_level_v"], "end_level_v")
        coupling = step - gain * (end_level - vs[MID_CODE])
        top = _number(nominal["bin_level_v"], "bin_level_v")
        points = [(top - _number(run["bin_level_v"], "bin_level_v"),
                   _number(run["early_step_mv"], "early_step_mv") * 1e-3 / step)
                  for run in lower]
        return cls(vs=vs, tap=sweep["tap"], vsref=sweep["vsref"], gain=gain,
                   end_level=end_level, coupling=coupling,
                   compression=quadratic_through(points),
                   late_ratio=_number(nominal["late_step_mv"], "late_step_mv") * 1e-3 / step,
                   inject_ratio=_number(nominal["inject_step_mv"], "inject_step_mv") * 1e-3 / step,
                   kick=[(delay * 1e-9, volts) for delay, volts in kick],
                   kick_swing=end_level - vs[MID_CODE], **(noise or {}))

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a parameter set")
        try:
            return cls(**data)
        except TypeError as error:
            raise ModelError(f"{path}: {error}") from error

    def describe(self):
        shift = self.tap[MID_CODE] - self.vsref[MID_CODE]
        offset = self.vs[MID_CODE] - self.vsref[MID_CODE]
        c1, c2 = self.compression
        return [
            f"Vs at code {MID_CODE}: tap {self.tap[MID_CODE]:.4f} V - replica shift "
            f"{shift:.4f} V + buffer offset {offset * 1e3:+.2f} mV = {self.vs[MID_CODE]:.4f} V",
            f"Cp/Cint {self.gain:.5f}, Vend {self.end_level:.4f} V, "
            f"gate coupling {self.coupling * 1e3:+.3f} mV",
            f"compression c1 {c1:+.4f} /V, c2 {c2:+.4f} /V^2; late step / early step "
            f"{self.late_ratio:.5f}; inject step / SPAD step {self.inject_ratio:.5f}",
            "Vs after one transfer: " + ", ".join(
                f"{delay * 1e9:.0f} ns {volts * 1e3:.3f} mV" for delay, volts in self.kick),
            f"bin {self.bin_capacitance * 1e15:.1f} fF, leakage {self.leakage * 1e12:.3f} pA",
        ]


class Channel:
    """Steps, calibration and readout of one corner's parameters."""

    def __init__(self, parameters):
        self.p = parameters

    # ------------------------------------------------------------ one transfer
    def vs(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        return self.p.vs[code]

    def compression(self, below):
        c1, c2 = self.p.compression
        return 1.0 + c1 * below + c2 * below * below

    def step(self, code, below=0.0, vs_shift=0.0):
        swing = self.p.end_level - self.vs(code) - vs_shift
        return self.compression(below) * (self.p.gain * swing + self.p.coupling)

    def kick(self, delay):
        """Vs above its rest level at 'delay' after one transfer at MID_CODE."""
        points = self.p.kick
        if delay <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if delay <= t1:
                if v0 > 0 and v1 > 0:
                    return v0 * (v1 / v0) ** ((delay - t0) / (t1 - t0))
                return v0 + (v1 - v0) * (delay - t0) / (t1 - t0)
        (t0, v0), (t1, v1) = points[-2], points[-1]
        if 0 < v1 < v0:
            return v1 * (v1 / v0) ** ((delay - t1) / (t1 - t0))
        return 0.0

    # ------------------------------------------------------------ event trains
    def steps(self, code, times, below=0.0, ratio=1.0):
        """Steps of events at 'times' (s) into one bin starting 'below' reset;
        'ratio' scales each step (inject_ratio for calibration injects)."""
        steps, swings = [], []
        for index, time in enumerate(times):
            shift = sum(self.kick(time - times[j]) * swings[j] / self.p.kick_swing
                        for j in range(index))
            swing = self.p.end_level - self.vs(code) - shift
            step = ratio * self.step(code, below, shift)
            steps.append(step)
            swings.append(swing)
            below += step
        return steps

    def mean_step(self, code, times):
        return sum(self.steps(code, times)) / len(times)

    def trial_drop(self, code):
        times = [k * INJECT_PERIOD for k in range(TRIAL_INJECTS)]
        return sum(self.steps(code, times, ratio=self.p.inject_ratio))

    def calibrate(self):
        """The successive-approximation search: a bit stays set while the
        trial's bin falls by no more than the target."""
        code = 0
        for bit in reversed(range(6)):
            trial = code | 1 << bit
            if self.trial_drop(trial) <= TARGET_DROP:
                code = trial
        return code

    # ------------------------------------------------------------ readout
    def staircase(self, code, counts=FULL_WELL):
        """Bin below its reset level after each of 'counts' isolated events."""
        levels, below = [0.0], 0.0
        for _ in range(counts):
            below += self.step(code, below)
            levels.append(below)
        return levels

    def inl(self, code, counts=FULL_WELL):
        """Largest departure from the end-point line, in LSB."""
        levels = self.staircase(code, counts)
        lsb = levels[-1] / counts
        return worst((level - lsb * n) / lsb for n, level in enumerate(levels))

    def droop(self):
        """Bin droop over the longest hold, in volts."""
        if self.p.bin_capacitance <= 0:
            raise ModelError("no bin capacitance")
        return self.p.leakage * HOLD_TIME / self.p.bin_capacitance

    def read_noise(self):
        """rms of one bin read against the reset level: kTC and follower."""
        return math.hypot(self.p.reset_noise, self.p.follower_noise)

    def ratio_errors(self, code, counts=RATIO_COUNTS):
        """(early counts, systematic %, rms %) of the late-to-early ratio read
        as the ratio of the two bins' drops, both held for HOLD_TIME."""
        rows = []
        droop = self.droop()
        noise = self.read_noise()
        for early_count in counts:
            late_count = early_count * RATIO_TRUE
            early = self.staircase(code, early_count)[-1] + droop
            late_levels = self.staircase(code, math.ceil(late_count))
            late = self.p.late_ratio * late_levels[int(late_count)] + droop
            ratio = late / early
            rms = math.hypot(noise / early, noise / late) * 100.0
            rows.append((early_count, error_pct(ratio, RATIO_TRUE), rms))
        return rows

    # ------------------------------------------------------------ figures
    def figures(self, code):
        isolated = self.step(code)
        steps = [self.step(k) for k in range(CODES)]
        middle = steps[MID_CODE]
        burst = self.trial_drop(code) / TRIAL_INJECTS
        poisson = self.mean_step(code, poisson_times())
        return {
            "step_isolated_mv": isolated * 1e3,
            "step_code32_mv": middle * 1e3,
            "trial_drop_mv": self.trial_drop(code) * 1e3,
            "trial_drop_next_mv": self.trial_drop(min(code + 1, CODES - 1)) * 1e3,
            "span_down_pct": (middle - min(steps)) / middle * 100.0,
            "span_up_pct": (max(steps) - middle) / middle * 100.0,
            "lsb_pct": max(abs(b - a) for a, b in zip(steps, steps[1:])) / NOMINAL_STEP * 100.0,
            "burst_error_pct": error_pct(burst, isolated),
            "poisson_error_pct": error_pct(poisson, isolated),
            "late_mismatch_pct": (self.p.late_ratio - 1.0) * 100.0,
            "inl_lsb": abs(self.inl(code)),
            "droop_lsb": self.droop() / isolated,
            "reset_noise_estimate_mv": self.p.reset_noise * 1e3,
            "follower_noise_estimate_mv": self.p.follower_noise * 1e3,
        }


def poisson_times(seed=POISSON_SEED, events=POISSON_EVENTS):
    """Event times of one firing per early half on average, less dead time."""
    rng = random.Random(seed)
    times, last, cycle = [], -1.0, 0
    while len(times) < events:
        firings = sorted(rng.uniform(2e-9, PERIOD / 2 - 2e-9)
                         for _ in range(_poisson(rng, 1.0)))
        for phase in firings:
            time = cycle * PERIOD + phase
            if time - last >= DEAD_TIME and len(times) < events:
                times.append(time)
                last = time
        cycle += 1
    return times


def poisson_train(rate, seed=POISSON_SEED, events=POISSON_EVENTS):
    """Events of a Poisson stream of firings at 'rate' (Hz), less dead time."""
    rng = random.Random(seed)
    times, time, last = [], 0.0, -1.0
    while len(times) < events:
        time += rng.expovariate(rate)
        if time - last >= DEAD_TIME:
            times.append(time)
            last = time
    return times


def _poisson(rng, mean):
    limit, count, product = math.exp(-mean), 0, rng.random()
    while product > limit:
        count += 1
        product *= rng.random()
    return count
