# ------------------------------------------------------------------------------
# test_spectrum.py : synthetic records for the tone and IM3 measurement
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from cayo import spectrum

CASES = pathlib.Path(__file__).parent / "cases"


def two_tone(first=5e3, second=5.5e3, lower_dbc=-50.0, upper_dbc=-44.0,
             amplitude=1e-6, length=4e-3, count=4096, offset=3e-6):
    """Tones of equal amplitude with IM3 products of known level."""
    time = np.arange(count) * (length / count)
    low, high = sorted((first, second))
    value = (offset
             + amplitude * np.sin(2 * math.pi * first * time)
             + amplitude * np.sin(2 * math.pi * second * time + 0.7)
             + amplitude * 10 ** (lower_dbc / 20) * np.sin(2 * math.pi * (2 * low - high) * time + 1.1)
             + amplitude * 10 ** (upper_dbc / 20) * np.sin(2 * math.pi * (2 * high - low) * time - 0.4))
    return time, value


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_tone_amplitude_is_peak():
    time, value = two_tone()
    assert spectrum.tone(time, value, 5e3) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_upper_product_is_worse(first, second):
    time, value = two_tone(first, second, lower_dbc=-52.0, upper_dbc=-43.0)
    assert spectrum.im3(time, value, first, second) == pytest.approx(-43.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(5e3, 5.5e3), (5.5e3, 5e3)])
def test_lower_product_is_worse(first, second):
    time, value = two_tone(first, second, lower_dbc=-41.0, upper_dbc=-58.0)
    assert spectrum.im3(time, value, first, second) == pytest.approx(-41.0, abs=0.01)


def test_products_against_nearer_tone():
    # The upper tone is 6 dB below the lower one: a product measured against
    # the wrong tone would read 6 dB off.
    time = np.arange(4096) * (4e-3 / 4096)
    value = (1e-6 * np.sin(2 * math.pi * 5e3 * time)
             + 0.5e-6 * np.sin(2 * math.pi * 5.5e3 * time)
             + 0.5e-6 * 10 ** (-40 / 20) * np.sin(2 * math.pi * 6e3 * time)
             + 1e-6 * 10 ** (-60 / 20) * np.sin(2 * math.pi * 4.5e3 * time))
    assert spectrum.im3(time, value, 5e3, 5.5e3) == pytest.approx(-40.0, abs=0.01)


def test_amplitude_factor_of_two_moves_six_db():
    time, value = two_tone(upper_dbc=-50.0, lower_dbc=-60.0)
    doubled = value + (1e-6 * 10 ** (-50 / 20)) * np.sin(2 * math.pi * 6e3 * time - 0.4)
    assert spectrum.im3(time, doubled, 5e3, 5.5e3) == pytest.approx(-50.0 + 20 * math.log10(2), abs=0.01)


def test_gain_and_rejection_signs(tmp_path):
    time = np.arange(8192) * (1e-3 / 8192)
    source = 1e-6 * (np.sin(2 * math.pi * 2e3 * time) + np.sin(2 * math.pi * 100e3 * time))
    response = 0.9e-6 * np.sin(2 * math.pi * 2e3 * time) + 1e-9 * np.sin(2 * math.pi * 100e3 * time)
    assert spectrum.gain(time, source, response, 2e3) == pytest.approx(20 * math.log10(0.9), abs=1e-4)
    assert -spectrum.gain(time, source, response, 100e3, passband=False) == pytest.approx(60.0, abs=1e-3)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, source, response]))
    assert spectrum.main(["gain", str(path), "--pass", "2e3", "--stop", "1e5"]) == 0


def test_command_line_prints_figure(tmp_path, capsys):
    time, value = two_tone(upper_dbc=-47.5, lower_dbc=-55.0)
    path = tmp_path / "im3.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert spectrum.main(["im3", str(path), "--f1", "5e3", "--f2", "5.5e3"]) == 0
    line = capsys.readouterr().out.strip()
    name, number = line.split(" = ")
    assert name == "im3_dbc"
    assert float(number) == pytest.approx(-47.5, abs=0.01)


# ------------------------------------------------------------------------------
# Records that must be refused
# ------------------------------------------------------------------------------

def test_short_record_fails():
    time, value = two_tone(count=32, length=2e-3)
    with pytest.raises(spectrum.RecordError, match="short"):
        spectrum.im3(time, value, 5e3, 5.5e3)


