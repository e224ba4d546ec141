# ------------------------------------------------------------------------------
# coefficients.py : leapfrog mirror ratios for damped PSTI integrators
# ------------------------------------------------------------------------------
"""Mirror ratios d1 to d4 of the two biquad loops.

Each integrator is taken as damped, T(s) = w0 / (s + w1) ("Companding Analog
Filters in CMOS Technology", Section 4.2, equation 28). A loop of two such
integrators with local feedback da and loop feedback db has the denominator

    s^2 + (2 w1 + da w0) s + (w1^2 + da w0 w1 + db w0^2)

which is matched to s^2 + (wc / Q) s + wc^2 of one Butterworth section.
"""

import argparse
import math
import pathlib
import sys
from fractions import Fraction

import numpy as np

BUTTERWORTH_Q = (1 / (2 * math.cos(math.pi / 8)), 1 / (2 * math.cos(3 * math.pi / 8)))


# ------------------------------------------------------------------------------
# Section coefficients
# ------------------------------------------------------------------------------

def section(w0, w1, wc, q):
    """Local (da) and loop (db) feedback of one section."""
    da = (wc / q - 2 * w1) / w0
    db = (wc ** 2 - w1 ** 2 - da * w0 * w1) / w0 ** 2
    return da, db


def design(w0, w1, fc):
    """d1 to d4 and the gain scale that brings the filter to 0 dB."""
    wc = 2 * math.pi * fc
    d1, d2 = section(w0, w1, wc, BUTTERWORTH_Q[0])
    d3, d4 = section(w0, w1, wc, BUTTERWORTH_Q[1])
    if min(d1, d2, d3, d4) <= 0:
        raise ValueError("damping too large for this cutoff: a coefficient is not positive")
    section_gain = (w0 / wc) ** 2
    return {"d1": d1, "d2": d2, "d3": d3, "d4": d4,
            "dc_gain": section_gain ** 2, "scale": 1 / section_gain ** 2}


