# ------------------------------------------------------------------------------
# test_model.py : behavioural model against known answers
# ------------------------------------------------------------------------------
import copy
import math
import pathlib
import tomllib

import numpy as np
import pytest

from cayo import coefficients, dynamic_range, model, spectrum

CASES = pathlib.Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typ.toml"
W0 = 111.98e3
FC = 18.44e3


def typical_table():
    with open(TYPICAL, "rb") as handle:
        return tomllib.load(handle)


def linear(table):
    """The same table with every cubic removed."""
    table = copy.deepcopy(table)
    for group in ("integrator", "copy"):
        for entry in table[group].values():
            entry["a3"] = 0.0
    return table


def designed(w1, fc=FC, w0=W0):
    """Ideal ratios from cayo.coefficients, no gain errors, 0 dB at DC."""
    table = linear(typical_table())
    for entry in table["integrator"].values():
        entry["w0"] = w0
        entry["w1"] = w1
    ratios = coefficients.design(w0, w1, fc)
    for name, entry in table["copy"].items():
        entry["gain_error"] = 1.0
        entry["ratio"] = ratios.get(name, 1.0)
    table["copy"]["g"]["ratio"] = ratios["scale"]
    return table


# ------------------------------------------------------------------------------
# Linear response
# ------------------------------------------------------------------------------

def test_undamped_ideal_is_butterworth():
    filter_ = model.parse(designed(0.0))
    frequencies = np.array([100.0, 1e3, 5e3, 10e3, FC, 30e3, 60e3])
    built = 20 * np.log10(np.abs(filter_.response(frequencies)))
    ideal = 20 * np.log10(np.abs(coefficients.butterworth(FC, frequencies)))
    assert np.max(np.abs(built - ideal)) < 0.01


def test_undamped_ideal_cutoff():
    assert model.parse(designed(0.0)).cutoff() == pytest.approx(FC, rel=1e-3)


@pytest.mark.parametrize("damping", [0.0045, 0.03])
def test_damped_cutoff_with_recomputed_ratios(damping):
    assert model.parse(designed(damping * W0)).cutoff() == pytest.approx(FC, rel=1e-3)


def test_damping_without_new_ratios_moves_cutoff():
    table = designed(0.0)
    for entry in table["integrator"].values():
        entry["w1"] = 0.03 * W0
    assert abs(model.parse(table).cutoff() / FC - 1) > 0.01


def test_gain_error_scales_response():
    table = designed(0.0)
    table["copy"]["input"]["gain_error"] = 1.1
    built = model.parse(table).response([1e3, 10e3])
    ideal = model.parse(designed(0.0)).response([1e3, 10e3])
    assert np.allclose(built, 1.1 * ideal)


def test_output_copy_pole_is_one_pole():
    pole = 2e5
    table = designed(0.0)
    table["copy"]["g"]["pole"] = pole
    frequencies = np.array([1e3, 10e3, 30e3])
    built = model.parse(table).response(frequencies)
    ideal = model.parse(designed(0.0)).response(frequencies)
    assert np.allclose(built, ideal / (1 + 2j * math.pi * frequencies / pole))


def test_loop_copy_pole_raises_q():
    # a lag in section B's loop copy d4 takes phase margin from the loop
    table = designed(0.0)
    table["copy"]["d4"]["pole"] = 2e6
    assert model.parse(table).cutoff() > FC * 1.005
    assert model.parse(table).dc_gains() == pytest.approx(model.parse(designed(0.0)).dc_gains())


def test_integrator_delay_is_first_order():
    # I4's output is x4 - delay dx4/dt: w0 (1 - s delay) / (s + w1)
    delay = 3e-7
    table = designed(0.0)
    table["integrator"]["I4"]["delay"] = delay
    table["copy"]["forward3"]["pole"] = 1e13
    frequencies = np.array([2e3, 18e3, 40e3])
    s = 2j * math.pi * frequencies
    k = {name: entry["ratio"] * entry["gain_error"] for name, entry in table["copy"].items()}
    t = table["integrator"]["I1"]["w0"] / s
    late = t * (1 - s * delay)
    section_a = k["input"] * t / (1 + t * k["d1"] + t * t * k["forward1"] * k["d2"]) * t * k["forward1"]
    section_b = k["b"] * t / (1 + t * k["d3"] + t * late * k["forward3"] * k["d4"]) * late * k["forward3"] * k["g"]
    assert np.allclose(model.parse(table).response(frequencies), section_a * section_b, rtol=1e-6)