def test_record_shorter_than_product_spacing_fails():
    time, value = two_tone(length=1e-3, count=1024)
    with pytest.raises(spectrum.RecordError, match="coherent"):
        spectrum.im3(time, value, 5e3, 5.5e3)


def test_non_coherent_record_fails():
    time, value = two_tone(length=4.1e-3)
    with pytest.raises(spectrum.RecordError, match="coherent"):
        spectrum.im3(time, value, 5e3, 5.5e3)


def test_non_finite_record_fails():
    time, value = two_tone()
    value[100] = math.nan
    with pytest.raises(spectrum.RecordError, match="finite"):
        spectrum.im3(time, value, 5e3, 5.5e3)


def test_non_uniform_record_fails():
    time, value = two_tone()
    time[10] += 0.3 * (time[1] - time[0])
    with pytest.raises(spectrum.RecordError, match="uniform"):
        spectrum.im3(time, value, 5e3, 5.5e3)


def test_tone_above_nyquist_fails():
    time, value = two_tone(count=64, length=4e-3)
    with pytest.raises(spectrum.RecordError, match="outside"):
        spectrum.tone(time, value, 10e3)


@pytest.mark.parametrize("name", ["garbled_record.txt", "ragged_record.txt", "empty_record.txt"])
def test_bad_files_fail(name):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(CASES / name)


def test_missing_file_fails_on_command_line(tmp_path, capsys):
    assert spectrum.main(["im3", str(tmp_path / "none.txt"), "--f1", "5e3", "--f2", "5.5e3"]) == 1
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Dead outputs
# ------------------------------------------------------------------------------

def dead_records(count=4096, length=4e-3):
    time = np.arange(count) * (length / count)
    generator = np.random.default_rng(7)
    return time, {
        "flat": np.full(count, 2.5e-6),
        "near_zero": 1e-18 * generator.standard_normal(count),
    }


@pytest.mark.parametrize("kind", ["flat", "near_zero"])
def test_im3_refuses_dead_record(kind):
    time, records = dead_records()
    with pytest.raises(spectrum.RecordError, match="flat|no 5"):
        spectrum.im3(time, records[kind], 5e3, 5.5e3)


@pytest.mark.parametrize("kind", ["flat", "near_zero"])
def test_im3_command_refuses_dead_record(kind, tmp_path, capsys):
    time, records = dead_records()
    path = tmp_path / "im3.txt"
    np.savetxt(path, np.column_stack([time, records[kind]]))
    assert spectrum.main(["im3", str(path), "--f1", "5e3", "--f2", "5.5e3"]) == 1
    assert "spectrum:" in capsys.readouterr().err


def test_im3_floor_refuses_faint_tones():
    # Clean tones a million times too small still measure -50 dBc, so the
    # bench names the least amplitude it expects.
    time, value = two_tone(lower_dbc=-50.0, upper_dbc=-55.0, amplitude=1e-12, offset=0.0)
    assert spectrum.im3(time, value, 5e3, 5.5e3) == pytest.approx(-50.0, abs=0.01)
    with pytest.raises(spectrum.RecordError, match="floor"):
        spectrum.im3(time, value, 5e3, 5.5e3, floor=0.1e-6)


def test_im3_refuses_one_missing_tone():
    time = np.arange(4096) * (4e-3 / 4096)
    value = 1e-6 * np.sin(2 * math.pi * 5e3 * time) + 1e-9 * np.sin(2 * math.pi * 6e3 * time)
    with pytest.raises(spectrum.RecordError, match="no 5500 Hz"):
        spectrum.im3(time, value, 5e3, 5.5e3)


@pytest.mark.parametrize("kind", ["flat", "near_zero"])
def test_gain_refuses_dead_response(kind, tmp_path, capsys):
    time, records = dead_records(count=8192, length=1e-3)
    source = 1e-6 * (np.sin(2 * math.pi * 2e3 * time) + np.sin(2 * math.pi * 100e3 * time))
    with pytest.raises(spectrum.RecordError, match="response"):
        spectrum.gain(time, source, records[kind], 2e3)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, source, records[kind]]))
    assert spectrum.main(["gain", str(path), "--pass", "2e3", "--stop", "1e5"]) == 1
    assert "spectrum:" in capsys.readouterr().err


