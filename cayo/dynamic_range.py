# ------------------------------------------------------------------------------
# dynamic_range.py : distortion and dynamic range sweeps of the model
# ------------------------------------------------------------------------------
"""IM3, THD and noise of the behavioural model over tone amplitude, per corner.

Writes doc/dynamic_range.rst whole and one PNG plot. Every figure comes from
cayo.model on the parameter files given, never from a transistor-level run.
"""

import argparse
import math
import os
import pathlib
import shlex
import sys
import textwrap
import time
from dataclasses import dataclass

from cayo import model, spectrum

LOWEST_TONE       = 10e-9
HIGHEST_TONE      = 4e-6
POINTS_PER_DECADE = 6
IM3_TONES         = (5e3, 5.5e3)
THD_TONE          = 2e3
NOISE_BAND        = (100.0, 20e3)
IM3_LIMIT         = -40.0
THD_LIMIT         = -40.0
PLOT_SIZE_LIMIT   = 150_000
TITLE             = "Cayo-Lowpass dynamic range (model)"


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Failure:
    """A run that gave no level, and why."""
    kind: str
    reason: str

    def __str__(self):
        return f"{self.kind} ({self.reason})"


@dataclass
class Corner:
    name: str
    path: str
    filter: model.Filter
    noise: float
    amplitudes: list
    im3: list
    thd: list
    seconds: float


def amplitudes():
    """Tone amplitudes (peak), six a decade from the lowest, closed by the highest."""
    first = math.log10(LOWEST_TONE)
    count = math.floor((math.log10(HIGHEST_TONE) - first) * POINTS_PER_DECADE + 1e-9)
    grid = [10 ** (first + index / POINTS_PER_DECADE) for index in range(count + 1)]
    if grid[-1] < HIGHEST_TONE * (1 - 1e-9):
        grid.append(HIGHEST_TONE)
    return grid


def attempt(measure, *arguments):
    """A level, or the Failure that stands for it."""
    try:
        return measure(*arguments)
    except model.DivergenceError as error:
        return Failure("diverged", str(error))
    except (spectrum.RecordError, ValueError, ArithmeticError) as error:
        return Failure("not measured", str(error))


def sweep(name, path, grid=None):
    grid = amplitudes() if grid is None else list(grid)
    start = time.perf_counter()
    filter_ = model.load(path)
    noise = filter_.noise_rms(*NOISE_BAND)
    im3 = [attempt(filter_.im3, amplitude, *IM3_TONES) for amplitude in grid]
    thd = [attempt(filter_.thd, amplitude, THD_TONE) for amplitude in grid]
    return Corner(name, str(path), filter_, noise, grid, im3, thd, time.perf_counter() - start)


def crossing(grid, levels, limit):
    """(amplitude, None) where the level first rises through limit, or (None, why not).

    The amplitude is interpolated linearly in dB against log amplitude. A
    failed run below the crossing leaves it unknown, so none is given.
    """
    for index, (amplitude, level) in enumerate(zip(grid, levels)):
        if isinstance(level, Failure):
            return None, f"not found ({level.kind} at {current(amplitude)})"
        if level < limit:
            continue
        if index == 0:
            return None, f"reached at {current(amplitude)} or below"
        low, high = math.log10(grid[index - 1]), math.log10(amplitude)
        share = (limit - levels[index - 1]) / (level - levels[index - 1])
        return 10 ** (low + share * (high - low)), None
    return None, f"not reached below {current(grid[-1])}"


def dynamic_range(amplitude, noise):
    """One tone's rms over the noise rms, in dB."""
    return 20 * math.log10(amplitude / math.sqrt(2) / noise)


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def current(amplitude):
    if amplitude >= 1e-6:
        return f"{amplitude * 1e6:.3g} uA"
    return f"{amplitude * 1e9:.3g} nA"


def level_cell(level, digits=2):
    if isinstance(level, Failure):
        return str(level)
    return f"{level:.{digits}f}"


def percent_cell(level):
    if isinstance(level, Failure):
        return level.kind
    return f"{100 * 10 ** (level / 20):.3g}"


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, rule="="):
    return [text, rule * len(text), ""]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 78, break_on_hyphens=False) + [""]


