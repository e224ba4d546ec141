# ------------------------------------------------------------------------------
# fit.py : model bench, block fits against the filter's cutoff
# ------------------------------------------------------------------------------
"""Fits the parameters of cayo.model from the stage benches at one corner.

The stage benches hold each int_bal between the cells of its filter position
(bench/model_stages.cir). The linear bench gives each integrator's transfer
against the current its source copy delivers into a fixed level (the twin),
each copy's gain and pole, and the noise at each integrator input. The tones
bench gives the cubic terms at the filter's own levels, and the offset bench,
run once for each mismatch sample at tt, the DC error of each node. The
filter's own ac deck runs on the same netlist, and the model's cutoff is
compared with it.

With --linear the tones bench is not run: the cubic terms are written as 0
and named as not fitted, and the IM3 figures are not printed. The model's
cutoff needs only the linear bench, so CI's model bench runs this way; the
make targets that use the cubic terms run the whole fit.

Signoff runs this as the command bench "model" once per corner, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set. The
offset samples take longer than the rest together, so they run only with
--offset, at tt, outside CI (make model-offset).
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from cayo import coefficients, model, spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
LINEAR_DECK = ROOT / "bench" / "model_linear.spice"
TONES_DECK = ROOT / "bench" / "model_tones.spice"
OFFSET_DECK = ROOT / "bench" / "model_offset.spice"
FILTER_DECK = ROOT / "bench" / "ac.spice"

FIT_BAND = (2e3, 40e3)
GAIN_FREQUENCY = 1e3
TONES = (5e3, 5.5e3)
LOAD_LEVEL_GUESS = 0.45

# Mismatch samples of the offset runs, at the corner of the offset row only
OFFSET_CORNER = "tt"
OFFSET_SEEDS = tuple(range(1, 13))
OFFSET_TOLERANCE_NA = 0.2

LINEAR_VECTORS = ("ideal1 ideal2 ideal3 ideal4 source1 in1 out1 fwd1 fb1 in2 out2 fwd2 fb2 "
                  "in3 out3 fwd3 fb3 in4 outk out4 fb4").split()
TONES_VECTORS = ("source1 ideal1 in1 in2 in3 in4 out1 fwd1 fb1 out2 fwd2 fb2 "
                 "out3 fwd3 fb3 outk out4 fb4").split()
NOISE_RECORDS = ("noise_i1.txt", "noise_i2.txt", "noise_i3.txt", "noise_iout.txt")

# Integrator outputs of the four stages in both records
OUTPUTS = {"I1": "out1", "I2": "out2", "I3": "out3", "I4": "outk"}

# Stage bench of each integrator and copy, for the parameter file
STAGES = {"I1": "stage 1 (in_stage, I1, coef1; idle d1 and d2 copies on I1)",
          "I2": "stage 2 (coef1 forward copy, I2, coef2)",
          "I3": "stage 3 (coef2 forward copy, I3, coef3; idle d3 and d4 copies on I3)",
          "I4": "stage 4 (coef3 forward copy, I4, coef4 into the ADC load)"}
COPY_CELLS = {"input": ("in_stage", "I1"), "d1": ("coef1", "I1"), "forward1": ("coef1", "I1"),
              "d2": ("coef2", "I2"), "b": ("coef2", "I2"), "d3": ("coef3", "I3"),
              "forward3": ("coef3", "I3"), "d4": ("coef4", "I4"), "g": ("coef4", "I4")}
PHASE_FREQUENCY = 20e3
OFFSET_WORKERS = 3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(RuntimeError):
    """A simulation that failed or a record that cannot be used."""


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def compose(bench, header, netlist, target):
    """The bench deck with the corner's header and cells included after its title."""
    lines = bench.read_text().splitlines()
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]
    target.write_text("\n".join(text) + "\n")
    return target


