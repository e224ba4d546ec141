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
