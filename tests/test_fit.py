# ------------------------------------------------------------------------------
# test_fit.py : model bench fits against known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from cayo import fit, model

FREQUENCY = np.logspace(2, 5, 121)
S = 2j * math.pi * FREQUENCY


def test_integrator_fit():
    w0, w1 = 110e3, 600.0
    found = fit.fit_integrator(FREQUENCY, w0 / (S + w1))
    assert found[:2] == pytest.approx((w0, w1), rel=1e-6)


@pytest.mark.parametrize("delay", [25e-9, -85e-9])
def test_integrator_fit_with_delay(delay):
    w0, w1 = 146e3, 300.0
    found = fit.fit_integrator(FREQUENCY, w0 / ((S + w1) * (1 + S * delay)))
    assert found == pytest.approx((w0, w1, delay), rel=1e-6)


def test_integrator_fit_refuses_a_lead():
    with pytest.raises(fit.BenchError, match="integrator fit"):
        fit.fit_integrator(FREQUENCY, -110e3 / (S + 600.0))


def test_copy_fit():
    gain, pole = 1.0062, 4.7e6
    found, fitted = fit.fit_copy(FREQUENCY, gain / (1 + S / pole))
    assert fitted == pytest.approx(pole, rel=1e-6)
    assert found == pytest.approx(gain / abs(1 + 2j * math.pi * 1e3 / pole), rel=1e-9)


def test_copy_without_lag_has_no_pole():
    assert fit.fit_copy(FREQUENCY, np.full(len(S), 0.77 + 0j)) == (pytest.approx(0.77), None)


def test_inverted_copy_is_refused():
    with pytest.raises(fit.BenchError, match="not negative"):
        fit.fit_copy(FREQUENCY, np.full(len(S), -1.0 + 0j))


def wired(signs):
    """Wired gains of magnitude 1 with the given signs at 1 kHz."""
    return {name: np.full(3, sign * (1.0 + 0j)) for name, sign in signs.items()}


def test_signs_as_lpf4_is_wired():
    # the signs that the stage benches measure on this netlist
    signs = {"input": 1, "d1": 1, "forward1": 1, "d2": 1, "b": 1,
             "d3": 1, "forward3": -1, "d4": -1, "g": -1}
    gains = fit.model_gains(wired(signs))
    assert all(gains[name][0].real == pytest.approx(1.0) for name in gains)


def test_positive_loop_is_caught():
    # d4 wired the other way round closes section B positively
    signs = {"input": 1, "d1": 1, "forward1": 1, "d2": 1, "b": 1,
             "d3": 1, "forward3": -1, "d4": 1, "g": -1}
    gains = fit.model_gains(wired(signs))
    with pytest.raises(fit.BenchError, match="not negative"):
        fit.fit_copy(np.array([1e3, 2e3, 5e3, 1e4, 2e4]), np.full(5, gains["d4"][0]))


def record(values, count=4096, length=2e-3):
    time = np.arange(count) * (length / count)
    return time, values(time)


def two_tones(time, amplitude, phase=0.0):
    low, high = fit.TONES
    return amplitude * (np.cos(2 * math.pi * low * time + phase) + np.cos(2 * math.pi * high * time))


def test_cubic_of_a_memoryless_stage():
    a3, amplitude = -2e9, 0.5e-6
    time, entering = record(lambda time: two_tones(time, amplitude, 0.4))
    leaving = entering + a3 * entering ** 3
    low, high = fit.TONES
    first = fit.products(time, entering, low, high)
    after = fit.products(time, leaving, low, high)
    own = {point: after[point] - first[point] for point in after}
    assert fit.cubic(own, first) == pytest.approx(a3, rel=1e-3)


def test_integrator_cubics_separate_both_terms():
    # products of an output cubic and of a cubic returned through T
    a3, b3, w0 = -3.5e8, -7e8, 112e3
    low, high = fit.TONES

    def transfer(point):
        return w0 / (2j * math.pi * point + 500.0)

    first = {low: 1e-6 * np.exp(0.3j), high: 0.9e-6 * np.exp(-0.2j)}
    own = {2 * low - high: (a3 - transfer(2 * low - high) * b3) * 0.75 * first[low] ** 2 * np.conj(first[high]),
           2 * high - low: (a3 - transfer(2 * high - low) * b3) * 0.75 * first[high] ** 2 * np.conj(first[low])}
    found = fit.integrator_cubics(own, first, transfer)
    assert found[:2] == pytest.approx((a3, b3), rel=1e-9)
    assert found[2] < 1e-9


def test_settings_file(tmp_path):
    path = tmp_path / "stage_settings.spice"
    fit.settings(path, 0.52, [1e-9, 2e-9, 3e-9, 4e-9], [1e-7, 2e-7, 3e-7, 4e-7], 1e-6)
    text = path.read_text()
    for name in ("level", "tone_input", "trim4", "tone4"):
        assert f".param {name} = " in text


def test_parameter_file_round_trip(tmp_path):
    integrators = {name: (110e3, 500.0, 12e-9) for name in model.INTEGRATORS}
    ratios = {name: 1.0 for name in model.COPIES}
    gains = {name: (1.0, 5e6) for name in model.COPIES}
    terms = {("integrator", name): (-1e9, -5e8, 0.1) for name in model.INTEGRATORS}
    terms.update({("copy", name): -1e9 for name in model.COPIES})
    noise = {name: (1e-23, 500.0) for name in model.NODES}
    path = tmp_path / "model_params.toml"
    fit.write_table(fit.table(integrators, ratios, gains, terms, noise), path, "tt")
    loaded = model.load(path)
    assert loaded.copies["d1"].pole == pytest.approx(5e6)
    assert loaded.integrators["I3"].w1 == pytest.approx(500.0)
    assert loaded.integrators["I3"].b3 == pytest.approx(-5e8)
    assert loaded.integrators["I3"].delay == pytest.approx(12e-9)
    with pytest.raises(model.ParameterError, match="offset"):
        loaded.offset_sigma()

    # every value names its stage bench
    values = [line for line in path.read_text().splitlines() if " = " in line and not line.startswith("#")]
    assert len(values) == 4 * 5 + 9 * 4 + 5 * 2
    assert all("  # model_" in line or "  # coef" in line or "  # unity" in line or "  # none" in line
               for line in values)
    assert any("w0" in line and "model_linear stage 3" in line for line in values)
    assert any("a3" in line and "model_tones stage 4: coef4" in line for line in values)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_failed_simulation_is_refused(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nlet x = nosuchvector\n.endc\n.end\n")
    with pytest.raises(fit.BenchError, match="ngspice failed"):
        fit.simulate(deck, tmp_path)


def test_missing_figure_is_refused():
    with pytest.raises(fit.BenchError, match="cutoff_khz"):
        fit.printed("gain_1k_db = 0.06\n", "cutoff_khz")


def test_offset_samples_only_at_tt(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert fit.main(["--offset"]) == 1
    assert "corner tt only" in capsys.readouterr().err