def start(deck, folder):
    """Start ngspice on one deck in the run folder."""
    log = open(folder / (deck.stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(deck, folder, running):
    """Wait for a run; return its log, or refuse a failed one."""
    process, handle = running
    status = process.wait()
    handle.close()
    log = folder / (deck.stem + ".log")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"{deck.name}: ngspice failed ({detail}); see {log}")
    error, bound = printed(text, "bias_error_pct"), printed(text, "bias_bound_pct")
    if error > bound:
        raise BenchError(f"{deck.name}: bias {error:.3g}% off the reference bias_cgm "
                         f"(at most {bound:g}%); see {log}")
    return text


def simulate(deck, folder):
    """Run ngspice on one deck in the run folder; return its log."""
    return finish(deck, folder, start(deck, folder))


def printed(log, name):
    """A figure that a deck echoed as name = value."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise BenchError(f"the log has no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"'{name} = {found[-1]}' is not a number")


def columns(path, names, complex_values):
    """Vectors of a wrdata record: the scale, then one array per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    width = 3 if complex_values else 2
    if data.shape[1] != width * len(names):
        raise BenchError(f"{path}: {data.shape[1]} columns, {width * len(names)} expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        first = width * index + 1
        vectors[name] = data[:, first] + 1j * data[:, first + 1] if complex_values else data[:, first]
    return data[:, 0], vectors


# ------------------------------------------------------------------------------
# Linear fits
# ------------------------------------------------------------------------------

def band(frequency):
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if np.count_nonzero(inside) < 4:
        raise BenchError("the ac record has too few points in the fit band")
    return inside


def at(frequency, values, point):
    """Complex value at one frequency, interpolated on the record."""
    return complex(np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag))


def fit_integrator(frequency, transfer):
    """w0, w1 and the excess delay of w0 / ((s + w1) (1 + s delay)), by least squares.

    1/T has the real part (w1 - w^2 delay) / w0 and the imaginary part
    w (1 + w1 delay) / w0 over the fit band; a lead gives a negative delay.
    """
    inside = band(frequency)
    omega = 2 * math.pi * frequency[inside]
    inverse = 1 / transfer[inside]
    slope = float(np.sum(omega * inverse.imag) / np.sum(omega ** 2))
    basis = np.vstack([np.ones_like(omega), omega ** 2]).T
    level, fall = np.linalg.lstsq(basis, inverse.real, rcond=None)[0]
    w0 = 1 / slope
    for _ in range(4):
        w1 = level * w0
        delay = -fall * w0
        w0 = (1 + w1 * delay) / slope
    if not (w0 > 0 and w1 >= 0):
        raise BenchError(f"integrator fit gives w0 = {w0:g}, w1 = {w1:g} rad/s")
    return float(w0), float(w1), float(delay)


def fit_copy(frequency, gain):
    """Gain at 1 kHz and the pole of k / (1 + s/p) from the phase over the fit band."""
    inside = band(frequency)
    omega = 2 * math.pi * frequency[inside]
    lag = np.tan(-np.angle(gain[inside]))
    low = at(frequency, gain, GAIN_FREQUENCY)
    if low.real <= 0:
        raise BenchError(f"copy gain {low:.4g} at 1 kHz: the loop it closes is not negative")
    spread = float(np.sum(omega * lag))
    pole = float(np.sum(omega ** 2) / spread) if spread > 0 else None
    return abs(low), pole


def wired_gains(stages):
    """Copy gains as the records hold them, signed as wired."""
    output = {name: stages[OUTPUTS[name]] for name in OUTPUTS}
    return {
        "input": stages["ideal1"] / stages["source1"],
        "d1": stages["fb1"] / output["I1"],
        "forward1": stages["fwd1"] / output["I1"],
        "d2": stages["fb2"] / output["I2"],
        "b": stages["fwd2"] / output["I2"],
        "d3": stages["fb3"] / output["I3"],
        "forward3": stages["fwd3"] / output["I3"],
        "d4": stages["fb4"] / output["I4"],
        "g": stages["out4"] / output["I4"],
    }


def model_gains(wired):
    """Copy gains of the model's signs from the wired ones.

    Each model state is the integrator output times a sign chosen so that the
    forward copies are positive. The loop copies that lpf4 wires swapped (d2
    from coef2 into I1, d4 from coef4 into I3) change sign here too; each loop
    copy must then come out positive, or its loop would be positive.
    """
    low = {name: wired[name][0].real for name in wired}
    sign = [-math.copysign(1, low["input"])]
    for forward in ("forward1", "b", "forward3"):
        sign.append(-sign[-1] * math.copysign(1, low[forward]))
    s1, s2, s3, s4 = sign
    return {
        "input": -s1 * wired["input"],
        "d1": wired["d1"],
        "d2": -s1 * s2 * wired["d2"],
        "forward1": -s1 * s2 * wired["forward1"],
        "b": -s2 * s3 * wired["b"],
        "d3": wired["d3"],
        "d4": -s3 * s4 * wired["d4"],
        "forward3": -s3 * s4 * wired["forward3"],
        "g": s4 * wired["g"],
    }


def built_ratios(netlist, folder):
    """Built ratio of every copy, read from the corner's mirror netlists."""
    text = pathlib.Path(netlist).read_text()
    cells = {}
    for cell in ("coef1", "coef2", "coef3", "coef4"):
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise BenchError(f"{netlist}: no subcircuit {cell}")
        cells[cell] = folder / f"{cell}.cell.spice"
        cells[cell].write_text(found.group(0) + "\n")

    def ratio(cell, pin):
        return abs(float(coefficients.built_ratio(cells[cell], pin)))

    return {
        "input": 1.0,
        "d1": ratio("coef1", "FBP"), "forward1": ratio("coef1", "FWDP"),
        "d2": ratio("coef2", "FBP"), "b": ratio("coef2", "FWDP"),
        "d3": ratio("coef3", "FBP"), "forward3": ratio("coef3", "FWDP"),
        "d4": ratio("coef4", "FBP"), "g": ratio("coef4", "IOUT"),
    }


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_density(folder, frequency, stages):
    """White density and flicker corner of each node, in A^2/Hz and Hz.

    Each stage's analysis is referred to its own source; the twin's gain takes
    it to the current that its copy delivers at a fixed level. I4 is read at
    the ADC node, so its density holds coef4's output noise and the ADC
    load's, and IOUT's own density is zero.
    """
    nodes = {}
    for index, (name, record) in enumerate(zip(model.INTEGRATORS, NOISE_RECORDS), 1):
        points, found = columns(folder / record, ["density"], False)
        gain = np.abs(stages[f"ideal{index}"] / (stages["source1"] if index == 1 else 1.0))
        density = found["density"] ** 2 * np.interp(points, frequency, gain) ** 2
        slope, white = np.polyfit(1 / points, density, 1)
        if white <= 0:
            raise BenchError(f"noise of {name}: no white floor in the fit")
        nodes[name] = (float(white), max(0.0, float(slope / white)))
    nodes["IOUT"] = (0.0, 0.0)
    return nodes


# ------------------------------------------------------------------------------
# Cubic terms
# ------------------------------------------------------------------------------

def amplitudes(filter_, frequency, stages):
    """Source amplitude of each stage that gives its integrator the filter's level.

    In the filter the copies into an integrator input nearly cancel, so its
    input current is the state over |T|, far below the state itself (I1 takes
    about 0.1 uA of the 1 uA tones at IIN).
    """
    a, inputs, _ = filter_.matrices()
    levels = []
    for tone in TONES:
        s = 2j * math.pi * tone
        states = np.linalg.solve(s * np.eye(len(a)) - a, inputs[:, 0] * model.FULL_SCALE_TONE)
        levels.append(np.abs(states[:4]))
    level = np.mean(levels, axis=0)
    middle = sum(TONES) / 2
    result = []
    for index, name in enumerate(model.INTEGRATORS, 1):
        integrator = filter_.integrators[name]
        node = level[index - 1] * abs(2j * math.pi * middle + integrator.w1) / integrator.w0
        result.append(node / abs(at(frequency, stages[f"ideal{index}"], middle)))
    return result


def products(time, values, low, high):
    """Phasors of the two tones and the two IM3 products of a record."""
    return {point: spectrum.phasor(time, values, point) for point in (low, high, 2 * low - high, 2 * high - low)}


def ratios_of(own, first):
    """Own products over (3/4) X1^2 X2*, the product that a cubic of unit a3 makes."""
    low, high = TONES
    return np.array([own[2 * low - high] / (0.75 * first[low] ** 2 * np.conj(first[high])),
                     own[2 * high - low] / (0.75 * first[high] ** 2 * np.conj(first[low]))])


def cubic(own, first):
    """a3 of a memoryless x + a3 x^3, from the mean real part of both products."""
    return float(np.mean(ratios_of(own, first).real))


def integrator_cubics(own, output, transfer):
    """a3 and b3 of an int_bal by least squares on both products.

    The output cubic a3 gives the ratio a3; the cubic b3 returned to the input
    gives -T(fp) b3, with T against the current its input takes (ideal).
    Returns a3, b3 and the worse relative residual of the two products.
    """
    low, high = TONES
    ratios = ratios_of(own, output)
    basis = np.array([[1.0, -transfer(2 * low - high)], [1.0, -transfer(2 * high - low)]])
    solution = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                               np.concatenate([ratios.real, ratios.imag]), rcond=None)[0]
    residual = np.abs(basis @ solution - ratios) / np.abs(ratios)
    return float(solution[0]), float(solution[1]), float(np.max(residual))


