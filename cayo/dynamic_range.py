# ------------------------------------------------------------------------------
# dynamic_range.py : distortion and dynamic range sweeps of the model
# ------------------------------------------------------------------------------
"""IM3, THD and noise of the behavioural model over tone amplitude, per corner.

Writes doc/dynamic_range.rst whole and one PNG plot. Every swept figure comes
from cayo.model on the parameter files given. The only transistor-level
figures are the im3 bench's, read from the values.csv of a signoff sim run and
set beside the model's IM3 at the same corner and amplitudes.
"""

import argparse
import csv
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
POINTS_ROW        = "im3"
POINTS_UNIT       = "dBc"
POINTS_PARAMETER  = "tone"
SPICE_SCALES      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                     "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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
# Transistor-level points
# ------------------------------------------------------------------------------

class PointsError(ValueError):
    """The transistor-level values cannot be used."""


@dataclass(frozen=True)
class Point:
    corner: str
    tone: float
    im3: float


def spice_number(text):
    """A SPICE number with an optional scale (0.25u, 1meg, 2e-6)."""
    lowered = text.strip().lower()
    for suffix in sorted(SPICE_SCALES, key=len, reverse=True):
        if lowered.endswith(suffix):
            mantissa, scale = lowered[:-len(suffix)], SPICE_SCALES[suffix]
            break
    else:
        mantissa, scale = lowered, 1.0
    try:
        value = float(mantissa) * scale
    except ValueError:
        raise PointsError(f"'{text}' is not a SPICE number")
    if not math.isfinite(value):
        raise PointsError(f"'{text}' is not finite")
    return value


def tone_list(text):
    """Tone amplitudes as --at takes them (0.25u,1u,2u)."""
    tones = [spice_number(word) for word in text.split(",")]
    if any(tone <= 0 for tone in tones):
        raise PointsError(f"'{text}': every tone must be positive")
    if len({round(math.log10(tone), 9) for tone in tones}) != len(tones):
        raise PointsError(f"'{text}': a tone is given twice")
    return tones


def place(where, path, number):
    """Corner and tone of one 'where' cell (tt tone=0.25u)."""
    words = where.split()
    if not words:
        raise PointsError(f"{path}:{number}: no corner in the where cell")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise PointsError(f"{path}:{number}: '{word}' is not NAME=VALUE")
        settings[name] = value
    if set(settings) != {POINTS_PARAMETER}:
        raise PointsError(f"{path}:{number}: '{where}' must set {POINTS_PARAMETER} and nothing else")
    try:
        return words[0], spice_number(settings[POINTS_PARAMETER])
    except PointsError as error:
        raise PointsError(f"{path}:{number}: {error}")


