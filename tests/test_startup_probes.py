# ------------------------------------------------------------------------------
# test_startup_probes.py : the startup bench's probes in the extracted int_bal
# ------------------------------------------------------------------------------
# bench/startup.spice reads core A's tail (M14) and M1 in each int_bal by the
# names Magic gives them in the extracted netlist. Those names follow the
# layout script, so each is checked here against its terminals and size in a
# fresh extraction of build/layout/int_bal.gds (make layout).
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parents[1]
BENCH = ROOT / "bench" / "startup.spice"
GDS = ROOT / "build" / "layout" / "int_bal.gds"

# extracted name -> (drain, gate, source, body, model, w, l) of the device meant
PROBES = {
    "X176": ("xa_tail", "VBP", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 8.2, 8.0),   # M14
    "X64":  ("ia", "VGG", "xa_s1", "VSS", "sky130_fd_pr__nfet_01v8", 3.0, 18.0),    # M1
}


def extracted(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not GDS.is_file():
        pytest.fail(f"no layout {GDS.relative_to(ROOT)}: run make layout")
    subprocess.run(["signoff", "extract", "signoff/lowpass.toml", "int_bal", "--to", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    netlist = tmp_path / "int_bal.spice"
    if not netlist.is_file():
        pytest.fail("signoff extract wrote no int_bal.spice")
    devices = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"X\d+", fields[0]) and len(fields) >= 6:
            params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
            devices[fields[0]] = fields[1:6], params
    return devices


def test_bench_names_the_probes():
    text = BENCH.read_text()
    for name in PROBES:
        assert f".{name.lower()}.msky130" in text, f"{name} is not read by {BENCH.name}"


def test_probes_are_the_devices_meant(tmp_path):
    devices = extracted(tmp_path)
    for name, (d, g, s, b, model, w, l) in PROBES.items():
        assert name in devices, f"{name} is not in the extracted int_bal"
        nodes, params = devices[name]
        assert nodes == [d, g, s, b, model], f"{name} is {' '.join(nodes)}"
        assert float(params["w"]) == pytest.approx(w) and float(params["l"]) == pytest.approx(l), \
            f"{name} is w={params['w']} l={params['l']}"
