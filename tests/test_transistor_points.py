# ------------------------------------------------------------------------------
# test_transistor_points.py : im3 bench values beside the model
# ------------------------------------------------------------------------------
import pathlib

import pytest

from cayo import dynamic_range

CASES = pathlib.Path(__file__).parent / "cases"
VALUES = CASES / "im3_tones_values.csv"
TYPICAL = CASES / "model_typ.toml"
TONES = [0.5e-6, 1e-6, 2e-6]
SOURCE = "signoff sim signoff/lowpass.toml im3 --corner tt --at tone=0.5u,1u,2u -j 3 --out build/signoff/im3_probe"


def edited(tmp_path, old, new):
    """The known good file with one edit, which must apply."""
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_spice_numbers():
    assert dynamic_range.spice_number("0.25u") == pytest.approx(0.25e-6)
    assert dynamic_range.spice_number("1Meg") == pytest.approx(1e6)
    assert dynamic_range.spice_number("2e-6") == pytest.approx(2e-6)
    assert dynamic_range.tone_list("0.25u,1u,2u") == pytest.approx([0.25e-6, 1e-6, 2e-6])


@pytest.mark.parametrize("text", ["1x", "", "u", "0.25u,,2u", "1u,1000n", "-1u"])
def test_bad_tone_lists_are_refused(text):
    with pytest.raises(dynamic_range.PointsError):
        dynamic_range.tone_list(text)


def test_known_good_values():
    points = dynamic_range.read_points(VALUES, TONES)
    assert [point.corner for point in points] == ["tt"] * 3
    assert [point.tone for point in points] == pytest.approx(TONES)
    assert [point.im3 for point in points] == [-69.238, -56.537, -28.625]


def test_tones_may_be_asked_in_any_order():
    points = dynamic_range.read_points(VALUES, list(reversed(TONES)))
    assert [point.tone for point in points] == pytest.approx(TONES)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(dynamic_range.PointsError, match="cannot read"):
        dynamic_range.read_points(tmp_path / "values.csv", TONES)


def test_incomplete_file_is_refused():
    with pytest.raises(dynamic_range.PointsError, match="no im3 row at tone=2 uA"):
        dynamic_range.read_points(CASES / "im3_tones_incomplete.csv", TONES)


def test_file_cut_off_in_a_row_is_refused():
    with pytest.raises(dynamic_range.PointsError, match="3 cells, 5 in the header"):
        dynamic_range.read_points(CASES / "im3_tones_garbled.csv", TONES)


@pytest.mark.parametrize("old, new, message", [
    ("-28.625,dBc", "failed,dBc", "is not a number"),
    ("-28.625,dBc", "nan,dBc", "not finite"),
    ("-28.625,dBc", "-28.625,dB", "unit 'dB'"),
    ("tt tone=2u", "tt tone=2x", "not a SPICE number"),
    ("tt tone=2u", "tt tone2u", "is not NAME=VALUE"),
    ("tt tone=2u", "tt tone=2u temp=125", "must set tone and nothing else"),
    ("tt tone=2u", "tt", "must set tone and nothing else"),
    ("tt tone=2u", "ss_cold tone=2u", "more than one corner"),
    ("tt tone=2u", "tt tone=4u", "no im3 row at tone=2 uA"),
    ("im3,tt tone=1u,", "im3,tt tone=1000n,-56.5,dBc,schematic\nim3,tt tone=1u,", "2 im3 rows at tone=1 uA"),
    ("row,where,value", "row,place,value", "lacks one of"),
])
def test_garbled_values_are_refused(tmp_path, old, new, message):
    with pytest.raises(dynamic_range.PointsError, match=message):
        dynamic_range.read_points(edited(tmp_path, old, new), TONES)


def test_a_tone_not_asked_for_is_refused():
    with pytest.raises(dynamic_range.PointsError, match="not asked for"):
        dynamic_range.read_points(VALUES, TONES[:2])


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(dynamic_range.PointsError, match="empty file"):
        dynamic_range.read_points(path, TONES)


# ------------------------------------------------------------------------------
# Document and command line
# ------------------------------------------------------------------------------

def arguments(tmp_path, values):
    return [str(TYPICAL), "--names", "tt", "--out", str(tmp_path / "dynamic_range.rst"),
            "--transistor-points", str(values), "--transistor-tones", "0.5u,1u,2u",
            "--transistor-source", SOURCE]


def test_points_are_set_beside_the_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dynamic_range, "LOWEST_TONE", 1e-6)
    assert dynamic_range.main(arguments(tmp_path, VALUES)) == 0
    text = (tmp_path / "dynamic_range.rst").read_text()
    assert "5. Transistor-level points at tt" in text
    assert "6. What the figures do not include" in text
    assert "--at tone=0.5u,1u,2u" in text
    assert "extraction of its Magic" in text
    assert "     - -28.62\n" in text
    assert "     - 12.7\n" in text
    assert "transistors -28.62 dBc, model" in capsys.readouterr().out


@pytest.mark.parametrize("values", ["absent.csv", "im3_tones_incomplete.csv", "im3_tones_garbled.csv"])
def test_command_line_fails_before_writing(tmp_path, capsys, values):
    assert dynamic_range.main(arguments(tmp_path, CASES / values)) == 1
    assert values in capsys.readouterr().err
    assert not (tmp_path / "dynamic_range.rst").exists()


def test_points_at_a_corner_without_parameters_are_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dynamic_range, "LOWEST_TONE", 1e-6)
    argv = arguments(tmp_path, VALUES)
    argv[argv.index("tt")] = "ff_hot"
    assert dynamic_range.main(argv) == 1
    assert "no parameter file is named" in capsys.readouterr().err
    assert not (tmp_path / "dynamic_range.rst").exists()


def test_points_need_their_tones_and_source(tmp_path):
    argv = [str(TYPICAL), "--names", "tt", "--out", str(tmp_path / "dynamic_range.rst"),
            "--transistor-points", str(VALUES)]
    with pytest.raises(SystemExit):
        dynamic_range.main(argv)