def cubics(time, tones, frequency, stages, wired):
    """Cubic terms of every integrator and copy from the tones record.

    An integrator's own products are its output's less what its input's
    products make through its transfer against the current delivered at its
    input; a copy's are its output's over its gain less its input's.
    """
    low, high = TONES
    spectra = {name: products(time, values, low, high) for name, values in tones.items()}
    result = {}

    for index, name in enumerate(model.INTEGRATORS, 1):
        output = spectra[OUTPUTS[name]]
        delivered = spectra[f"in{index}"]
        through = -stages[OUTPUTS[name]] / stages[f"in{index}"]
        ideal = -stages[OUTPUTS[name]] / stages[f"ideal{index}"]
        own = {point: output[point] + at(frequency, through, point) * delivered[point] for point in output}
        result[("integrator", name)] = integrator_cubics(own, output, lambda point: at(frequency, ideal, point))

    sources = {"input": "source1", "d1": "I1", "forward1": "I1", "d2": "I2", "b": "I2",
               "d3": "I3", "forward3": "I3", "d4": "I4", "g": "I4"}
    records = {"input": "ideal1", "d1": "fb1", "forward1": "fwd1", "d2": "fb2", "b": "fwd2",
               "d3": "fb3", "forward3": "fwd3", "d4": "fb4", "g": "out4"}
    for name, source in sources.items():
        entering = spectra["source1"] if source == "source1" else spectra[OUTPUTS[source]]
        leaving = spectra[records[name]]
        own = {point: leaving[point] / at(frequency, wired[name], point) - entering[point] for point in leaving}
        result[("copy", name)] = cubic(own, entering)
    return result


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def table(integrators, ratios, gains, cubic_terms, noise, sigma=None):
    parameters = {"integrator": {}, "copy": {}, "node": {}}
    for name, (w0, w1, delay) in integrators.items():
        a3, b3, _ = cubic_terms[("integrator", name)]
        parameters["integrator"][name] = {"w0": w0, "w1": w1, "delay": delay, "a3": a3, "b3": b3}
    for name, (gain, pole) in gains.items():
        entry = {"ratio": ratios[name], "gain_error": gain / ratios[name], "a3": cubic_terms[("copy", name)]}
        if pole is not None:
            entry["pole"] = pole
        parameters["copy"][name] = entry
    for name, (white, corner) in noise.items():
        parameters["node"][name] = {"noise_density": white, "flicker_corner": corner}
        if sigma is not None:
            parameters["node"][name]["offset_sigma"] = sigma[name]
    return parameters


