# ------------------------------------------------------------------------------
# model.py : behavioural model of the leapfrog low-pass filter
# ------------------------------------------------------------------------------
"""Leapfrog of four damped integrators and the mirror copies between them.

Each integrator is T(s) = w0 / (s + w1) ("Companding Analog Filters in CMOS
Technology", Section 4.2, equation 28), and each copy carries its built ratio
times a gain error. With the local and loop feedback of each section named as
in cayo.coefficients (da = d1, db = d2, dc = d3, dd = d4):

    x1 = T1 (input u - d1 y1 - d2 y2)
    x2 = T2 (forward1 y1)
    x3 = T3 (b y2 - d3 y3 - d4 y4)
    x4 = T4 (forward3 y3)
    IOUT = g y4

where yk = xk + a3 xk^3 is the output of int_bal k. A copy passes
k (i + a3 i^3) for an input current i, so its cubic acts before its ratio.

An int_bal also returns a cubic of its own state to its input, b3 xk^3, so
that dxk/dt = w0 (inputs - b3 xk^3) - w1 xk. Its products pass through the
integrator and lag the output cubic's by about 90 degrees; in the stage
benches of I2 and I4 this term is the larger one.

A mirror's input node and its pmos stage give each copy a pole near 5 Mrad/s,
whose lag at the cutoff raises the Q of both sections (about 3% of cutoff at
typical). A copy with a pole p is k / (1 + s/p), and carries a state of its
own: dz/dt = p (k (i + a3 i^3) - z). An integrator may keep an excess delay
(what RZ's zero leaves of the pair's pole; negative for a lead), so that its
output is y = x - delay dx/dt, w0 (1 - s delay) / (s + w1) to first order.
Every copy into a delayed integrator must have a pole, so that dx/dt is
known from the states alone.
"""

import argparse
import functools
import math
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from cayo import spectrum

INTEGRATORS = ("I1", "I2", "I3", "I4")
COPIES = ("input", "d1", "forward1", "d2", "b", "d3", "forward3", "d4", "g")
NODES = ("I1", "I2", "I3", "I4", "IOUT")

FULL_SCALE_TONE = 1e-6
REFERENCE_FREQUENCY = 1e3
CUTOFF_DROP_DB = 3.0
CUTOFF_GRID_TOP = 1e7
CUTOFF_GRID_PER_DECADE = 400
BISECTIONS = 60
NOISE_POINTS = 4001

STEPS_PER_CYCLE = 200
STEP_STABILITY = 0.5
SETTLE_DECAY = 30.0
MAX_SETTLE_RECORDS = 50
TONE_RESOLUTION = 1000
HARMONICS = (2, 3, 4, 5)


# copy, integrator that feeds it (None for IIN), integrator it drives, sign
LINKS = (
    ("input", None, 0, 1.0),
    ("d1", 0, 0, -1.0),
    ("d2", 1, 0, -1.0),
    ("forward1", 0, 1, 1.0),
    ("b", 1, 2, 1.0),
    ("d3", 2, 2, -1.0),
    ("d4", 3, 2, -1.0),
    ("forward3", 2, 3, 1.0),
)


class ParameterError(ValueError):
    """A parameter file that cannot be used."""


class DivergenceError(ValueError):
    """A transient run whose states grew without bound."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Integrator:
    w0: float
    w1: float
    a3: float
    b3: float = 0.0
    delay: float = 0.0


@dataclass(frozen=True)
class Copy:
    ratio: float
    gain_error: float
    a3: float
    pole: float | None = None

    @property
    def gain(self):
        return self.ratio * self.gain_error


@dataclass(frozen=True)
class Node:
    offset_sigma: float | None
    noise_density: float
    flicker_corner: float

    def density(self, frequencies):
        return self.noise_density * (1 + self.flicker_corner / frequencies)


def number(table, key, where, minimum=None, positive=False, optional=False):
    """One finite number of a table, refused with the key's full name."""
    name = f"{where}.{key}"
    if key not in table:
        if optional:
            return None
        raise ParameterError(f"{name}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: must be a number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: not finite ({value})")
    if positive and value <= 0:
        raise ParameterError(f"{name}: must be positive, not {value:g}")
    if minimum is not None and value < minimum:
        raise ParameterError(f"{name}: must be at least {minimum:g}, not {value:g}")
    return value