def read_points(path, tones):
    """IM3 of the im3 bench at each tone, from signoff's values.csv.

    Every tone must appear exactly once, at one corner, with a finite figure
    in dBc. Any other im3 row, or a row that cannot be read, refuses the file.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PointsError(f"cannot read {path}: {error.strerror}")
    except (csv.Error, UnicodeDecodeError) as error:
        raise PointsError(f"{path}: not a CSV file ({error})")
    if not rows:
        raise PointsError(f"{path}: empty file")
    header = rows[0]
    needed = ("row", "where", "value", "unit")
    if any(name not in header for name in needed):
        raise PointsError(f"{path}: header {','.join(header)} lacks one of {','.join(needed)}")
    index = {name: header.index(name) for name in needed}

    points = []
    for number, cells in enumerate(rows[1:], 2):
        if len(cells) != len(header):
            raise PointsError(f"{path}:{number}: {len(cells)} cells, {len(header)} in the header")
        if cells[index["row"]] != POINTS_ROW:
            continue
        corner, tone = place(cells[index["where"]], path, number)
        unit = cells[index["unit"]]
        if unit != POINTS_UNIT:
            raise PointsError(f"{path}:{number}: unit '{unit}', {POINTS_UNIT} expected")
        try:
            level = float(cells[index["value"]])
        except ValueError:
            raise PointsError(f"{path}:{number}: value '{cells[index['value']]}' is not a number")
        if not math.isfinite(level):
            raise PointsError(f"{path}:{number}: value {level} is not finite")
        points.append(Point(corner, tone, level))

    # the file must hold exactly the run that was asked for
    corners = sorted({point.corner for point in points})
    if len(corners) > 1:
        raise PointsError(f"{path}: {POINTS_ROW} rows at more than one corner ({', '.join(corners)})")
    found = []
    for tone in tones:
        matches = [point for point in points if math.isclose(point.tone, tone, rel_tol=1e-9)]
        if not matches:
            raise PointsError(f"{path}: no {POINTS_ROW} row at {POINTS_PARAMETER}={current(tone)}")
        if len(matches) > 1:
            raise PointsError(f"{path}: {len(matches)} {POINTS_ROW} rows at {POINTS_PARAMETER}={current(tone)}")
        found.append(matches[0])
    extra = [point for point in points if point not in found]
    if extra:
        raise PointsError(f"{path}: {POINTS_ROW} row at {POINTS_PARAMETER}={current(extra[0].tone)}, "
                          f"which was not asked for")
    return sorted(found, key=lambda point: point.tone)


@dataclass
class Comparison:
    points: list
    corner: "Corner"
    model: list
    source: str


def compare(points, corners, source):
    """The points beside the model's IM3 at their corner and amplitudes."""
    name = points[0].corner
    matches = [corner for corner in corners if corner.name == name]
    if not matches:
        raise PointsError(f"the transistor-level points are at {name}, which no parameter file is named")
    corner = matches[0]
    levels = [attempt(corner.filter.im3, point.tone, *IM3_TONES) for point in points]
    return Comparison(points, corner, levels, source)


def slope_cell(points, index):
    """Rise of IM3 per doubling of amplitude from the point below."""
    if index == 0:
        return ""
    below, point = points[index - 1], points[index]
    return f"{(point.im3 - below.im3) / math.log2(point.tone / below.tone):.1f}"


def difference_cell(point, level):
    if isinstance(level, Failure):
        return level.kind
    return f"{level - point.im3:+.1f}"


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
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def heading(text, rule="="):
    return [text, rule * len(text), ""]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 78, break_on_hyphens=False) + [""]


def command_block(command, width=74):
    """A literal block of the command, broken between words with backslashes.

    An option is kept on one line with its value (-j 3).
    """
    units = []
    for word in map(shlex.quote, command):
        if units and units[-1].startswith("-") and " " not in units[-1] and not word.startswith("-"):
            units[-1] += " " + word
        else:
            units.append(word)
    lines, line = [], "   "
    for unit in units:
        if len(line) + len(unit) > width and line.strip():
            lines.append(line + " \\")
            line = "     "
        line += ("" if not line.strip() else " ") + unit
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