def test_delay_needs_lagged_inputs():
    table = designed(0.0)
    table["integrator"]["I2"]["delay"] = 1e-8
    with pytest.raises(model.ParameterError, match="integrator.I2.delay needs a pole"):
        model.parse(table).response([1e3])


def test_delayed_run_matches_the_linear_response():
    # a single tone through a filter whose copies all have poles and whose
    # integrators all have delays: the RK4 run and the state space agree
    table = designed(0.0)
    for entry in table["copy"].values():
        entry["pole"] = 5e6
    for name, delay in zip(model.INTEGRATORS, (20e-9, 40e-9, -30e-9, 60e-9)):
        table["integrator"][name]["delay"] = delay
    filter_ = model.parse(table)
    time, value = filter_.single_tone(1e-6, 10e3)
    expected = abs(filter_.response(10e3)[0]) * 1e-6
    assert spectrum.tone(time, value, 10e3) == pytest.approx(expected, rel=1e-4)


def test_fast_copy_poles_change_nothing():
    table = designed(0.0)
    for entry in table["copy"].values():
        entry["pole"] = 1e12
    assert model.parse(table).cutoff() == pytest.approx(model.parse(designed(0.0)).cutoff(), rel=1e-6)


@pytest.mark.parametrize("first, second", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_output_copy_cubic_behind_a_pole(first, second):
    # the output copy's cubic acts before its pole, which scales both tones
    # and products alike at these frequencies
    a3, amplitude = -1e8, 1e-6
    table = linear(typical_table())
    table["copy"]["g"]["a3"] = a3
    table["copy"]["g"]["pole"] = 5e6
    filter_ = model.parse(table)
    swings = np.abs(model.parse(linear(typical_table())).response([first, second])) * amplitude
    expected = 20 * math.log10(0.75 * abs(a3) * swings[0] * swings[1])
    assert filter_.im3(amplitude, first, second) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_returned_cubic_of_the_last_integrator(first, second):
    # dx4/dt = w0 (forward3 x3 - b3 x4^3) - w1 x4: the product of x4's cubic
    # enters at I4's input, where an error current reaches IOUT with the
    # node's transfer, and the tones are those of the linear filter (b3 is
    # small, because the product's own return grows as b3 x4^2)
    b3, amplitude = -3e7, 1e-6
    table = linear(typical_table())
    table["integrator"]["I4"]["b3"] = b3
    filter_ = model.parse(table)
    low, high = sorted((first, second))
    response = model.parse(linear(typical_table()))
    tones = response.response([low, high]) * amplitude / filter_.copies["g"].gain
    products = {2 * low - high: (tones[0] ** 2 * np.conj(tones[1]), low),
                2 * high - low: (tones[1] ** 2 * np.conj(tones[0]), high)}
    worst = -math.inf
    for product, (cube, nearer) in products.items():
        node = response.transfers([product])[0, 4]
        level = abs(0.75 * b3 * cube * node) / abs(response.response(nearer)[0] * amplitude)
        worst = max(worst, 20 * math.log10(level))
    assert filter_.im3(amplitude, first, second) == pytest.approx(worst, abs=0.01)


def test_typical_cutoff_is_near_the_transistors():
    assert model.load(TYPICAL).cutoff() == pytest.approx(FC, rel=0.05)


# ------------------------------------------------------------------------------
# IM3
# ------------------------------------------------------------------------------

def cubic_only(group, name, a3):
    table = linear(typical_table())
    table[group][name]["a3"] = a3
    return model.parse(table)


def test_stage_alone():
    a3, amplitude, count = 1e8, 1e-6, 4096
    time = np.arange(count) * (2e-3 / count)
    tones = amplitude * (np.sin(2 * math.pi * 5e3 * time) + np.sin(2 * math.pi * 5.5e3 * time))
    level = spectrum.im3(time, model.cubic(tones, a3), 5e3, 5.5e3)
    assert level == pytest.approx(20 * math.log10(0.75 * a3 * amplitude ** 2), abs=0.01)


@pytest.mark.parametrize("first, second", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_output_copy_cubic(first, second):
    a3, amplitude = -1e8, 1e-6
    filter_ = cubic_only("copy", "g", a3)
    tones = np.abs(filter_.response([first, second])) * amplitude
    expected = 20 * math.log10(0.75 * abs(a3) * tones[0] * tones[1])
    assert filter_.im3(amplitude, first, second) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("first, second", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_input_copy_cubic(first, second):
    a3, amplitude = -1e8, 1e-6
    filter_ = cubic_only("copy", "input", a3)
    low, high = 5e3, 5.5e3
    gain = np.abs(filter_.response([2 * low - high, low, high, 2 * high - low]))
    worse = max(gain[0] / gain[1], gain[3] / gain[2])
    expected = 20 * math.log10(0.75 * abs(a3) * amplitude ** 2 * worse)
    assert filter_.im3(amplitude, first, second) == pytest.approx(expected, abs=0.005)


def test_typical_im3_is_symmetric_in_tone_order():
    filter_ = model.load(TYPICAL)
    assert filter_.im3(1e-6, 5e3, 5.5e3) == pytest.approx(filter_.im3(1e-6, 5.5e3, 5e3), abs=1e-9)


def test_linear_filter_has_no_products():
    assert model.parse(linear(typical_table())).im3(1e-6) < -200


def test_step_plan_is_fixed():
    assert model.load(TYPICAL).im3_plan(5e3, 5.5e3) == (pytest.approx(2e-3), 2400, 1)


# ------------------------------------------------------------------------------
# THD
# ------------------------------------------------------------------------------

def test_output_copy_cubic_third_harmonic():
    a3, amplitude, frequency = -1e10, 1e-6, 200.0
    filter_ = cubic_only("copy", "g", a3)

    # the loop is linear, so x4 is a pure sine of peak X and IOUT = k (x4 + a3 x4^3)
    # holds k (X + 3 a3 X^3 / 4) at the fundamental and k a3 X^3 / 4 at the third
    swing = abs(filter_.response(frequency)[0]) * amplitude / filter_.copies["g"].gain
    expected = 20 * math.log10(abs(a3) * swing ** 2 / 4 / abs(1 + 0.75 * a3 * swing ** 2))
    assert expected == pytest.approx(20 * math.log10(abs(a3) * amplitude ** 2 / 4), abs=0.2)
    assert filter_.thd(amplitude, frequency) == pytest.approx(expected, abs=1e-4)


def test_linear_filter_has_no_harmonics():
    assert model.parse(linear(typical_table())).thd(1e-6, 2e3) < -200


def test_single_tone_plan_is_fixed():
    assert model.load(TYPICAL).thd_plan(2e3) == (pytest.approx(5e-4), 1000, 2)


def runaway(tmp_path):
    """Every copy's cubic turns over near 1.5 uA, so large tones run away."""
    text = TYPICAL.read_text().replace("a3         = -6.682e8", "a3         = -1.5e11")
    path = tmp_path / "runaway.toml"
    path.write_text(text)
    return path


def test_runaway_is_refused(tmp_path):
    with pytest.raises(model.DivergenceError, match="overflowed"):
        model.load(runaway(tmp_path)).im3(4e-6)


# ------------------------------------------------------------------------------
# Offset and noise
# ------------------------------------------------------------------------------

def test_dc_gains_follow_the_ratios():
    table = typical_table()
    for entry in table["integrator"].values():
        entry["w1"] = 0.0
    gains = model.parse(table).dc_gains()
    ratio = {name: entry["ratio"] for name, entry in table["copy"].items()}
    assert gains["I1"] == pytest.approx(1.0, abs=1e-9)
    assert gains["I2"] == pytest.approx(ratio["d1"] / ratio["d2"], abs=1e-9)
    assert gains["I3"] == pytest.approx(1.0, abs=1e-9)
    assert gains["I4"] == pytest.approx(ratio["d3"] / ratio["d4"], abs=1e-9)
    assert gains["IOUT"] == 1.0


def test_typical_dc_gains_within_damping():
    gains = model.load(TYPICAL).dc_gains()
    expected = {"I1": 1.0, "I2": 24 / 13, "I3": 1.0, "I4": 13 / 17, "IOUT": 1.0}
    for name, value in expected.items():
        assert gains[name] == pytest.approx(value, rel=0.015)


def test_offset_is_root_sum_of_squares():
    table = typical_table()
    for entry in table["integrator"].values():
        entry["w1"] = 0.0
    for entry in table["node"].values():
        entry["offset_sigma"] = 0.0
    table["node"]["I2"]["offset_sigma"] = 10.0
    table["node"]["IOUT"]["offset_sigma"] = 7.0
    expected = 1e-9 * math.hypot(10.0 * 24 / 13, 7.0)
    assert model.parse(table).offset_sigma() == pytest.approx(expected, rel=1e-9)


def quiet(table):
    for entry in table["node"].values():
        entry["noise_density"] = 0.0
        entry.pop("flicker_corner", None)
    return table


def test_output_noise_referred_through_butterworth():
    density, low, high = 1e-23, 100.0, 20e3
    table = quiet(designed(0.0))
    table["node"]["IOUT"]["noise_density"] = density
    expected = math.sqrt(density * ((high - low) + (high ** 9 - low ** 9) / (9 * FC ** 8)))
    assert model.parse(table).noise_rms(low, high) == pytest.approx(expected, rel=1e-4)


def test_input_flicker_noise():
    density, corner, low, high = 1e-22, 2e3, 100.0, 20e3
    table = quiet(designed(0.0))
    table["node"]["I1"]["noise_density"] = density
    table["node"]["I1"]["flicker_corner"] = corner
    expected = math.sqrt(density * ((high - low) + corner * math.log(high / low)))
    assert model.parse(table).noise_rms(low, high) == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
# Parameter file errors
# ------------------------------------------------------------------------------

def write_variant(tmp_path, old, new):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


BROKEN = [
    ("[integrator.I3]\nw0 = 111.98e3\n", "[integrator.I3]\n", r"integrator\.I3\.w0: missing"),
    ("[node.IOUT]", "[node.OUT]", r"node\.OUT: unknown"),
    *[("[copy.d3]\nratio      = 0.7647058823529411", f"[copy.d3]\nratio      = {value}",
       r"copy\.d3\.ratio: not finite") for value in ("nan", "inf", "-inf")],
    *[("ratio      = 1.8461538461538463", f"ratio      = {value}",
       r"copy\.d1\.ratio: must be a number") for value in ('"24/13"', "true", "[1.0]")],
    ("[node.I1]\n", "[node.I1]\nflicker_corners = 1e3\n", r"node\.I1\.flicker_corners: unknown"),
    ("[copy.g]\n", "[copy.g]\npole = -5e6\n", r"copy\.g\.pole: must be positive"),
    ("[copy.g]\n", "[copy.g]\npoles = 5e6\n", r"copy\.g\.poles: unknown"),
]


@pytest.mark.parametrize("old, new, message", BROKEN)
def test_broken_parameter(tmp_path, old, new, message):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(model.ParameterError, match=message):
        model.load(path)


def test_garbled_file():
    with pytest.raises(model.ParameterError, match="not valid TOML"):
        model.load(CASES / "model_garbled.toml")


def test_missing_offset_is_refused(tmp_path):
    filter_ = model.load(write_variant(tmp_path, "[node.I3]\noffset_sigma  = 14.0\n", "[node.I3]\n"))
    assert filter_.noise_rms() > 0
    with pytest.raises(model.ParameterError, match=r"variant\.toml: node\.I3\.offset_sigma: missing"):
        filter_.offset_sigma()


def without_offsets(tmp_path):
    lines = TYPICAL.read_text().splitlines(keepends=True)
    path = tmp_path / "fitted.toml"
    path.write_text("".join(line for line in lines if not line.startswith("offset_sigma")))
    return path


def test_file_without_offsets_names_every_node(tmp_path):
    filter_ = model.load(without_offsets(tmp_path))
    assert filter_.cutoff() == pytest.approx(model.load(TYPICAL).cutoff())
    with pytest.raises(model.ParameterError) as caught:
        filter_.offset_sigma()
    assert all(f"node.{name}.offset_sigma" in str(caught.value) for name in model.NODES)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(capsys):
    assert model.main([str(TYPICAL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cutoff_khz", "im3_dbc", "offset_na", "noise_na"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_command_line_without_offsets(tmp_path, capsys):
    assert model.main([str(without_offsets(tmp_path))]) == 0
    output = capsys.readouterr()
    assert [line.split(" = ")[0] for line in output.out.splitlines()] == ["cutoff_khz", "im3_dbc", "noise_na"]
    assert "node.I1.offset_sigma" in output.err


def test_command_line_refuses_bad_file(capsys):
    assert model.main([str(CASES / "model_garbled.toml")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Dynamic-range sweep
# ------------------------------------------------------------------------------

def test_sweep_grid():
    grid = dynamic_range.amplitudes()
    assert grid[0] == pytest.approx(10e-9) and grid[-1] == pytest.approx(4e-6)
    assert any(math.isclose(amplitude, model.FULL_SCALE_TONE, rel_tol=1e-12) for amplitude in grid)
    assert np.allclose(np.diff(np.log10(grid[:-1])), 1 / 6)


def test_crossing_interpolates_on_log_amplitude():
    grid = dynamic_range.amplitudes()
    levels = [-40 + 40 * math.log10(amplitude / 2.5e-6) for amplitude in grid]
    amplitude, reason = dynamic_range.crossing(grid, levels, -40.0)
    assert reason is None
    assert amplitude == pytest.approx(2.5e-6, rel=1e-9)
    assert dynamic_range.dynamic_range(amplitude, 2.5e-9 / math.sqrt(2)) == pytest.approx(60.0)


def test_crossing_not_reached():
    grid = dynamic_range.amplitudes()
    assert dynamic_range.crossing(grid, [-50.0] * len(grid), -40.0) == (None, "not reached below 4 uA")


def test_crossing_above_a_failed_run_is_not_given():
    grid = [1e-7, 1e-6, 2e-6]
    levels = [-60.0, dynamic_range.Failure("diverged", "a state overflowed"), -20.0]
    assert dynamic_range.crossing(grid, levels, -40.0) == (None, "not found (diverged at 1 uA)")


def test_failed_runs_are_written_as_such(tmp_path):
    corner = dynamic_range.sweep("tt", runaway(tmp_path), [1e-7, 4e-6])
    assert isinstance(corner.im3[0], float)
    assert corner.im3[1].kind == "diverged"
    text = dynamic_range.document([corner], ["python3", "-m", "cayo.dynamic_range"], None, None)
    assert "- diverged (a state overflowed" in text
    assert "- not found (diverged at 4 uA)" in text


def test_sweep_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dynamic_range, "LOWEST_TONE", 1e-6)
    out = tmp_path / "doc" / "dynamic_range.rst"
    argv = [str(TYPICAL), "--names", "tt", "--out", str(out)]
    assert dynamic_range.main(argv) == 0
    text = out.read_text()
    assert text.startswith(".. ---")
    assert "Generated by python3 -m cayo.dynamic_range" in text
    assert str(TYPICAL) in text
    for number in range(1, 6):
        assert f"\n{number}. " in text
    assert "not reached below 4 uA" in text


def test_sweep_refuses_a_missing_file(tmp_path, capsys):
    out = tmp_path / "dynamic_range.rst"
    argv = [str(TYPICAL), str(tmp_path / "absent.toml"), "--names", "tt", "ss_cold", "--out", str(out)]
    assert dynamic_range.main(argv) == 1
    assert "absent.toml" in capsys.readouterr().err
    assert not out.exists()
