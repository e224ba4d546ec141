# ------------------------------------------------------------------------------
# plots.py : response plots of the typical benches for the documents
# ------------------------------------------------------------------------------
"""Plots the records that the ac and step benches write at typical."""

import argparse
import pathlib
import sys

import numpy as np

from cayo import coefficients


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 16:
        raise ValueError(f"{path}: not a usable record")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.plots")
    parser.add_argument("--ac", required=True, help="ac_response.txt of the ac bench")
    parser.add_argument("--step", required=True, help="step_record.txt of the step bench")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--fc", type=float, default=18.44e3)
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        frequency, magnitude = load(arguments.ac)
        time, current = load(arguments.step)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # magnitude against the Butterworth prototype
    ideal = np.abs(coefficients.butterworth(arguments.fc, frequency))
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency, 20 * np.log10(magnitude), label="lpf4, extracted int_bal, tt")
    axes.semilogx(frequency, 20 * np.log10(ideal), "--", label=f"Butterworth, {arguments.fc / 1e3:.1f} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("IOUT / IIN (dB)")
    axes.set_ylim(-80, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "ac_tt.png")

    # step response, from the step on
    start = time >= 290e-6
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot((time[start] - 300e-6) * 1e6, current[start] * 1e9)
    axes.set_xlabel("time after the 0.2 uA input step (us)")
    axes.set_ylabel("IOUT (nA)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
