# ------------------------------------------------------------------------------
# plots.py : typical curves of the datasheet from bench records
# ------------------------------------------------------------------------------
"""Draws the datasheet's curves from the records of `signoff sim` runs."""

import argparse
import pathlib
import re
import sys

import numpy as np

from cayo import coefficients, spectrum

CORNERS        = ("tt", "ss_cold", "ff_hot")
COLOURS        = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NETLIST        = "lpf4, extracted int_bal"
SIZE           = (6, 3.6)
STEP_AT        = 300e-6
TONES          = (5e3, 5.5e3)
SPECTRUM_TOP   = 30e3
SPECTRUM_FLOOR = -130.0
SPOTS          = (1e3, 10e3)


# ------------------------------------------------------------------------------
# Runs and records
# ------------------------------------------------------------------------------

def run_folder(runs, bench, corner):
    """Folder of one run under the --out folder of its bench."""
    return pathlib.Path(runs) / bench / "spec" / bench / corner


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 16:
        raise ValueError(f"{path}: not a usable record")
    return data[:, 0], data[:, 1]


def printed(folder, name):
    """A figure that the deck printed as "name = number" in its run.log."""
    path = pathlib.Path(folder) / "run.log"
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(path.read_text())
    if not found:
        raise ValueError(f"{path}: {name} was not printed")
    return float(found[-1])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(pyplot):
    return pyplot.subplots(figsize=SIZE, dpi=100)


def save(pyplot, handle, path):
    handle.tight_layout()
    handle.savefig(path)
    pyplot.close(handle)