def document(corners, command, source, plot, comparison=None):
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
    if comparison:
        origin = """The figures of this document come from the behavioural model of the
            filter (cayo/model.py), except the transistor-level points of section 5."""
    else:
        origin = """The figures of this document come from the behavioural model of the
            filter (cayo/model.py), not from a transistor-level simulation."""
    lines += paragraph(f"""
        {origin} The model is the leapfrog of four damped integrators, each w0 / (s + w1),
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
        markers = ""
        if comparison:
            markers = f"""The diamonds on the {comparison.corner.name} IM3 curve are the
                transistor-level points of section 5."""
        lines += paragraph(f"""
            The figure below plots IM3 and THD of the model against the tone
            amplitude at every corner. The dashed lines are the noise rms over
            the rms of one tone, and a cross on the top edge marks a run that
            gave no level. {markers}""")
        lines += [f".. figure:: {plot}", "   :width: 100%", ""]
        caption = f"""IM3 and THD of the behavioural model against tone amplitude, from the
            run of section 2 on the parameter files of section 1
            ({', '.join(corner.name for corner in corners)})."""
        if comparison:
            caption += f""" The diamonds are the im3 bench on the transistors at
                {comparison.corner.name} (section 5)."""
        lines += ["   " + line if line else "" for line in paragraph(caption)]

    # transistor-level points
    section = 5
    if comparison:
        lines += points_section(section, comparison)
        section += 1

    # exclusions
    lines += heading(f"{section}. What the figures do not include")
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


def schematic_only(source):
    return "--schematic" in shlex.split(source)


def netlist_sentence(source):
    if schematic_only(source):
        return "Every cell of these runs is a schematic (xschem netlist)."
    return """In these runs int_bal is the capacitance-only extraction of its Magic
        layout in all four integrator positions, and bias_cgm, in_stage and coef1
        to coef4 are schematics."""


def points_section(number, comparison):
    name = comparison.corner.name
    points = comparison.points
    tones = ",".join(f"{point.tone * 1e6:g}u" for point in points)
    lines = heading(f"{number}. Transistor-level points at {name}")
    lines += paragraph(f"""
        The im3 bench (bench/im3.spice) was run on the transistors at {name}
        with the peak of each tone set by its parameter {POINTS_PARAMETER}
        ({POINTS_PARAMETER}={tones}), so the two tones at
        {IM3_TONES[0] / 1e3:g} and {IM3_TONES[1] / 1e3:g} kHz and the measurement
        are those of the model's IM3 in section 2. {netlist_sentence(comparison.source)}
        Each record is measured by python3 -m cayo.spectrum im3, the bench's own
        post-processing, and the figures are read from the run's values.csv
        (row {POINTS_ROW}). The runs were made by the command below.""")
    lines += command_block(shlex.split(comparison.source))
    lines += paragraph(f"""
        The table sets each transistor-level figure beside the model's IM3 at
        {name} at the same amplitude, computed from the parameter file of
        section 1 at that amplitude and not read off the grid of section 3. The
        slope is the rise of the transistor-level IM3 per doubling of the tone
        from the point above it in the table, which is 12 dB for a cubic
        term. A steeper rise marks the end of the cubic range in the
        transistors, which the model does not hold (section {number + 1}).""")
    rows = [(f"{point.tone * 1e6:g}", f"{point.im3:.2f}", level_cell(level),
             difference_cell(point, level), slope_cell(points, index))
            for index, (point, level) in enumerate(zip(points, comparison.model))]
    header = ("Tone (uA peak)", "Transistors, IM3 (dBc)", "Model, IM3 (dBc)",
              "Model minus transistors (dB)", "Slope (dB per doubling)")
    lines += list_table((16, 22, 20, 22, 20), header, rows)
    return lines


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(corners, path, command, comparison=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker, transforms

    figure, panels = pyplot.subplots(2, 1, figsize=(7, 7.6), dpi=90, sharex=True)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    diamonds = []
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

        # transistor-level points on their corner's IM3 curve
        if comparison and field == "im3":
            colour = colours[corners.index(comparison.corner)]
            diamonds += axes.semilogx([point.tone * 1e9 for point in comparison.points],
                          [point.im3 for point in comparison.points], "D", color=colour,
                          markeredgecolor="black", markersize=7, zorder=5,
                          label=f"{comparison.corner.name}, transistors (im3 bench)")

        # limit and full scale
        axes.axhline(limit, color="grey", linewidth=0.8)
        axes.axvline(model.FULL_SCALE_TONE * 1e9, color="grey", linewidth=0.8, linestyle=":")
        axes.set_ylabel(label)
        axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axes.grid(True, which="both", alpha=0.3)
    # points inside the IM3 panel, corners above it
    handles, labels = panels[0].get_legend_handles_labels()
    lines = [(handle, label) for handle, label in zip(handles, labels) if handle not in diamonds]
    if diamonds:
        panels[0].add_artist(panels[0].legend(handles=diamonds, fontsize=7, loc="lower right"))
    panels[0].legend(*zip(*lines), fontsize=7, ncol=3, loc="lower center",
                     bbox_to_anchor=(0.5, 1.0), frameon=False)
    if comparison:
        netlist = ("every cell as schematic" if schematic_only(comparison.source)
                   else "extracted int_bal, other cells as schematics")
        title = (f"Lines: behavioural model (cayo/model.py). Diamonds: transistors at "
                 f"{comparison.corner.name}\n(im3 bench, {netlist})")
    else:
        title = "Behavioural model (cayo/model.py), not a transistor-level run"
    figure.suptitle(title, fontsize=9)
    panels[1].set_xlabel("tone amplitude (nA peak, per tone)")

    # the runs, printed under the panels
    names = ", ".join(corner.name for corner in corners)
    footer = textwrap.fill(f"Run ({names}): {shlex.join(command)}", 130)
    if comparison:
        footer += "\n" + textwrap.fill(f"Diamonds ({comparison.corner.name}): {comparison.source}", 130)
    figure.text(0.01, 0.005, footer, fontsize=5.5, va="bottom", family="monospace")
    figure.tight_layout(rect=(0, 0.09 if comparison else 0.07, 1, 1))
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
    parser.add_argument("--transistor-points", metavar="CSV",
                        help="values.csv of signoff sim ... im3 --at tone=...")
    parser.add_argument("--transistor-tones", metavar="LIST",
                        help="tone amplitudes that file must hold, as --at takes them (0.25u,1u,2u)")
    parser.add_argument("--transistor-source", metavar="COMMAND",
                        help="command that wrote the transistor-level values, for the document")
    arguments = parser.parse_args(argv)
    if len(arguments.names) != len(arguments.parameters):
        parser.error(f"{len(arguments.parameters)} parameter files but {len(arguments.names)} names")
    point_options = (arguments.transistor_points, arguments.transistor_tones, arguments.transistor_source)
    if any(point_options) and not all(point_options):
        parser.error("--transistor-points, --transistor-tones and --transistor-source go together")
    command = ["python3", "-m", "cayo.dynamic_range", *argv]

    # every file is read before any sweep, so a missing one stops the run at once
    points = None
    try:
        for path in arguments.parameters:
            model.load(path)
        if arguments.transistor_points:
            points = read_points(arguments.transistor_points, tone_list(arguments.transistor_tones))
            if points[0].corner not in arguments.names:
                raise PointsError(f"the transistor-level points are at {points[0].corner}, "
                                  f"which no parameter file is named")
    except (model.ParameterError, PointsError) as error:
        print(f"dynamic_range: {error}", file=sys.stderr)
        return 1

    corners = []
    for name, path in zip(arguments.names, arguments.parameters):
        corner = sweep(name, path)
        failures = sum(isinstance(level, Failure) for level in corner.im3 + corner.thd)
        print(f"{name}: {len(corner.amplitudes)} amplitudes in {corner.seconds:.1f} s, "
              f"noise {corner.noise * 1e9:.3f} nA rms, {failures} runs without a level")
        corners.append(corner)

    comparison = None
    if points:
        try:
            comparison = compare(points, corners, arguments.transistor_source)
        except PointsError as error:
            print(f"dynamic_range: {error}", file=sys.stderr)
            return 1
        for point, level in zip(comparison.points, comparison.model):
            print(f"{point.corner}: im3 at {current(point.tone)}, transistors {point.im3:.2f} dBc, "
                  f"model {level_cell(level)}")

    out = pathlib.Path(arguments.out)
    plot = None
    try:
        if arguments.plot:
            plot_path = pathlib.Path(arguments.plot)
            draw(corners, plot_path, command, comparison)
            plot = os.path.relpath(plot_path, out.parent)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(document(corners, command, arguments.source, plot, comparison))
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