def source(group, name, key, cubic=True):
    """The stage bench and measurement that a parameter comes from."""
    if not cubic and key in ("a3", "b3"):
        return "not fitted: linear fit only (python3 -m cayo.fit --linear), no tones bench"
    band = f"{FIT_BAND[0] / 1e3:g} to {FIT_BAND[1] / 1e3:g} kHz"
    if group == "integrator":
        stage = STAGES[name].split(" (")[0]
        if key in ("w0", "w1", "delay"):
            return f"model_linear {stage}: ac of OUT against the twin's current, fit {band}"
        return f"model_tones {stage}: IM3 products of OUT and of the current into its input"
    if group == "copy":
        cell, integrator = COPY_CELLS[name]
        stage = STAGES[integrator].split(" (")[0]
        if key == "ratio":
            return "unity: in_stage has no ratio" if name == "input" else f"{cell} netlist: built unit counts"
        if key == "gain_error":
            return f"model_linear {stage}: {cell} copy over its input at {GAIN_FREQUENCY / 1e3:g} kHz, over ratio"
        if key == "pole":
            return f"model_linear {stage}: {cell} copy's phase, fit {band}"
        return f"model_tones {stage}: {cell} copy's IM3 products less its input's"
    if key == "offset_sigma":
        return f"model_offset: {len(OFFSET_SEEDS)} mismatch samples, DC input that nulls each integrator"
    if name == "IOUT":
        return "none: I4's density is read at the ADC node and holds coef4's output noise"
    stage = STAGES[name].split(" (")[0]
    return f"model_linear {stage}: .noise at the integrator input, white floor and 1/f corner"