def magnitude_tt(pyplot, runs, fc, path):
    frequency, magnitude = load(run_folder(runs, "ac", "tt") / "ac_response.txt")
    ideal = np.abs(coefficients.butterworth(fc, frequency))
    handle, axes = figure(pyplot)
    axes.semilogx(frequency, 20 * np.log10(magnitude), label=f"{NETLIST}, tt")
    axes.semilogx(frequency, 20 * np.log10(ideal), "--", label=f"Butterworth, {fc / 1e3:.1f} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("IOUT / IIN (dB)")
    axes.set_ylim(-80, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(pyplot, handle, path)


def step_tt(pyplot, runs, path):
    time, current = load(run_folder(runs, "step", "tt") / "step_record.txt")
    start = time >= STEP_AT - 10e-6
    handle, axes = figure(pyplot)
    axes.plot((time[start] - STEP_AT) * 1e6, current[start] * 1e9, label=f"{NETLIST}, tt")
    axes.set_xlabel("time after the 0.2 uA input step (us)")
    axes.set_ylabel("IOUT (nA)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    save(pyplot, handle, path)


def magnitude_corners(pyplot, runs, fc, path):
    handle, axes = figure(pyplot)
    for corner in CORNERS:
        folder = run_folder(runs, "ac", corner)
        frequency, magnitude = load(folder / "ac_response.txt")
        cutoff = printed(folder, "cutoff_khz") * 1e3
        ideal = np.abs(coefficients.butterworth(cutoff, frequency))
        colour = COLOURS[corner]
        axes.semilogx(frequency, 20 * np.log10(magnitude), color=colour, linewidth=1.8,
                      alpha=0.6, label=f"{corner}, {cutoff / 1e3:.2f} kHz")
        axes.semilogx(frequency, 20 * np.log10(ideal), "--", color=colour, linewidth=0.8)
    ideal = np.abs(coefficients.butterworth(fc, frequency))
    axes.semilogx(frequency, 20 * np.log10(ideal), ":", color="tab:green", linewidth=1.5,
                  label=f"Butterworth at FC, {fc / 1e3:.2f} kHz")
    axes.plot([], [], "--", color="grey", linewidth=0.8, label="Butterworth at each cutoff")
    axes.set_title(f"{NETLIST}, three corners", fontsize=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("IOUT / IIN (dB)")
    axes.set_xlim(100, 1e6)
    axes.set_ylim(-80, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(pyplot, handle, path)


def step_corners(pyplot, runs, path):
    handle, axes = figure(pyplot)
    for corner in CORNERS:
        folder = run_folder(runs, "step", corner)
        time, current = load(folder / "step_record.txt")
        overshoot = printed(folder, "overshoot_pct")
        start = time >= STEP_AT - 10e-6
        axes.plot((time[start] - STEP_AT) * 1e6, current[start] * 1e9, color=COLOURS[corner],
                  label=f"{corner}, overshoot {overshoot:.1f} %")
    axes.set_title(f"{NETLIST}, three corners", fontsize=10)
    axes.set_xlabel("time after the 0.2 uA input step (us)")
    axes.set_ylabel("IOUT (nA)")
    axes.set_xlim(-10, 250)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(pyplot, handle, path)


def two_tone_tt(pyplot, runs, path):
    time, current = spectrum.read_record(run_folder(runs, "im3", "tt") / "im3_record.txt")
    step = spectrum.check_record(time, current)
    length = len(time) * step
    low, high = TONES
    reference = {tone: spectrum.present_tone(time, current, tone, "two-tone") for tone in TONES}

    # every DFT bin up to the top of the plot, one tone() call each
    bins = np.arange(1, int(SPECTRUM_TOP * length) + 1) / length
    amplitude = np.array([spectrum.tone(time, current, frequency) for frequency in bins])
    level = 20 * np.log10(np.maximum(amplitude / reference[low], 10 ** (SPECTRUM_FLOOR / 20)))

    handle, axes = figure(pyplot)
    axes.vlines(bins / 1e3, SPECTRUM_FLOOR, level, color="tab:blue", linewidth=1.2,
                label=f"{NETLIST}, tt")
    products = {2 * low - high: low, 2 * high - low: high}
    for (product, nearer), side in zip(products.items(), (-1, 1)):
        dbc = spectrum.decibels(spectrum.tone(time, current, product) / reference[nearer])
        axes.plot(product / 1e3, dbc, "v", color="tab:red", markersize=6)
        axes.annotate(f"{dbc:.1f}", (product / 1e3, dbc), textcoords="offset points",
                      xytext=(side * 6, 4), ha="right" if side < 0 else "left",
                      fontsize=8, color="tab:red")
    axes.plot([], [], "v", color="tab:red", markersize=6, label="IM3 (2f1 - f2, 2f2 - f1)")
    axes.set_title("1 uA per tone at 5 and 5.5 kHz", fontsize=10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("IOUT (dBc, 5 kHz tone)")
    axes.set_xlim(0, SPECTRUM_TOP / 1e3)
    axes.set_ylim(SPECTRUM_FLOOR, 10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(pyplot, handle, path)


def noise_tt(pyplot, runs, path):
    handle, axes = figure(pyplot)
    for temperature, colour, rise in ((27, "black", 6), (125, "tab:red", -12)):
        folder = run_folder(runs, "noise", f"tt_temp_{temperature}")
        frequency, density = load(folder / "noise_density.txt")
        axes.semilogx(frequency, density * 1e12, color=colour,
                      label=f"{NETLIST}, tt, {temperature} C")
        spots = np.interp(np.log10(SPOTS), np.log10(frequency), density) * 1e12
        axes.plot(SPOTS, spots, "o", color=colour, markersize=4)
        for spot, value in zip(SPOTS, spots):
            axes.annotate(f"{value:.1f}", (spot, value), textcoords="offset points",
                          xytext=(0, rise), ha="center", fontsize=8, color=colour)
    axes.set_title("input-referred noise current density", fontsize=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (pA/sqrt(Hz))")
    axes.set_xlim(100, 20e3)
    axes.set_ylim(0, 30)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(pyplot, handle, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.plots")
    parser.add_argument("--runs", default="build/plots",
                        help="folder of the signoff sim --out folders, one for each bench")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--fc", type=float, default=18.44e3)
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = arguments.runs
    drawings = [
        ("ac_tt.png", lambda path: magnitude_tt(pyplot, runs, arguments.fc, path)),
        ("step_tt.png", lambda path: step_tt(pyplot, runs, path)),
        ("magnitude_corners.png", lambda path: magnitude_corners(pyplot, runs, arguments.fc, path)),
        ("step_corners.png", lambda path: step_corners(pyplot, runs, path)),
        ("two_tone_tt.png", lambda path: two_tone_tt(pyplot, runs, path)),
        ("noise_tt.png", lambda path: noise_tt(pyplot, runs, path)),
    ]

    # a missing run leaves its plot as it was and fails the command
    status = 0
    for name, draw in drawings:
        try:
            draw(out / name)
        except (OSError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