def subtable(table, key, name, allowed):
    """table[key], a table whose keys all lie in allowed."""
    if key not in table:
        raise ParameterError(f"{name}: missing")
    found = table[key]
    if not isinstance(found, dict):
        raise ParameterError(f"{name}: must be a table, not {type(found).__name__}")
    unknown = sorted(set(found) - set(allowed))
    if unknown:
        raise ParameterError(f"{name}.{unknown[0]}: unknown (expected {', '.join(allowed)})")
    return found


def group(table, key, where, names, fields):
    """Subtables of one group, each holding exactly the fields given."""
    name = f"{where}{key}"
    found = subtable(table, key, name, names)
    return {member: subtable(found, member, f"{name}.{member}", fields) for member in names}


def parse(table, source="parameters"):
    """Parameter set from a parsed TOML table."""
    where = f"{source}: "
    unknown = sorted(set(table) - {"integrator", "copy", "node"})
    if unknown:
        raise ParameterError(f"{where}{unknown[0]}: unknown (expected integrator, copy, node)")

    integrators = {}
    for name, entry in group(table, "integrator", where, INTEGRATORS, ("w0", "w1", "a3", "b3", "delay")).items():
        path = f"{where}integrator.{name}"
        integrators[name] = Integrator(number(entry, "w0", path, positive=True),
                                       number(entry, "w1", path, minimum=0.0),
                                       number(entry, "a3", path),
                                       number(entry, "b3", path, optional=True) or 0.0,
                                       number(entry, "delay", path, optional=True) or 0.0)

    copies = {}
    fields = ("ratio", "gain_error", "a3", "pole")
    for name, entry in group(table, "copy", where, COPIES, fields).items():
        path = f"{where}copy.{name}"
        copies[name] = Copy(number(entry, "ratio", path, positive=True),
                            number(entry, "gain_error", path, positive=True),
                            number(entry, "a3", path),
                            number(entry, "pole", path, positive=True, optional=True))

    nodes = {}
    fields = ("offset_sigma", "noise_density", "flicker_corner")
    for name, entry in group(table, "node", where, NODES, fields).items():
        path = f"{where}node.{name}"
        offset = number(entry, "offset_sigma", path, minimum=0.0, optional=True)
        corner = number(entry, "flicker_corner", path, minimum=0.0, optional=True)
        nodes[name] = Node(None if offset is None else 1e-9 * offset,
                           number(entry, "noise_density", path, minimum=0.0),
                           0.0 if corner is None else corner)

    return Filter(integrators, copies, nodes, source)


