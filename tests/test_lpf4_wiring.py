# ------------------------------------------------------------------------------
# test_lpf4_wiring.py : loop signs and poles of the lpf4 wiring
# ------------------------------------------------------------------------------
"""The balanced pairs of lpf4.spice are read back into a signal-flow matrix of
ideal inverting integrators, whose poles must all lie in the left half-plane
and match the Butterworth prototype. A pair wired to the swapped inputs counts
with a minus sign."""
import pathlib

import numpy as np
import pytest

from cayo import coefficients

LPF4 = pathlib.Path(__file__).parents[1] / "design" / "lpf4.spice"
PORTS = {
    "int_bal": "VDD VSS INP INN OUT VBN VBNC VBP VBPC VGG VBA".split(),
    "in_stage": "VDD VSS IIN VCM OUTP OUTN VBN VBNC VBP VBPC VBA".split(),
    "coef1": "VDD VSS IN FWDP FWDN FBP FBN VBN VBNC VBP VBPC VBA".split(),
    "coef2": "VDD VSS IN FWDP FWDN FBP FBN VBN VBNC VBP VBPC VBA".split(),
    "coef3": "VDD VSS IN FWDP FWDN FBP FBN VBN VBNC VBP VBPC VBA".split(),
    "coef4": "VDD VSS IN IOUT FBP FBN VBN VBNC VBP VBPC VBA".split(),
    "bias_cgm": "VDD VSS VBN VBNC VBP VBPC VGG VBA".split(),
}
NOMINAL = {"coef1": 1.8478, "coef2": 1.0, "coef3": 0.7654, "coef4": 1.0}


def instances(text):
    body = text.split(".subckt lpf4", 1)[1].split(".ends", 1)[0]
    found = {}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        nets = dict(zip(PORTS[cell], words[1:-1]))
        assert len(words) - 2 == len(PORTS[cell]), f"{words[0]}: port count"
        found[words[0]] = (cell, nets)
    return found


def flow_matrix(text, gains):
    cells = instances(text)
    integrators = [nets for cell, nets in cells.values() if cell == "int_bal"]
    inputs = [(nets["INP"], nets["INN"]) for nets in integrators]
    outputs = [nets["OUT"] for nets in integrators]
    matrix = np.zeros((4, 4))
    drive = np.zeros(4)

    def add(positive, negative, gain, column):
        for row, pair in enumerate(inputs):
            if (positive, negative) == pair:
                sign = 1
            elif (negative, positive) == pair:
                sign = -1
            else:
                continue
            if column is None:
                drive[row] += sign * gain
            else:
                matrix[row, column] += sign * gain
            return
        raise AssertionError(f"pair {positive} {negative} reaches no integrator")

    for cell, nets in cells.values():
        if cell == "in_stage":
            add(nets["OUTP"], nets["OUTN"], 1.0, None)
        elif cell.startswith("coef"):
            column = outputs.index(nets["IN"])
            add(nets["FBP"], nets["FBN"], gains[cell], column)
            if "FWDP" in nets:
                add(nets["FWDP"], nets["FWDN"], 1.0, column)
    return matrix, drive


def test_loops_are_negative_and_butterworth():
    matrix, drive = flow_matrix(LPF4.read_text(), NOMINAL)
    # s x = -A x - b u for unit w0: poles are the eigenvalues of -A
    poles = np.linalg.eigvals(-matrix)
    assert np.all(poles.real < 0)
    prototype = np.roots(np.polymul([1, 1.8478, 1], [1, 0.7654, 1]))
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex(prototype), abs=1e-3)
    assert drive.tolist() == [1.0, 0.0, 0.0, 0.0]


def test_swapped_loop_pair_is_caught():
    text = LPF4.read_text().replace("x2 i3p i3n i1n i1p", "x2 i3p i3n i1p i1n")
    poles = np.linalg.eigvals(-flow_matrix(text, NOMINAL)[0])
    assert np.any(poles.real > 0)


def test_design_ratios_match_prototype():
    result = coefficients.design(2 * np.pi * 19.1e3, 0.0, 19.1e3)
    for cell, name in zip(NOMINAL, ("d1", "d2", "d3", "d4")):
        assert result[name] == pytest.approx(NOMINAL[cell], abs=1e-4)
