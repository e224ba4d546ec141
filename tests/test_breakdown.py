# ------------------------------------------------------------------------------
# test_breakdown.py : device groups of the offset breakdown
# ------------------------------------------------------------------------------
import pathlib

import pytest

from cayo import breakdown

CELLS = pathlib.Path(__file__).parent / "cases" / "breakdown" / "cells.spice"

EXPECTED = {
    "coef copies":                   {"XM13", "XM16", "XM20", "XM22"},
    "coef input diodes":             {"XM1", "XM4"},
    "coef pgate and nref branches":  {"XM5", "XM12"},
    "int_bal sense pairs and R1/R2": {"X0", "X1", "X2"},
    "int_bal common-mode injection": {"X3", "X4"},
    "int_bal subtractor, other":     {"X5"},
    "int_bal cores, other":          {"X6", "X7"},
    "in_stage class-A units":        {"XMPI"},
    "in_stage, other":               {"XMSI", "XCI"},
    "bias_cgm":                      {"XMA1"},
}


def kept(text, keep):
    """Names of the devices left unwrapped."""
    out, _ = breakdown.rewrite(text, keep)
    names = set()
    for line in out.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and not words[-1].startswith("mm0_") \
                and words[0] != "x0":
            names.add(words[0])
    return names


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("label, keep", breakdown.GROUPS, ids=[label for label, _ in breakdown.GROUPS])
def test_group_members(label, keep):
    assert kept(CELLS.read_text(), keep) == EXPECTED[label]


def test_groups_partition_the_devices():
    text = CELLS.read_text()
    every = kept(text, lambda *device: True)
    seen = [kept(text, keep) for _, keep in breakdown.GROUPS]
    assert set().union(*seen) == every
    assert sum(len(names) for names in seen) == len(every)


# ------------------------------------------------------------------------------
# Wrapping
# ------------------------------------------------------------------------------

def test_wrapper_switches_mismatch_off_and_keeps_parameters():
    out, count = breakdown.rewrite(CELLS.read_text(), lambda *device: False)
    assert count == 0
    lines = out.splitlines()
    header = lines.index(".subckt mm0_bias_cgm_XMA1 p0 p1 p2 p3 mismatch_factor=0")
    assert lines[header + 1] == ("x0 p0 p1 p2 p3 sky130_fd_pr__nfet_01v8 L=0.18 W=1 nf=1 "
                                 "mult=1 m=1")
    assert "XMA1 GA GA VSS VSS mm0_bias_cgm_XMA1" in lines
    assert "X2 xa_tail xa_sa VSS mm0_int_bal_X2" in lines


def test_group_with_no_device_is_refused(tmp_path):
    sample = tmp_path / "offset" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    (sample / "cells.spice").write_text(".subckt other A\nR1 A 0 1k\n.ends\n")
    (sample / "run.log").write_text("offset_na = 1.0\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(breakdown.BreakdownError, match="matches no device"):
        breakdown.breakdown(tmp_path, tmp_path / "work", 1)


def test_start_up_folder_is_absolute(tmp_path, monkeypatch):
    (tmp_path / "run" / "spice").mkdir(parents=True)
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.chdir(tmp_path)
    found = breakdown.init_folder(pathlib.Path("run"))
    assert found.is_absolute()
    assert (found / ".spiceinit").is_file()
