# -----------------------------------------------------------------------------
# model.py    Behavioural model of the ping-pong track-and-hold
# -----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BOLTZMANN     = 1.380649e-23
PATHS         = ("A", "B")
TRACK_WINDOW  = 12.0    # time constants of tracking integrated before each instant
TRACK_STEPS   = 240


class ModelError(ValueError):
    """A parameter file or stimulus that the model cannot use."""


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SamplingPath:
    """One sampling path, from its hold capacitors to the buffer gates."""
    gain:      float            # held top plates per volt of tracked input
    offset:    float            # V, held top plates at zero input
    second:    float = 0.0      # 1/V, pedestal against level, x^2 term
    third:     float = 0.0      # 1/V^2, pedestal against level, x^3 term
    delay:     float = 0.0      # s, sampling instant after the clock edge
    aperture0: float = 0.0      # s, held value follows the input this much past delay, at 0 V
    aperture1: float = 0.0      # s/V, change of that with level
    aperture2: float = 0.0      # s/V^2, curvature of that with level
    k:         float = 0.0      # mux sharing coefficient
    kick:      float = 0.0      # V, gate change while the gates float
    kick_gain: float = 0.0      # gate change per volt of the previous gate level


@dataclass(frozen=True)
class Tracking:
    """Time constant of each side while it tracks, against its level."""
    levels: tuple               # V, single-ended
    tau:    tuple               # s


@dataclass(frozen=True)
class Buffer:
    """Differential output against differential gate voltage."""
    offset: float = 0.0
    gain:   float = 1.0
    second: float = 0.0
    third:  float = 0.0


@dataclass(frozen=True)
class Parameters:
    a:        SamplingPath
    b:        SamplingPath
    buffer:   Buffer = field(default_factory=Buffer)
    tracking: Tracking | None = None
    common:   float = 0.8       # V, input common mode
    noise:    float = 0.0       # V rms, held output, differential
    corner:   str = ""

    def path(self, name):
        return self.a if name == "A" else self.b


def _path_from(data, name):
    return SamplingPath(**_floats(data, name, SamplingPath))


def _floats(data, name, kind):
    if not isinstance(data, dict):
        raise ModelError(f"{name}: expected a table of numbers, got {type(data).__name__}")
    known = set(kind.__dataclass_fields__)
    unknown = sorted(set(data) - known)
    if unknown:
        raise ModelError(f"{name}: unknown parameters {', '.join(unknown)}")
    values = {}
    for key, value in data.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{name}.{key}: not a number ({value!r})")
        if not math.isfinite(value):
            raise ModelError(f"{name}.{key}: not finite ({value!r})")
        values[key] = float(value)
    return values


def _numbers(values, name):
    if not isinstance(values, list):
        raise ModelError(f"tracking: {name} is not a list of numbers")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"tracking: {name}[{index}] is not a number ({value!r})")
    return np.asarray(values, dtype=float)


