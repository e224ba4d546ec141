# ------------------------------------------------------------------------------
# test_replicas.py : copies of device sizes agree with the schematics
# ------------------------------------------------------------------------------
"""Some device sizes are written twice: the layout script's size tables copy
psti_core and subtractor, the core and cmstep benches hold replicas of M1,
the followers, the sense pair and the tail (device parameters cannot be read
from an extracted netlist), and bias_cgm's VGG replica MN6 copies M1. Each copy is read back
here and compared with the schematic it copies."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).parents[1]


def schematic_devices(cell):
    """name -> (W, L, mult) of every MOS, and name -> (L,) of every resistor."""
    text = (ROOT / "design" / f"{cell}.sch").read_text()
    devices = {}
    for match in re.finditer(r"\{name=(\w+) ([^}]*)", text):
        name, fields = match.groups()
        values = dict(re.findall(r"\b(W|L|mult)=([0-9.]+)", fields))
        if "L" in values and "W" in values:
            devices[name] = (float(values["W"]), float(values["L"]), int(values.get("mult", 1)))
    assert devices, f"no devices read from {cell}.sch"
    return devices


def layout_table(array):
    text = (ROOT / "layout" / "int_bal.tcl").read_text()
    body = re.search(r"array set %s \{(.*?)\n\}" % array, text, re.S)
    assert body, f"{array} not found in layout/int_bal.tcl"
    table = {}
    for name, spec in re.findall(r"^\s*(\w+)\s+\{([^}]*)\}", body.group(1), re.M):
        table[name] = spec.split()
    assert table, f"{array} is empty"
    return table


@pytest.mark.parametrize("array, cell", [("core_size", "psti_core"), ("sub_size", "subtractor")])
def test_layout_sizes_follow_schematic(array, cell):
    schematic = schematic_devices(cell)
    for name, spec in layout_table(array).items():
        if name.startswith("D") and name not in schematic:
            continue  # dummies of the layout, no schematic device
        assert name in schematic, f"{array}: {name} is not in {cell}.sch"
        w, l, mult = schematic[name]
        if spec[0] == "res":
            assert float(spec[1]) == pytest.approx(l), f"{name}: length"
        else:
            assert (float(spec[1]), float(spec[2]), int(spec[3])) == (w, l, mult), name


def replicas(bench, prefix):
    """name -> (W, L) of the bench's replica devices whose name starts with prefix."""
    text = (ROOT / "bench" / bench).read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith(prefix):
            values = dict(re.findall(r"\b(W|L)=([0-9.]+)", line))
            found[words[0].upper()] = (float(values["W"]), float(values["L"]))
    assert found, f"no replicas {prefix}* in {bench}"
    return found


def test_core_bench_replicas_follow_psti_core():
    core = schematic_devices("psti_core")
    for name, size in replicas("core.spice", "XR").items():
        device = "M" + re.match(r"XR[AB]M(\d+)", name).group(1)
        assert size == core[device][:2], f"{name} against {device}"


def test_cmstep_replicas_follow_m1():
    m1 = schematic_devices("psti_core")["M1"][:2]
    for name, size in replicas("cmstep.spice", "XR").items():
        assert size == m1, name


def test_vgg_replica_follows_m1():
    m1 = schematic_devices("psti_core")["M1"][:2]
    assert schematic_devices("bias_cgm")["MN6"][:2] == m1