def command_block(command, width=74):
    """A literal block of the command, broken between words with backslashes."""
    lines, line = [], "   "
    for word in map(shlex.quote, command):
        if len(line) + len(word) > width and line.strip():
            lines.append(line + " \\")
            line = "     "
        line += ("" if not line.strip() else " ") + word
    return ["::", "", *lines, line, ""]


def cutoff_cell(filter_):
    try:
        return f"{filter_.cutoff() / 1e3:.2f}"
    except ValueError as error:
        return f"not found ({error})"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def crossing_cells(corner, levels, limit):
    amplitude, reason = crossing(corner.amplitudes, levels, limit)
    if amplitude is None:
        return reason, reason
    return current(amplitude), f"{dynamic_range(amplitude, corner.noise):.1f}"


def full_scale_cell(corner):
    for amplitude, level in zip(corner.amplitudes, corner.im3):
        if math.isclose(amplitude, model.FULL_SCALE_TONE, rel_tol=1e-9):
            return level_cell(level)
    return "not in the sweep"


def document(corners, command, source, plot):
    grid = corners[0].amplitudes
    lines = [
        ".. ----------------------------------------------------------------------------",
        ".. dynamic_range.rst : distortion and dynamic range of the behavioural model",
        ".. ----------------------------------------------------------------------------",
        ".. Generated by python3 -m cayo.dynamic_range (make dynamic-range); do not edit.",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
    ]

    # model and parameters
    lines += heading("1. Model and parameters")
    lines += paragraph("""
        The figures of this document come from the behavioural model of the
        filter (cayo/model.py), not from a transistor-level simulation. The
        model is the leapfrog of four damped integrators, each w0 / (s + w1),
        joined by mirror copies (the input copy, d1 to d4, forward1, b,
        forward3 and the output copy g), each copy at its built ratio times a
        gain error. Every integrator output and every copy input carries a
        cubic term (x + a3 x^3), and noise enters as a current density at
        the inputs of I1 to I4 and at IOUT.""")
    if source:
        lines += paragraph(f"The parameter files come from ``{source}``, one per corner.")
    else:
        lines += paragraph("""
            The parameter files were named on the command line, and this
            document does not record how they were made.""")
    lines += paragraph("The corners and their parameter files are listed below with the model's cutoff.")
    lines += list_table((14, 66, 20), ("Corner", "Parameter file", "Cutoff (kHz)"),
                        [(corner.name, f"``{corner.path}``", cutoff_cell(corner.filter))
                         for corner in corners])

    # method
    low, high = NOISE_BAND
    lines += heading("2. Method")
    lines += paragraph(f"""
        Each corner is swept over {len(grid)} tone amplitudes (peak, per tone)
        from {current(grid[0])} to {current(grid[-1])}, at {POINTS_PER_DECADE}
        points a decade with {current(grid[-1])} last. The grid holds
        {current(model.FULL_SCALE_TONE)}, the specification's full-scale
        two-tone level. Two runs are made at every amplitude:""")
    lines += [
        f"- two tones of equal amplitude at {IM3_TONES[0] / 1e3:g} and {IM3_TONES[1] / 1e3:g} kHz,",
        "  whose IM3 is the larger third-order product at IOUT against the nearer",
        "  tone (dBc),",
        f"- one tone at {THD_TONE / 1e3:g} kHz, whose THD is the root sum of squares of",
        f"  harmonics {model.HARMONICS[0]} to {model.HARMONICS[-1]} at IOUT against the fundamental"
        f" (dB, so that 1% is {THD_LIMIT:g} dB).",
        "",
    ]
    lines += paragraph(f"""
        Both runs are integrated by fixed-step RK4 from rest, settle for at
        least {model.SETTLE_DECAY:g} time constants of the slowest pole, and are
        measured on one coherent record after that (one beat of the two tones,
        one period of the single tone) with no window. The noise floor is the
        input-referred rms noise from {low:g} Hz to {high / 1e3:g} kHz, integrated
        from the noise densities of the parameter file.""")
    lines += paragraph(f"""
        The dynamic range at a limit is 20 log10 of the rms of one tone (peak
        over the square root of 2) at the amplitude where the level first
        rises through the limit, over the noise rms. That amplitude is
        interpolated linearly in dB against log amplitude between the two grid
        points around the crossing. A run whose states grow without bound is
        written as diverged, and one whose record cannot be measured as not
        measured, each with its reason. Neither is given a level, and a
        crossing above such a run is not given either.""")
    lines += paragraph("This document and its plot are written whole by one run of the command below.")
    lines += command_block(command)

    # distortion tables
    lines += heading("3. Distortion against amplitude")
    for number, corner in enumerate(corners, 1):
        lines += heading(f"3.{number} {corner.name}", "-")
        lines += paragraph(f"""
            The table gives the model's IM3 and THD at {corner.name} (parameter
            file ``{corner.path}``), from the run of section 2.""")
        rows = [(f"{amplitude * 1e9:.4g}", level_cell(im3), level_cell(thd), percent_cell(thd))
                for amplitude, im3, thd in zip(corner.amplitudes, corner.im3, corner.thd)]
        lines += list_table((22, 26, 26, 26), ("Tone (nA peak)", "IM3 (dBc)", "THD (dB)", "THD (%)"), rows)

    # dynamic range
    lines += heading("4. Dynamic range")
    lines += paragraph(f"""
        The table gives the model's noise floor and its dynamic range at
        {IM3_LIMIT:g} dBc IM3 and at 1% THD for every corner, from the run of
        section 2. The tone amplitudes are peak values per tone.""")
    rows = []
    for corner in corners:
        im3_tone, im3_range = crossing_cells(corner, corner.im3, IM3_LIMIT)
        thd_tone, thd_range = crossing_cells(corner, corner.thd, THD_LIMIT)
        rows.append((corner.name, f"{corner.noise * 1e9:.3f}", full_scale_cell(corner),
                     im3_tone, im3_range, thd_tone, thd_range))
    header = ("Corner", "Noise rms (nA)", f"IM3 at {current(model.FULL_SCALE_TONE)} (dBc)",
              f"Tone at {IM3_LIMIT:g} dBc IM3", "Range at IM3 limit (dB)",
              "Tone at 1% THD", "Range at 1% THD (dB)")
    lines += list_table((11, 13, 14, 16, 15, 16, 15), header, rows)

    if plot:
        lines += paragraph(f"""
            The figure below plots IM3 and THD of the model against the tone
            amplitude at every corner. The dashed lines are the noise rms over
            the rms of one tone, and a cross on the top edge marks a run that
            gave no level.""")
        lines += [f".. figure:: {plot}", "   :width: 100%", ""]
        lines += ["   " + line if line else "" for line in paragraph(f"""
            IM3 and THD of the behavioural model against tone amplitude, from the
            run of section 2 on the parameter files of section 1
            ({', '.join(corner.name for corner in corners)}).""")]

    # exclusions
    lines += heading("5. What the figures do not include")
    lines += paragraph("""
        The model holds only the effects listed in section 1, so the figures
        leave out the following:""")
    lines += [
        "- even-order distortion, because every nonlinearity is an odd cubic, so",
        "  the second and fourth harmonics are zero and the THD holds the third and",
        "  fifth only,",
        "- clipping, slewing and loss of headroom in the transistors, so a",
        "  diverged run marks the end of the cubic's range, not a measured overload,",
        "- products other than the two third-order ones beside the tones,",
        "- noise sources other than the densities of the parameter file, and any",
        "  noise outside the band of section 2,",
        "- mismatch and offset, because the sweep reads no offset from the files,",
        "- temperatures and supplies between the corners.",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(corners, path, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker, transforms

    figure, panels = pyplot.subplots(2, 1, figsize=(7, 7.6), dpi=90, sharex=True)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    measures = (("im3", f"IM3 at {IM3_TONES[0] / 1e3:g} and {IM3_TONES[1] / 1e3:g} kHz (dBc)", IM3_LIMIT),
                ("thd", f"THD at {THD_TONE / 1e3:g} kHz, harmonics 2 to 5 (dB)", THD_LIMIT))
    for axes, (field, label, limit) in zip(panels, measures):
        edge = transforms.blended_transform_factory(axes.transData, axes.transAxes)
        for corner, colour in zip(corners, colours):
            levels = getattr(corner, field)
            tones = [amplitude * 1e9 for amplitude in corner.amplitudes]
            failed = [tone for tone, level in zip(tones, levels) if isinstance(level, Failure)]

            # a run without a level breaks the line rather than being bridged
            shown = [math.nan if isinstance(level, Failure) else level for level in levels]
            axes.semilogx(tones, shown, "o-", color=colour, markersize=3, label=corner.name)
            if failed:
                axes.plot(failed, [0.97] * len(failed), "x", color=colour, transform=edge, clip_on=False)

            # noise floor against one tone
            floor = [-dynamic_range(amplitude, corner.noise) for amplitude in corner.amplitudes]
            axes.semilogx(tones, floor, "--", color=colour, linewidth=1,
                          label=f"{corner.name}, noise rms / tone rms")

        # limit and full scale
        axes.axhline(limit, color="grey", linewidth=0.8)
        axes.axvline(model.FULL_SCALE_TONE * 1e9, color="grey", linewidth=0.8, linestyle=":")
        axes.set_ylabel(label)
        axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axes.grid(True, which="both", alpha=0.3)
    panels[0].legend(fontsize=7, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.suptitle("Behavioural model (cayo/model.py), not a transistor-level run", fontsize=9)
    panels[1].set_xlabel("tone amplitude (nA peak, per tone)")

    # the run, printed under the panels
    names = ", ".join(corner.name for corner in corners)
    footer = textwrap.fill(f"Run ({names}): {shlex.join(command)}", 130)
    figure.text(0.01, 0.005, footer, fontsize=5.5, va="bottom", family="monospace")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > PLOT_SIZE_LIMIT:
        raise ValueError(f"{path} is {size} bytes, over {PLOT_SIZE_LIMIT}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m cayo.dynamic_range")
    parser.add_argument("parameters", nargs="+", help="TOML parameter file, one per corner")
    parser.add_argument("--names", nargs="+", required=True, help="corner name of each file")
    parser.add_argument("--out", required=True, help="reST document, written whole")
    parser.add_argument("--plot", help="PNG plot (matplotlib)")
    parser.add_argument("--source", help="command that wrote the parameter files, for the document")
    arguments = parser.parse_args(argv)
    if len(arguments.names) != len(arguments.parameters):
        parser.error(f"{len(arguments.parameters)} parameter files but {len(arguments.names)} names")
    command = ["python3", "-m", "cayo.dynamic_range", *argv]

    # every file is read before any sweep, so a missing one stops the run at once
    try:
        for path in arguments.parameters:
            model.load(path)
    except model.ParameterError as error:
        print(f"dynamic_range: {error}", file=sys.stderr)
        return 1

    corners = []
    for name, path in zip(arguments.names, arguments.parameters):
        corner = sweep(name, path)
        failures = sum(isinstance(level, Failure) for level in corner.im3 + corner.thd)
        print(f"{name}: {len(corner.amplitudes)} amplitudes in {corner.seconds:.1f} s, "
              f"noise {corner.noise * 1e9:.3f} nA rms, {failures} runs without a level")
        corners.append(corner)

    out = pathlib.Path(arguments.out)
    plot = None
    try:
        if arguments.plot:
            plot_path = pathlib.Path(arguments.plot)
            draw(corners, plot_path, command)
            plot = os.path.relpath(plot_path, out.parent)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(document(corners, command, arguments.source, plot))
    except (OSError, ValueError) as error:
        print(f"dynamic_range: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        for label, levels, limit in (("im3", corner.im3, IM3_LIMIT), ("thd", corner.thd, THD_LIMIT)):
            amplitude, reason = crossing(corner.amplitudes, levels, limit)
            figure = reason if amplitude is None else f"{dynamic_range(amplitude, corner.noise):.1f} dB"
            print(f"{corner.name}: range at the {label} limit {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