def write_table(parameters, path, corner, with_offsets=False, cubic=True):
    lines = ["# Generated by cayo/fit.py (the model bench) at corner " + corner + "; do not edit.",
             "# Each value names the stage bench of bench/model_stages.cir and the measurement",
             "# it comes from."]
    for name, stage in STAGES.items():
        lines.append(f"#   {name}: {stage}")
    if with_offsets:
        lines.append(f"# Offsets from {len(OFFSET_SEEDS)} mismatch samples of the stage benches (nA).")
    else:
        lines.append(f"# No offsets: mismatch is sampled at corner {OFFSET_CORNER} with --offset "
                     "(make model-offset).")
    lines.append("")
    for group in ("integrator", "copy", "node"):
        for name, entry in parameters[group].items():
            lines.append(f"[{group}.{name}]")
            width = max(len(key) for key in entry)
            lines += [f"{key:<{width}} = {value:<13.6e}  # {source(group, name, key, cubic)}" for key, value in entry.items()]
            lines.append("")
    path.write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this as signoff's model bench")
    return [os.environ[name] for name in names]


def settings(path, level, trims, tones, tone_input, slopes=(1.0,) * 4):
    values = {"level": level, "tone_input": tone_input}
    values.update({f"trim{index}": trim for index, trim in enumerate(trims, 1)})
    values.update({f"tone{index}": tone for index, tone in enumerate(tones, 1)})
    lines = [f".param {name} = {value:.9e}\n" for name, value in values.items()]
    lines += [f".csparam slope{index} = {slope:.9e}\n" for index, slope in enumerate(slopes, 1)]
    path.write_text("".join(lines))


def nodeset(record, target):
    """The nominal operating point, written by wrnodev as .ic, as a .nodeset."""
    try:
        lines = [line for line in pathlib.Path(record).read_text().splitlines() if line.startswith(".ic ")]
    except OSError as error:
        raise BenchError(f"cannot read {record}: {error.strerror}")
    if not lines:
        raise BenchError(f"{record}: no node voltages")
    target.write_text("".join(".nodeset " + line[4:] + "\n" for line in lines))