def response(w0, w1, coefficients, frequencies):
    """Filter response built from the damped integrators and the loops."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    t = w0 / (s + w1)
    first = t ** 2 / (1 + coefficients["d1"] * t + coefficients["d2"] * t ** 2)
    second = t ** 2 / (1 + coefficients["d3"] * t + coefficients["d4"] * t ** 2)
    return coefficients["scale"] * first * second


def butterworth(fc, frequencies):
    s = 2j * math.pi * np.asarray(frequencies, dtype=float) / (2 * math.pi * fc)
    result = np.ones_like(s)
    for q in BUTTERWORTH_Q:
        result = result / (s ** 2 + s / q + 1)
    return result


# ------------------------------------------------------------------------------
# Unit-device ratios
# ------------------------------------------------------------------------------

def unit_ratio(value, input_units):
    """Output units, for an input of input_units, nearest to value."""
    output_units = max(1, round(value * input_units))
    return Fraction(output_units, input_units)


def error_pct(chosen, computed):
    return 100 * (float(chosen) / computed - 1)


def table(w0, w1, fc, chosen):
    """Rows of name, computed, chosen units, chosen value, error in percent."""
    computed = design(w0, w1, fc)
    rows = []
    for name in ("d1", "d2", "d3", "d4"):
        ratio = chosen[name]
        rows.append((name, computed[name], f"{ratio.numerator}/{ratio.denominator}",
                     float(ratio), error_pct(ratio, computed[name])))
    return rows


# ------------------------------------------------------------------------------
# Ratios as built, read from the mirror netlists
# ------------------------------------------------------------------------------

def devices(path):
    """Drain, gate and mult of every MOS device of a flat cell netlist."""
    found = []
    lines = pathlib.Path(path).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        mult = next((int(word.split("=")[1]) for word in words if word.startswith("mult=")), None)
        if mult is None:
            raise ValueError(f"{path}: {words[0]} has no mult")
        found.append({"name": words[0], "drain": words[1], "gate": words[2], "mult": mult})
    return found


def built_ratio(path, output):
    """Signed current gain from IN to one output pin of a coefficient mirror.

    Negative outputs are nmos copies of the input diode (gate IN); positive ones
    are pmos copies of the pmos diode pgate, which an nmos copy of the input
    feeds. A copy either drives the pin itself or sits under a cascode whose
    source is the pin's name with _n (nmos) or _p (pmos).
    """
    table = devices(path)

    def matches(drains, gate):
        return [device for device in table if device["drain"] in drains and device["gate"] == gate]

    def single(drains, gate):
        found = matches(drains, gate)
        if len(found) != 1:
            raise ValueError(f"{path}: no single device with drain {' or '.join(drains)} and gate {gate}")
        return found[0]["mult"]

    name = output.lower()
    sinks = matches((output, name + "_n"), "IN")
    sources = matches((output, name + "_p"), "pgate")
    if len(sinks) + len(sources) != 1:
        raise ValueError(f"{path}: {output} has {len(sinks)} nmos and {len(sources)} pmos copies, one expected")
    unit_input = single(("in_n",), "IN")
    if sinks:
        return -Fraction(sinks[0]["mult"], unit_input)
    copy = Fraction(single(("copy_n",), "IN"), unit_input)
    return copy * Fraction(sources[0]["mult"], single(("copy_p",), "pgate"))


def write_table(path, w0, w1, fc, netlists):
    """The chosen feedback ratios against the computed ones, as reST."""
    computed = design(w0, w1, fc)
    cells = {"d1": "coef1", "d2": "coef2", "d3": "coef3", "d4": "coef4"}
    lines = [
        ".. Generated by cayo/coefficients.py (make coefficients); do not edit.",
        "",
        "Mirror ratios",
        "=============",
        "",
        f"The ratios are computed for w0 = {w0 / 1e3:.2f} krad/s and w1 = {w1 / 1e3:.3f} krad/s,",
        "fitted by the core bench at typical on the extracted int_bal",
        "(``signoff sim signoff/lowpass.toml core --corner tt``), and a cutoff of",
        f"{fc / 1e3:.1f} kHz. The built ratios are read from the mirror netlists",
        "(magnitude of the FBP output over the input).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Ratio",
        "     - Cell",
        "     - Computed",
        "     - Built",
        "     - Error (%)",
    ]
    for name, cell in cells.items():
        ratio = abs(built_ratio(pathlib.Path(netlists) / f"{cell}.spice", "FBP"))
        lines += [f"   * - {name}", f"     - {cell}", f"     - {computed[name]:.4f}",
                  f"     - {ratio.numerator}/{ratio.denominator} = {float(ratio):.4f}",
                  f"     - {error_pct(ratio, computed[name]):+.2f}"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.coefficients")
    parser.add_argument("--w0", type=float, required=True, help="rad/s, balanced drive")
    damping = parser.add_mutually_exclusive_group(required=True)
    damping.add_argument("--w1", type=float, help="rad/s")
    damping.add_argument("--w1-ratio", type=float, help="w1 / w0")
    parser.add_argument("--fc", type=float, default=18.44e3, help="Hz")
    parser.add_argument("--units", type=int, default=13, help="input units of each mirror")
    parser.add_argument("--table", help="write the reST table of built ratios here")
    parser.add_argument("--netlists", default="build/netlist")
    arguments = parser.parse_args(argv)
    if arguments.w1 is None:
        arguments.w1 = arguments.w1_ratio * arguments.w0
    try:
        computed = design(arguments.w0, arguments.w1, arguments.fc)
    except ValueError as error:
        print(f"coefficients: {error}", file=sys.stderr)
        return 1
    for name in ("d1", "d2", "d3", "d4"):
        ratio = unit_ratio(computed[name], arguments.units)
        print(f"{name} = {computed[name]:.4f}   units {ratio.numerator}/{ratio.denominator}"
              f"   error {error_pct(ratio, computed[name]):+.2f} %")
    print(f"dc_gain = {computed['dc_gain']:.4f}")
    if arguments.table:
        try:
            write_table(arguments.table, arguments.w0, arguments.w1, arguments.fc, arguments.netlists)
        except (OSError, ValueError) as error:
            print(f"coefficients: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