def parameters_from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("parameters: expected a table at the top level")
    for required in ("a", "b"):
        if required not in data:
            raise ModelError(f"parameters: no table {required!r}")
    unknown = sorted(set(data) - set(Parameters.__dataclass_fields__) - {"generated"})
    if unknown:
        raise ModelError(f"parameters: unknown entries {', '.join(unknown)}")
    try:
        a = _path_from(data["a"], "a")
        b = _path_from(data["b"], "b")
        buffer = Buffer(**_floats(data.get("buffer", {}), "buffer", Buffer))
    except TypeError as error:
        raise ModelError(f"parameters: {error}") from None

    tracking = None
    if data.get("tracking") is not None:
        table = data["tracking"]
        if not isinstance(table, dict) or set(table) != {"levels", "tau"}:
            raise ModelError("tracking: needs exactly the lists levels and tau")
        levels = _numbers(table["levels"], "levels")
        tau = _numbers(table["tau"], "tau")
        if levels.ndim != 1 or levels.shape != tau.shape or len(levels) < 2:
            raise ModelError("tracking: levels and tau must be lists of equal length, 2 or more")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(tau))):
            raise ModelError("tracking: levels and tau must be finite")
        if np.any(np.diff(levels) <= 0):
            raise ModelError("tracking: levels must increase")
        if np.any(tau <= 0):
            raise ModelError("tracking: every tau must be positive")
        tracking = Tracking(tuple(levels), tuple(tau))

    scalars = {}
    for key in ("common", "noise"):
        if key in data:
            value = data[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{key}: not a finite number ({value!r})")
            scalars[key] = float(value)
    if scalars.get("noise", 0.0) < 0:
        raise ModelError("noise: must not be negative")
    for name, path in (("a", a), ("b", b)):
        if not 0.0 <= path.k < 1.0:
            raise ModelError(f"{name}.k: must lie from 0 to below 1, got {path.k}")
    return Parameters(a=a, b=b, buffer=buffer, tracking=tracking,
                      corner=str(data.get("corner", "")), **scalars)


def parameters_to_dict(parameters):
    data = asdict(parameters)
    if parameters.tracking is not None:
        data["tracking"] = {"levels": list(parameters.tracking.levels),
                            "tau": list(parameters.tracking.tau)}
    return data


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}:{error.lineno}: not a JSON parameter file ({error.msg})") from None
    try:
        return parameters_from_dict(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def parameters_text(data, generated=None):
    """JSON, whose first line names the generator when one is given."""
    body = json.dumps(data, indent=2)
    if generated is None:
        return body + "\n"
    first = json.dumps({"generated": generated})[:-1]
    return f"{first},\n{body[2:]}\n"


def write_parameters(parameters, path, generated=None):
    Path(path).write_text(parameters_text(parameters_to_dict(parameters), generated))


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tone:
    """Differential sine about the common mode, sampled by alternate paths."""
    frequency: float            # Hz
    amplitude: float            # V, differential peak
    rate:      float            # samples per second
    first:     float = 0.0      # s, first sampling edge
    phase:     float = 0.0      # rad, at t = 0

    def differential(self, time):
        return self.amplitude * np.sin(2.0 * np.pi * self.frequency * time + self.phase)

    def slope(self, time):
        omega = 2.0 * np.pi * self.frequency
        return self.amplitude * omega * np.cos(omega * time + self.phase)


@dataclass(frozen=True)
class Triangle:
    """Differential triangle about the common mode: from -amplitude up to
    amplitude in ramp seconds from start, flat for top, and down again."""
    amplitude: float            # V, differential peak
    start:     float            # s, first rise; -amplitude before it
    ramp:      float            # s, one rise or fall
    top:       float = 0.0      # s, flat at each turn

    @property
    def period(self):
        return 2.0 * self.ramp + self.top

    def _phase(self, time):
        return np.mod(np.asarray(time, dtype=float) - self.start, self.period)

    def differential(self, time):
        time = np.asarray(time, dtype=float)
        phase = self._phase(time)
        rise = -1.0 + 2.0 * phase / self.ramp
        fall = 1.0 - 2.0 * (phase - self.ramp - self.top) / self.ramp
        shape = np.where(phase <= self.ramp, rise,
                         np.where(phase <= self.ramp + self.top, 1.0, fall))
        return self.amplitude * np.where(time < self.start, -1.0, shape)

    def slope(self, time):
        time = np.asarray(time, dtype=float)
        phase = self._phase(time)
        rate = 2.0 * self.amplitude / self.ramp
        value = np.where(phase <= self.ramp, rate,
                         np.where(phase <= self.ramp + self.top, 0.0, -rate))
        return np.where(time < self.start, 0.0, value)

    def steady(self, time, before, after):
        """True where the slope holds from before ahead of time to after it."""
        phase = self._phase(time)
        rising = (phase >= before) & (phase <= self.ramp - after)
        falling = (phase >= self.ramp + self.top + before) & (phase <= self.period - after)
        return (np.asarray(time) - before >= self.start) & (rising | falling)


def edges(tone, count):
    return tone.first + np.arange(count) / tone.rate


def labels(count):
    """Path A takes the first edge, then the paths alternate."""
    return np.where(np.arange(count) % 2 == 0, "A", "B")


# -----------------------------------------------------------------------------
# Effects, in the order the circuit applies them
# -----------------------------------------------------------------------------

def sampling_instants(parameters, times, names, stimulus=None):
    """Each path samples its delay after the clock edge, and takes in the
    input a little longer, while its top plates still follow the input after
    the cut: t = edge + delay + aperture0 + aperture1 x + aperture2 x^2, with
    x the input at edge + delay. Without a stimulus, the delay alone."""
    delay = np.where(names == "A", parameters.a.delay, parameters.b.delay)
    instants = times + delay
    if stimulus is None:
        return instants
    x = stimulus.differential(instants)
    late = np.empty_like(instants)
    for name in PATHS:
        chosen = names == name
        path = parameters.path(name)
        level = x[chosen]
        late[chosen] = path.aperture0 + path.aperture1 * level + path.aperture2 * level**2
    return instants + late


def track(parameters, tone, instants):
    """Each side follows its input through the TG with a level-dependent
    time constant, dv/dt = (vin - v) / tau(v); the held differential value is
    the difference of the two sides at the sampling instant."""
    if parameters.tracking is None:
        return tone.differential(instants)
    levels = np.asarray(parameters.tracking.levels)
    tau_of = PchipInterpolator(levels, np.asarray(parameters.tracking.tau), extrapolate=True)
    window = TRACK_WINDOW * float(np.max(parameters.tracking.tau))
    step = window / TRACK_STEPS

    def side(sign):
        def vin(time):
            return parameters.common + sign * 0.5 * tone.differential(time)

        def rate(time, v):
            return (vin(time) - v) / tau_of(v)

        time = instants - window
        v = vin(time)
        for _ in range(TRACK_STEPS):
            k1 = rate(time, v)
            k2 = rate(time + step / 2, v + step / 2 * k1)
            k3 = rate(time + step / 2, v + step / 2 * k2)
            k4 = rate(time + step, v + step * k3)
            v = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time = time + step
        return v

    return side(+1.0) - side(-1.0)


def hold(parameters, tracked, names):
    """Held top plates: gain, offset and the pedestal against level."""
    held = np.empty_like(tracked)
    for name in PATHS:
        chosen = names == name
        path = parameters.path(name)
        x = tracked[chosen]
        held[chosen] = path.offset + path.gain * x + path.second * x**2 + path.third * x**3
    return held


def share(parameters, held, names, start=None):
    """The buffer gates keep the previous held value, moved by the kick while
    they float, and share charge with the next path's top plates:
    gate[n] = (1 - k) held[n] + k (gate[n-1] + kick)."""
    gate = np.empty_like(held)
    previous = held[0] if start is None else start
    for n, value in enumerate(held):
        path = parameters.path(names[n])
        floating = previous + path.kick + path.kick_gain * previous
        previous = (1.0 - path.k) * value + path.k * floating
        gate[n] = previous
    return gate


def buffer(parameters, gate):
    """Follower pair, second and third order."""
    b = parameters.buffer
    return b.offset + b.gain * gate + b.second * gate**2 + b.third * gate**3


def noise(parameters, count, seed):
    """kT/C and buffer noise, white, from a seeded generator."""
    if parameters.noise == 0.0:
        return np.zeros(count)
    return np.random.default_rng(seed).normal(0.0, parameters.noise, count)


# -----------------------------------------------------------------------------
# Whole model
# -----------------------------------------------------------------------------

WARM_UP = 64    # samples run ahead of the record, so that the gates carry history


def run(parameters, tone, count, seed=None, warm_up=WARM_UP):
    """Held output samples of count edges from tone.first, path A first."""
    if count < 1:
        raise ModelError(f"count must be at least 1, got {count}")
    if warm_up % 2:
        raise ModelError("warm_up must be even, so that path A keeps the first edge")
    total = count + warm_up
    early = replace(tone, first=tone.first - warm_up / tone.rate)
    output = run_at(parameters, early, edges(early, total), labels(total))
    if seed is not None:
        output = output + noise(parameters, total, seed)
    return output[warm_up:]


def run_at(parameters, stimulus, times, names):
    """Held output samples of any stimulus with differential(time), taken at
    the given clock edges by the named paths, without noise."""
    instants = sampling_instants(parameters, times, names, stimulus)
    tracked = track(parameters, stimulus, instants)
    held = hold(parameters, tracked, names)
    gate = share(parameters, held, names)
    return buffer(parameters, gate)


def dc_output(parameters, name, level=0.0):
    """Output of one path when every sample is level, with the other path's
    gate history at the same level."""
    held = hold(parameters, np.full(2, level), np.array(["A", "B"]))
    other = "B" if name == "A" else "A"
    gate = _settled_gate(parameters, held, name, other)
    return float(buffer(parameters, np.array([gate]))[0])


def _settled_gate(parameters, held, name, other):
    values = np.tile(held, 64)
    names = np.tile(np.array(["A", "B"]), 64)
    gate = share(parameters, values, names)
    return gate[-2] if name == "A" else gate[-1]


def kt_over_c(temperature, capacitance):
    """Differential sampled noise of two hold capacitors in series, 2kT/Ch."""
    return math.sqrt(2.0 * BOLTZMANN * temperature / capacitance)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    from holdwell.spectrum import SpectrumError, analyse
    parser = argparse.ArgumentParser(prog="python3 -m holdwell.model",
                                     description="Run the model on a coherent tone.")
    parser.add_argument("--parameters", type=Path, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--rate", type=float, default=80e6)
    parser.add_argument("--seed", type=int, help="draw the noise from this seed")
    try:
        args = parser.parse_args(argv)
        parameters = read_parameters(args.parameters)
        tone = Tone(frequency=args.cycles * args.rate / args.samples,
                    amplitude=1.0, rate=args.rate)
        output = run(parameters, tone, args.samples, seed=args.seed)
        spectrum = analyse(output, args.cycles)
    except (ModelError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_sfdr_db = {spectrum.sfdr_db:.6f}")
    print(f"model_sndr_db = {spectrum.sndr_db:.6f}")
    print(f"model_hd3_dbc = {spectrum.hd3_dbc:.6f}")
    print(f"model_image_dbc = {spectrum.image_dbc:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