def mismatch_header(header, seed, target):
    """The corner's header with mismatch on and a seed of its own."""
    text = pathlib.Path(header).read_text()
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    seeded, seeds = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", switched, flags=re.MULTILINE)
    if count != 1 or seeds != 1:
        raise BenchError(f"{header}: no single MC_MM_SWITCH=0 and seed line to set for mismatch")
    target.write_text(seeded)
    return target


def offsets(folder, header, netlist, level, trims, slopes, stages):
    """Offset sigma of each node in nA, from the mismatch samples.

    The DC input that nulls a stage's integrator, through its source's copy,
    is the error that the node carries; IOUT's is coef4's residue with x4
    nulled.
    """
    gains = [abs(stages[f"ideal{index}"][0] / (stages["source1"][0] if index == 1 else 1.0))
             for index in range(1, 5)]
    def prepare(seed):
        sample = folder / f"offset_{seed}"
        sample.mkdir(exist_ok=True)
        (sample / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        settings(sample / "stage_settings.spice", level, trims, [0.0] * 4, 0.0, slopes)
        nodeset(folder / "nominal_nodes.txt", sample / "stage_nodeset.spice")
        seeded = mismatch_header(header, seed, sample / "header.spice")
        return sample, compose(OFFSET_DECK, seeded, netlist, sample / "model_offset.spice")

    def read(seed, sample, log):
        for index in range(1, 5):
            left = printed(log, f"stage{index}_residue_na") / slopes[index - 1]
            if abs(left) > OFFSET_TOLERANCE_NA:
                raise BenchError(f"seed {seed}: stage {index} left {left:.3g} nA at its input "
                                 f"({sample / 'model_offset.log'})")
        return ([-printed(log, f"trim{index}") * 1e9 * gains[index - 1] for index in range(1, 5)]
                + [printed(log, "iout_residue_na")])

    # Samples run OFFSET_WORKERS at a time, beside the tones deck
    errors = []
    for first in range(0, len(OFFSET_SEEDS), OFFSET_WORKERS):
        batch = OFFSET_SEEDS[first:first + OFFSET_WORKERS]
        decks = {seed: prepare(seed) for seed in batch}
        running = {seed: start(deck, sample) for seed, (sample, deck) in decks.items()}
        logs = {}
        for seed, (sample, deck) in decks.items():
            try:
                logs[seed] = finish(deck, sample, running[seed])
            except BenchError as error:
                logs[seed] = error
        for seed, (sample, deck) in decks.items():
            if isinstance(logs[seed], BenchError):
                raise logs[seed]
            errors.append(read(seed, sample, logs[seed]))
    sigma = np.std(np.array(errors), axis=0, ddof=1)
    return dict(zip(model.NODES, (float(value) for value in sigma)))


def run(folder, header, netlist, corner, sample_offsets=False, cubic=True):
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    # the filter's own ac deck on the same netlist, beside the stage benches
    filter_deck = compose(FILTER_DECK, header, netlist, folder / "filter_ac.spice")
    filter_run = start(filter_deck, folder)
    try:
        figures = fit(folder, header, netlist, corner, sample_offsets, cubic)
    except BaseException:
        filter_run[0].wait()
        filter_run[1].close()
        raise
    transistors = printed(finish(filter_deck, folder, filter_run), "cutoff_khz")
    error = abs(figures["model_cutoff_khz"] / transistors - 1) * 100
    return {"cutoff_khz": transistors, "cutoff_err_pct": error, **figures}


def fit(folder, header, netlist, corner, sample_offsets=False, cubic=True):
    """Model figures and the parameter file from the stage benches."""

    # linear bench
    settings(folder / "stage_settings.spice", LOAD_LEVEL_GUESS, [0.0] * 4, [0.0] * 4, 0.0)
    log = simulate(compose(LINEAR_DECK, header, netlist, folder / "model_linear.spice"), folder)
    level = printed(log, "load_level_v")
    trims = [printed(log, f"trim{index}") for index in range(1, 5)]
    slopes = [printed(log, f"slope{index}") for index in range(1, 5)]
    frequency, stages = columns(folder / "model_stages.txt", LINEAR_VECTORS, True)

    transfers = {name: -stages[OUTPUTS[name]] / stages[f"ideal{index}"]
                 for index, name in enumerate(model.INTEGRATORS, 1)}
    integrators = {name: fit_integrator(frequency, transfers[name]) for name in model.INTEGRATORS}
    wired = wired_gains(stages)
    signed = model_gains(wired)
    gains = {name: fit_copy(frequency, values) for name, values in signed.items()}
    ratios = built_ratios(netlist, folder)
    noise = noise_density(folder, frequency, stages)

    linear_terms = {("integrator", name): (0.0, 0.0, 0.0) for name in model.INTEGRATORS}
    linear_terms.update({("copy", name): 0.0 for name in model.COPIES})
    linear = model.parse(table(integrators, ratios, gains, linear_terms, noise), "linear fit")

    # tones bench at the filter's own levels, beside the offset samples
    if cubic:
        tones = amplitudes(linear, frequency, stages)
        settings(folder / "stage_settings.spice", level, trims, tones, model.FULL_SCALE_TONE)
        deck = compose(TONES_DECK, header, netlist, folder / "model_tones.spice")
        running = start(deck, folder)
        try:
            sigma = (offsets(folder, header, netlist, level, trims, slopes, stages)
                     if sample_offsets else None)
        finally:
            finish(deck, folder, running)
        time, records = columns(folder / "model_tones.txt", TONES_VECTORS, False)
        terms = cubics(time, records, frequency, stages, wired)
    else:
        sigma = (offsets(folder, header, netlist, level, trims, slopes, stages)
                 if sample_offsets else None)
        terms = linear_terms

    parameters = table(integrators, ratios, gains, terms, noise, sigma)
    write_table(parameters, folder / "model_params.toml", corner, sigma is not None, cubic)
    filter_ = model.load(folder / "model_params.toml")

    figures = {"model_cutoff_khz": filter_.cutoff() / 1e3}
    if cubic:
        figures["model_im3_dbc"] = filter_.im3(model.FULL_SCALE_TONE, *TONES)
    figures["model_noise_na"] = filter_.noise_rms() * 1e9
    if sigma is not None:
        figures["model_offset_3sigma_na"] = 3 * filter_.offset_sigma() * 1e9
        figures.update({f"{name.lower()}_offset_sigma_na": value for name, value in sigma.items()})
    for name, (w0, w1, delay) in integrators.items():
        figures[f"{name.lower()}_w0_krad"] = w0 / 1e3
        figures[f"{name.lower()}_w1_ratio"] = w1 / w0
        figures[f"{name.lower()}_delay_ns"] = delay * 1e9
        if cubic:
            figures[f"{name.lower()}_cubic_residual"] = terms[("integrator", name)][2]
    for name, (gain, pole) in gains.items():
        figures[f"{name}_gain_error"] = gain / ratios[name]
        figures[f"{name}_phase_20k_deg"] = math.degrees(np.angle(at(frequency, signed[name], PHASE_FREQUENCY)))
        if pole is not None:
            figures[f"{name}_pole_mrad"] = pole / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.fit")
    parser.add_argument("--offset", action="store_true",
                        help=f"also run the {len(OFFSET_SEEDS)} mismatch samples (corner {OFFSET_CORNER} only)")
    parser.add_argument("--linear", action="store_true",
                        help="skip the tones bench: cubic terms 0, no IM3 figures")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, corner = environment()
        if arguments.offset and corner != OFFSET_CORNER:
            raise BenchError(f"mismatch samples are drawn at corner {OFFSET_CORNER} only, not {corner}")
        figures = run(folder, header, netlist, corner, arguments.offset, not arguments.linear)
    except (BenchError, model.ParameterError, spectrum.RecordError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
