# ------------------------------------------------------------------------------
# spectrum.py : coherent tone, IM3 and product levels of records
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
PRESENCE = 0.1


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

    Each DFT bin of white noise holds about 2 / sqrt(N) of the record's level
    (3% for 4000 points), so a tone must carry a tenth of it to count.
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


def product_plan(first, second):
    """Name and frequency of each product up to third order, in the given tone order."""
    if first <= 0 or second <= 0 or first == second:
        raise RecordError("the two tones must be positive and unequal")
    difference = "im2_f2_minus_f1" if second > first else "im2_f1_minus_f2"
    return [
        (difference, abs(second - first)),
        ("im3_2f1_minus_f2", abs(2 * first - second)),
        ("im3_2f2_minus_f1", abs(2 * second - first)),
        ("hd2_f1", 2 * first),
        ("im2_f1_plus_f2", first + second),
        ("hd2_f2", 2 * second),
        ("hd3_f1", 3 * first),
        ("im3_2f1_plus_f2", 2 * first + second),
        ("im3_f1_plus_2f2", first + 2 * second),
        ("hd3_f2", 3 * second),
    ]


def products(time, value, first, second, floor=0.0, edge=20e3):
    """Every product up to third order in dBc against the larger tone.

    Returns a list of (name, level) in the order of product_plan. A product
    that lands on a tone, on another product or above the band edge would
    be read wrongly or not at all, so such tone pairs are refused.
    """
    plan = product_plan(first, second)
    step = check_record(time, value)
    resolution = 1 / (len(time) * step)
    places = [first, second] + [frequency for _, frequency in plan]
    for index, place in enumerate(places):
        if any(abs(place - other) < 0.5 * resolution for other in places[index + 1:]):
            raise RecordError(f"{place:g} Hz holds a tone and a product, or two products")
        if place < 0.5 * resolution:
            raise RecordError("a product falls at DC")
    for name, frequency in plan:
        if frequency > edge:
            raise RecordError(f"{name} at {frequency:g} Hz lies above the band edge of {edge:g} Hz")

    reference = max(present_tone(time, value, first, "two-tone", floor),
                    present_tone(time, value, second, "two-tone", floor))
    return [(name, decibels(tone(time, value, frequency) / reference)) for name, frequency in plan]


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

    every = commands.add_parser("products", help="every product to third order of a two-tone record")
    every.add_argument("record")
    every.add_argument("--f1", type=float, required=True)
    every.add_argument("--f2", type=float, required=True)
    every.add_argument("--column", type=int, default=1)
    every.add_argument("--edge", type=float, default=20e3, help="band edge in Hz")
    every.add_argument("--floor", type=float, default=0.0,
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
        elif arguments.command == "products":
            time, value = read_record(arguments.record, arguments.column)
            levels = products(time, value, arguments.f1, arguments.f2,
                              arguments.floor, arguments.edge)
            for name, level in levels:
                print(f"{name}_dbc = {level:.3f}")
            print(f"products_worst_dbc = {max(level for _, level in levels):.3f}")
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