def test_gain_refuses_faint_passband():
    time = np.arange(8192) * (1e-3 / 8192)
    source = 1e-6 * (np.sin(2 * math.pi * 2e3 * time) + np.sin(2 * math.pi * 100e3 * time))
    response = 1e-12 * np.sin(2 * math.pi * 2e3 * time)
    with pytest.raises(spectrum.RecordError, match="floor"):
        spectrum.gain(time, source, response, 2e3)


def test_rejection_refuses_absent_stop_tone_as_infinite():
    time = np.arange(8192) * (1e-3 / 8192)
    source = 1e-6 * (np.sin(2 * math.pi * 2e3 * time) + np.sin(2 * math.pi * 100e3 * time))
    response = 1e-6 * np.sin(2 * math.pi * 2e3 * time)
    rejection = -spectrum.gain(time, source, response, 100e3, passband=False)
    assert rejection > 150
    with pytest.raises(spectrum.RecordError, match="finite"):
        spectrum.gain(time, source, np.zeros_like(time), 100e3, passband=False)


def test_gain_refuses_dead_source():
    time = np.arange(8192) * (1e-3 / 8192)
    response = 1e-6 * np.sin(2 * math.pi * 2e3 * time)
    with pytest.raises(spectrum.RecordError, match="source record is flat"):
        spectrum.gain(time, np.zeros_like(time), response, 2e3)


# ------------------------------------------------------------------------------
# Every product to third order
# ------------------------------------------------------------------------------
# The 5 kHz tone is the larger, so every product is read against it in either
# tone order. Each product has its own level, so a swapped pair reads wrong.
LOUD = 1e-6
SOFT = 0.7e-6
PRODUCT_LEVELS = {
    500.0: -71.0,
    4.5e3: -47.0,
    6e3: -52.0,
    10e3: -58.0,
    10.5e3: -63.0,
    11e3: -66.0,
    15e3: -74.0,
    15.5e3: -77.0,
    16e3: -80.0,
    16.5e3: -83.0,
}

NAMES_LOW_FIRST = {
    "im2_f2_minus_f1": 500.0,
    "im3_2f1_minus_f2": 4.5e3,
    "im3_2f2_minus_f1": 6e3,
    "hd2_f1": 10e3,
    "im2_f1_plus_f2": 10.5e3,
    "hd2_f2": 11e3,
    "hd3_f1": 15e3,
    "im3_2f1_plus_f2": 15.5e3,
    "im3_f1_plus_2f2": 16e3,
    "hd3_f2": 16.5e3,
}

NAMES_HIGH_FIRST = {
    "im2_f1_minus_f2": 500.0,
    "im3_2f1_minus_f2": 6e3,
    "im3_2f2_minus_f1": 4.5e3,
    "hd2_f1": 11e3,
    "im2_f1_plus_f2": 10.5e3,
    "hd2_f2": 10e3,
    "hd3_f1": 16.5e3,
    "im3_2f1_plus_f2": 16e3,
    "im3_f1_plus_2f2": 15.5e3,
    "hd3_f2": 15e3,
}

ORDERS = [(5e3, 5.5e3, NAMES_LOW_FIRST), (5.5e3, 5e3, NAMES_HIGH_FIRST)]


def product_record(levels=None, count=4000, length=2e-3, offset=-4e-6):
    """The im3 bench's grid: 2 ms on 0.5 us, tones at 5 and 5.5 kHz."""
    levels = PRODUCT_LEVELS if levels is None else levels
    time = np.arange(count) * (length / count)
    value = (offset
             + LOUD * np.sin(2 * math.pi * 5e3 * time)
             + SOFT * np.sin(2 * math.pi * 5.5e3 * time + 0.9))
    for index, (frequency, dbc) in enumerate(sorted(levels.items())):
        value = value + LOUD * 10 ** (dbc / 20) * np.sin(2 * math.pi * frequency * time + 0.3 * index)
    return time, value


@pytest.mark.parametrize("first, second, names", ORDERS)
def test_products_known_levels(first, second, names):
    time, value = product_record()
    measured = dict(spectrum.products(time, value, first, second))
    assert set(measured) == set(names)
    for name, frequency in names.items():
        assert measured[name] == pytest.approx(PRODUCT_LEVELS[frequency], abs=0.01), name