def load(path):
    """Parameter set from a TOML file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML: {error}")
    return parse(table, str(path))


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def cubic(current, a3):
    return current + a3 * current ** 3


class Filter:
    def __init__(self, integrators, copies, nodes, source="parameters"):
        self.integrators = integrators
        self.copies = copies
        self.nodes = nodes
        self.source = source

    # --------------------------------------------------------------------------
    # Linear state space
    # --------------------------------------------------------------------------

    @functools.cached_property
    def lagged(self):
        """State index of every copy that has a pole."""
        names = [name for name in COPIES if self.copies[name].pole is not None]
        for name, integrator in self.integrators.items():
            feeding = [link[0] for link in LINKS if INTEGRATORS[link[2]] == name]
            if integrator.delay and any(self.copies[copy].pole is None for copy in feeding):
                raise ParameterError(f"{self.source}: integrator.{name}.delay needs a pole on every "
                                     f"copy into it ({', '.join(feeding)})")
        return {name: 4 + index for index, name in enumerate(names)}

    def matrices(self):
        """A, the input columns (IIN, then I1 to I4) and the output row."""
        return self.system()[:3]

    def system(self):
        """A, the input columns, the output row and the inputs' direct part.

        Each int_bal's output is y = x - delay dx/dt, whose dx/dt is
        w0 u - w1 x for the current u into its input. Rows over the states
        and the input columns describe u and y.
        """
        lagged = self.lagged
        size = 4 + len(lagged)
        rows = {}

        def row():
            return np.zeros(size + 5)

        def into(target, outputs):
            total = row()
            total[size + 1 + target] = 1.0
            for name, source, sink, sign in LINKS:
                if sink != target:
                    continue
                copy = self.copies[name]
                if name in lagged:
                    total[lagged[name]] += sign
                elif source is None:
                    total[size] += sign * copy.gain
                else:
                    total += sign * copy.gain * outputs[source]
            return total

        def output_of(index, current):
            integrator = self.integrators[INTEGRATORS[index]]
            value = -integrator.delay * integrator.w0 * current
            value[index] += 1 + integrator.delay * integrator.w1
            return value

        # a delayed integrator takes lagged copies only, so its u is known first
        currents, outputs = {}, {}
        for index, name in enumerate(INTEGRATORS):
            if self.integrators[name].delay:
                currents[index] = into(index, {})
                outputs[index] = output_of(index, currents[index])
        for index in range(4):
            if index not in outputs:
                plain = row()
                plain[index] = 1.0
                outputs[index] = plain
        for index in range(4):
            currents.setdefault(index, into(index, outputs))
        rows = np.zeros((size, size + 5))
        for index, name in enumerate(INTEGRATORS):
            integrator = self.integrators[name]
            rows[index] = integrator.w0 * currents[index]
            rows[index, index] -= integrator.w1
        sources = {link[0]: link[1] for link in LINKS}
        sources["g"] = 3
        for name, state in lagged.items():
            copy = self.copies[name]
            drive = row()
            if sources[name] is None:
                drive[size] = 1.0
            else:
                drive = outputs[sources[name]]
            rows[state] = copy.pole * copy.gain * drive
            rows[state, state] -= copy.pole
        if "g" in lagged:
            output = row()
            output[lagged["g"]] = 1.0
        else:
            output = self.copies["g"].gain * outputs[3]
        return rows[:, :size], rows[:, size:], output[:size], output[size:]

    def transfers(self, frequencies):
        """Columns IIN, I1, I2, I3, I4, IOUT of the transfer to IOUT."""
        a, inputs, output, direct = self.system()
        size = len(a)
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        system = s[:, None, None] * np.eye(size) - a
        states = np.linalg.solve(system, np.broadcast_to(inputs, (len(s), size, 5)))
        result = np.empty((len(s), 6), dtype=complex)
        result[:, :5] = np.einsum("j,njk->nk", output, states) + direct
        result[:, 5] = 1.0
        return result

    def response(self, frequencies):
        """Complex IOUT / IIN."""
        return self.transfers(frequencies)[:, 0]

    def dc_gains(self):
        """Gain of an error current at each node to IOUT, at DC."""
        gains = self.transfers([0.0])[0, 1:].real
        return {name: float(gain) for name, gain in zip(NODES, gains)}

    def cutoff(self):
        """Frequency where |H| is 3 dB under |H| at 1 kHz, in Hz."""
        target = abs(self.response(REFERENCE_FREQUENCY)[0]) * 10 ** (-CUTOFF_DROP_DB / 20)
        decades = math.log10(CUTOFF_GRID_TOP / REFERENCE_FREQUENCY)
        grid = np.logspace(math.log10(REFERENCE_FREQUENCY), math.log10(CUTOFF_GRID_TOP),
                           int(decades * CUTOFF_GRID_PER_DECADE) + 1)
        below = np.nonzero(np.abs(self.response(grid)) < target)[0]
        if len(below) == 0:
            raise ValueError(f"|H| stays within 3 dB of its 1 kHz value up to {CUTOFF_GRID_TOP:g} Hz")

        low, high = math.log10(grid[below[0] - 1]), math.log10(grid[below[0]])
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if abs(self.response(10 ** middle)[0]) < target:
                high = middle
            else:
                low = middle
        return 10 ** (0.5 * (low + high))

    # --------------------------------------------------------------------------
    # Offset and noise
    # --------------------------------------------------------------------------

    def offset_sigma(self):
        """Output offset, one sigma, in A."""
        # A fitted file may carry no offsets, because its block benches run
        # without mismatch. A missing one is refused rather than taken as zero.
        missing = [name for name in NODES if self.nodes[name].offset_sigma is None]
        if missing:
            names = ", ".join(f"node.{name}.offset_sigma" for name in missing)
            raise ParameterError(f"{self.source}: {names}: missing, so the output offset is unknown")
        gains = self.dc_gains()
        return math.sqrt(sum((self.nodes[name].offset_sigma * gains[name]) ** 2 for name in NODES))

    def noise_rms(self, f_low=100.0, f_high=20e3):
        """Input-referred rms noise from f_low to f_high, in A."""
        if not 0 < f_low < f_high:
            raise ValueError(f"noise band {f_low:g} to {f_high:g} Hz is empty")
        frequencies = np.logspace(math.log10(f_low), math.log10(f_high), NOISE_POINTS)
        transfer = self.transfers(frequencies)
        density = np.zeros(len(frequencies))
        for column, name in enumerate(NODES, 1):
            density += self.nodes[name].density(frequencies) * np.abs(transfer[:, column]) ** 2
        density /= np.abs(transfer[:, 0]) ** 2

        # trapezoids over ln f keep the flicker part accurate on a log grid
        integrand = density * frequencies
        steps = np.diff(np.log(frequencies))
        return math.sqrt(float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * steps)))

    # --------------------------------------------------------------------------
    # Transient runs
    # --------------------------------------------------------------------------

    def derivative(self, state, drive):
        """Nonlinear state equations, in plain floats for speed."""
        return self.evaluate(state, drive)[0]

    def evaluate(self, state, drive):
        """State derivatives and the output current of IOUT."""
        integrators = [self.integrators[name] for name in INTEGRATORS]
        lagged = self.lagged
        change = [0.0] * len(state)
        outputs = [None] * 4

        def passed(name, current):
            copy = self.copies[name]
            return copy.gain * cubic(current, copy.a3)

        def current_into(target):
            total = 0.0
            for name, source, sink, sign in LINKS:
                if sink != target:
                    continue
                if name in lagged:
                    total += sign * state[lagged[name]]
                else:
                    total += sign * passed(name, drive if source is None else outputs[source])
            return total

        def settle(index, current):
            integrator = integrators[index]
            x = state[index]
            change[index] = integrator.w0 * (current - integrator.b3 * x ** 3) - integrator.w1 * x
            outputs[index] = cubic(x, integrator.a3) - integrator.delay * change[index]

        # delayed integrators take lagged copies only (see lagged)
        order = [index for index in range(4) if integrators[index].delay]
        for index in order:
            settle(index, current_into(index))
        for index in range(4):
            if index not in order:
                outputs[index] = cubic(state[index], integrators[index].a3)
        for index in range(4):
            if index not in order:
                settle(index, current_into(index))
                outputs[index] = cubic(state[index], integrators[index].a3)

        sources = {link[0]: link[1] for link in LINKS}
        sources["g"] = 3
        for name, index in lagged.items():
            copy = self.copies[name]
            source = sources[name]
            value = passed(name, drive if source is None else outputs[source])
            change[index] = copy.pole * (value - state[index])
        if "g" in lagged:
            output = state[lagged["g"]]
        else:
            output = passed("g", outputs[3])
        return tuple(change), output

    def output(self, state):
        return self.evaluate(state, 0.0)[1]

    def plan(self, record, highest):
        """Steps of one record and the records to settle, for a coherent run."""
        eigenvalues = np.linalg.eigvals(self.matrices()[0])
        slowest = -float(np.max(eigenvalues.real))
        if slowest <= 0:
            raise ValueError("the linear model is not stable")
        steps = max(math.ceil(record * highest * STEPS_PER_CYCLE),
                    math.ceil(record * float(np.max(np.abs(eigenvalues))) / STEP_STABILITY))
        settle = max(1, math.ceil(SETTLE_DECAY / (slowest * record)))
        if settle > MAX_SETTLE_RECORDS:
            raise ValueError(f"the filter needs {settle} records to settle, over {MAX_SETTLE_RECORDS}")
        return steps, settle

    def im3_plan(self, f1, f2):
        """Record length, step and settling records of a two-tone run."""
        if f1 <= 0 or f2 <= 0 or f1 == f2:
            raise ValueError(f"tones of {f1:g} and {f2:g} Hz cannot be measured")
        first = round(f1 * TONE_RESOLUTION)
        second = round(f2 * TONE_RESOLUTION)
        if abs(first - f1 * TONE_RESOLUTION) > 1e-6 * first or abs(second - f2 * TONE_RESOLUTION) > 1e-6 * second:
            raise ValueError("tones must lie on a 1 mHz grid for a coherent record")
        record = TONE_RESOLUTION / math.gcd(first, second)
        highest = max(f1, f2, 2 * max(f1, f2) - min(f1, f2))
        return (record, *self.plan(record, highest))

    def thd_plan(self, frequency):
        """Record length, step and settling records of a single-tone run."""
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"a tone of {frequency:g} Hz cannot be measured")
        record = 1 / frequency
        return (record, *self.plan(record, HARMONICS[-1] * frequency))

    def run(self, drive, record, steps, settle):
        """Time and IOUT over one record after settling, by fixed-step RK4."""
        step = record / steps
        state = (0.0,) * (4 + len(self.lagged))
        total = (settle + 1) * steps
        kept = np.empty(steps)
        try:
            for index in range(total):
                if index >= settle * steps:
                    kept[index - settle * steps] = self.output(state)
                time = index * step
                middle = drive(time + 0.5 * step)
                k1 = self.derivative(state, drive(time))
                k2 = self.derivative(tuple(x + 0.5 * step * k for x, k in zip(state, k1)), middle)
                k3 = self.derivative(tuple(x + 0.5 * step * k for x, k in zip(state, k2)), middle)
                k4 = self.derivative(tuple(x + step * k for x, k in zip(state, k3)), drive(time + step))
                state = tuple(x + step / 6 * (a + 2 * b + 2 * c + d)
                              for x, a, b, c, d in zip(state, k1, k2, k3, k4))
        except OverflowError:
            raise DivergenceError(f"a state overflowed {index * step * 1e3:.3f} ms into the run") from None
        if not all(math.isfinite(x) for x in state):
            raise DivergenceError("a state is not finite at the end of the run")
        return np.arange(steps) * step, kept

    def two_tone(self, amplitude, f1, f2):
        """Time and IOUT over the coherent record after settling."""
        w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2

        def drive(time):
            return amplitude * (math.sin(w1 * time) + math.sin(w2 * time))

        return self.run(drive, *self.im3_plan(f1, f2))

    def single_tone(self, amplitude, frequency):
        """Time and IOUT over one period after settling."""
        omega = 2 * math.pi * frequency

        def drive(time):
            return amplitude * math.sin(omega * time)

        return self.run(drive, *self.thd_plan(frequency))

    def im3(self, amplitude, f1=5e3, f2=5.5e3):
        """Worse IM3 product at IOUT against the nearer tone, in dBc."""
        time, value = self.two_tone(amplitude, f1, f2)
        return spectrum.im3(time, value, f1, f2)

    def thd(self, amplitude, frequency=2e3):
        """Harmonics 2 to 5 at IOUT against the fundamental, in dBc."""
        time, value = self.single_tone(amplitude, frequency)
        fundamental = spectrum.present_tone(time, value, frequency, "single-tone")
        power = sum(spectrum.tone(time, value, order * frequency) ** 2 for order in HARMONICS)
        return spectrum.decibels(math.sqrt(power) / fundamental)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.model")
    parser.add_argument("parameters", help="TOML parameter file")
    arguments = parser.parse_args(argv)
    try:
        model = load(arguments.parameters)
        figures = {
            "cutoff_khz": f"{model.cutoff() / 1e3:.4f}",
            "im3_dbc": f"{model.im3(FULL_SCALE_TONE):.3f}",
        }

        # a fitted file without offsets still gives the other figures
        try:
            figures["offset_na"] = f"{3 * model.offset_sigma() * 1e9:.3f}"
        except ParameterError as error:
            print(f"model: no offset_na: {error}", file=sys.stderr)

        figures["noise_na"] = f"{model.noise_rms() * 1e9:.4f}"
    except (ValueError, spectrum.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
