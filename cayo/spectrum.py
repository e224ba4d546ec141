# ------------------------------------------------------------------------------
# spectrum.py : coherent tone and IM3 measurement of transient records
# ------------------------------------------------------------------------------
"""Tone amplitudes from coherently sampled transient records.

A record is uniformly sampled and holds an integer number of periods of every
tone that is measured, so each tone falls exactly on one DFT bin and no window
is needed. Records that break either rule are refused, never measured.
"""

import argparse
import math
import sys

import numpy as np

MIN_POINTS = 64
STEP_TOLERANCE = 1e-3
CYCLE_TOLERANCE = 1e-3
PRESENCE = 0.01


class RecordError(ValueError):
    """The record cannot be measured."""


# ------------------------------------------------------------------------------
# Reading records
# ------------------------------------------------------------------------------

def read_record(path, column=1):
    """Read an ngspice wrdata file: time in column 0, values after it."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    raise RecordError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if not rows:
        raise RecordError(f"{path}: empty record")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise RecordError(f"{path}: rows of unequal length")
    if column >= width:
        raise RecordError(f"{path}: no column {column} (the file has {width})")
    data = np.array(rows)
    return data[:, 0], data[:, column]


def check_record(time, value):
    """Refuse short, non-finite or non-uniform records; return the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise RecordError("time and value differ in shape")
    if len(time) < MIN_POINTS:
        raise RecordError(f"record too short: {len(time)} points, {MIN_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("record holds a value that is not finite")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError("record is not uniformly sampled (linearize it first)")
    return step


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def phasor(time, value, frequency):
    """Complex peak amplitude of one tone, which must lie on a DFT bin of the record."""
    step = check_record(time, value)
    count = len(time)
    length = count * step
    cycles = frequency * length
    if frequency <= 0 or frequency >= 0.5 / step:
        raise RecordError(f"{frequency:g} Hz is outside 0 to {0.5 / step:g} Hz")
    if cycles < 1 - CYCLE_TOLERANCE:
        raise RecordError(f"record too short for {frequency:g} Hz: {cycles:.3f} periods")
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise RecordError(f"record is not coherent at {frequency:g} Hz: {cycles:.4f} periods")
    samples = np.asarray(value, dtype=float)
    samples = samples - np.mean(samples)
    phase = 2 * math.pi * round(cycles) * np.arange(count) / count
    return 2 * complex(np.sum(samples * np.exp(-1j * phase))) / count


def tone(time, value, frequency):
    """Peak amplitude of one tone, which must lie on a DFT bin of the record."""
    return abs(phasor(time, value, frequency))


def level(value):
    """Peak of a sine with the record's own AC power."""
    samples = np.asarray(value, dtype=float)
    return math.sqrt(2) * float(np.std(samples))


def present_tone(time, value, frequency, name, floor=0.0):
    """Amplitude of a tone that must carry a fair share of the record.

    A dead output leaves a flat record, or one of rounding noise, whose tones
    would otherwise give an infinite or arbitrary ratio. The floor refuses a
    tone that is present but far below the amplitude the bench applied.
    """
    amplitude = tone(time, value, frequency)
    own = level(value)
    if own == 0:
        raise RecordError(f"{name} record is flat: no {frequency:g} Hz tone")
    if amplitude < PRESENCE * own:
        raise RecordError(f"{name} record has no {frequency:g} Hz tone "
                          f"({amplitude:.3g} against a level of {own:.3g})")
    if amplitude < floor:
        raise RecordError(f"{name} record: the {frequency:g} Hz tone is {amplitude:.3g}, "
                          f"under the floor of {floor:.3g}")
    return amplitude


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise RecordError(f"ratio {ratio:g} has no finite level in dB")
    return 20 * math.log10(ratio)


def im3(time, value, first, second, floor=0.0):
    """Worse IM3 product in dBc, each product against the nearer tone."""
    if first == second:
        raise RecordError("the two tones are equal")
    low, high = sorted((first, second))
    products = {2 * low - high: low, 2 * high - low: high}
    worst = -math.inf
    for product, nearer in products.items():
        reference = present_tone(time, value, nearer, "two-tone", floor)
        worst = max(worst, decibels(tone(time, value, product) / reference))
    return worst


def gain(time, source, response, frequency, passband=True):
    """Gain in dB of one tone from the source record to the response record.

    A passband tone must be present at the output; a stopband tone may be
    small there, but never exactly absent.
    """
    applied = present_tone(time, source, frequency, "source")
    if passband:
        floor = PRESENCE * applied
        return decibels(present_tone(time, response, frequency, "response", floor) / applied)
    return decibels(tone(time, response, frequency) / applied)


# ------------------------------------------------------------------------------
# Command line (bench post scripts)
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.spectrum")
    commands = parser.add_subparsers(dest="command", required=True)

    two_tone = commands.add_parser("im3", help="worse IM3 product of a two-tone record")
    two_tone.add_argument("record")
    two_tone.add_argument("--f1", type=float, required=True)
    two_tone.add_argument("--f2", type=float, required=True)
    two_tone.add_argument("--column", type=int, default=1)
    two_tone.add_argument("--name", default="im3_dbc")
    two_tone.add_argument("--floor", type=float, default=0.0,
                          help="least amplitude of each tone at the output")

    tones = commands.add_parser("gain", help="gain and rejection of tones, input to output")
    tones.add_argument("record", help="columns: time, input, output (wrdata, wr_singlescale)")
    tones.add_argument("--pass", dest="passband", type=float, required=True)
    tones.add_argument("--stop", type=float, required=True)
    tones.add_argument("--pass-name", default="gain_db")
    tones.add_argument("--stop-name", default="rejection_db")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "im3":
            time, value = read_record(arguments.record, arguments.column)
            level = im3(time, value, arguments.f1, arguments.f2, arguments.floor)
            print(f"{arguments.name} = {level:.3f}")
        else:
            time, source = read_record(arguments.record, 1)
            _, response = read_record(arguments.record, 2)
            passband = gain(time, source, response, arguments.passband)
            rejection = -gain(time, source, response, arguments.stop, passband=False)
            print(f"{arguments.pass_name} = {passband:.4f}")
            print(f"{arguments.stop_name} = {rejection + 0.0:.3f}")
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