@pytest.mark.parametrize("first, second, names", ORDERS)
def test_products_double_amplitude_moves_six_db(first, second, names):
    levels = dict(PRODUCT_LEVELS)
    levels[15e3] += 20 * math.log10(2)
    time, value = product_record(levels)
    measured = dict(spectrum.products(time, value, first, second))
    name = next(name for name, frequency in names.items() if frequency == 15e3)
    assert measured[name] == pytest.approx(-74.0 + 6.0206, abs=0.01)


@pytest.mark.parametrize("first, second, names", ORDERS)
@pytest.mark.parametrize("loudest, dbc", [(4.5e3, -47.0), (16.5e3, -41.5)])
def test_products_worst(first, second, names, loudest, dbc, tmp_path, capsys):
    levels = dict(PRODUCT_LEVELS)
    levels[loudest] = dbc
    time, value = product_record(levels)
    path = tmp_path / "im3_record.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert spectrum.main(["products", str(path), "--f1", f"{first:g}", "--f2", f"{second:g}",
                          "--floor", "0.1e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert len(printed) == 11
    assert float(printed["products_worst_dbc"]) == pytest.approx(dbc, abs=0.01)
    worst = next(name for name, frequency in names.items() if frequency == loudest)
    assert float(printed[f"{worst}_dbc"]) == pytest.approx(dbc, abs=0.01)


def shortened(time, value):
    return time[:40], value[:40]


def stretched(time, value):
    return product_record(length=2.05e-3)


def uneven(time, value):
    time = time.copy()
    time[200] += 0.4 * (time[1] - time[0])
    return time, value


def unbounded(time, value):
    value = value.copy()
    value[300] = math.inf
    return time, value


@pytest.mark.parametrize("damage, match", [(shortened, "short"), (stretched, "coherent"),
                                           (uneven, "uniform"), (unbounded, "finite")])
def test_products_broken_record_fails(damage, match):
    time, value = damage(*product_record())
    with pytest.raises(spectrum.RecordError, match=match):
        spectrum.products(time, value, 5e3, 5.5e3)


@pytest.mark.parametrize("name", ["garbled_record.txt", "ragged_record.txt", "empty_record.txt"])
def test_products_command_refuses_bad_files(name, capsys):
    assert spectrum.main(["products", str(CASES / name), "--f1", "5e3", "--f2", "5.5e3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "spectrum:" in captured.err


def test_products_command_refuses_short_record(tmp_path, capsys):
    time, value = product_record(count=40, length=2e-3)
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert spectrum.main(["products", str(path), "--f1", "5e3", "--f2", "5.5e3"]) == 1
    assert "short" in capsys.readouterr().err


@pytest.mark.parametrize("kind", ["flat", "near_zero"])
def test_products_refuse_dead_record(kind):
    time, records = dead_records(count=4000, length=2e-3)
    with pytest.raises(spectrum.RecordError, match="flat|no 5"):
        spectrum.products(time, records[kind], 5e3, 5.5e3)


def test_products_refuse_one_missing_tone():
    time = np.arange(4000) * (2e-3 / 4000)
    value = 1e-6 * np.sin(2 * math.pi * 5e3 * time) + 1e-9 * np.sin(2 * math.pi * 10e3 * time)
    with pytest.raises(spectrum.RecordError, match="no 5500 Hz"):
        spectrum.products(time, value, 5e3, 5.5e3)


def test_products_floor_refuses_faint_tones():
    time, value = product_record()
    with pytest.raises(spectrum.RecordError, match="floor"):
        spectrum.products(time, value * 1e-6, 5e3, 5.5e3, floor=0.1e-6)


def test_products_above_band_edge_fail():
    time, value = product_record()
    with pytest.raises(spectrum.RecordError, match="band edge"):
        spectrum.products(time, value, 5e3, 5.5e3, edge=16e3)


def test_products_on_a_tone_fail():
    time = np.arange(4000) * (2e-3 / 4000)
    value = 1e-6 * (np.sin(2 * math.pi * 5e3 * time) + np.sin(2 * math.pi * 10e3 * time))
    with pytest.raises(spectrum.RecordError, match="holds a tone"):
        spectrum.products(time, value, 5e3, 10e3)
